Comparator testbench: trip points, trim, delay, blanking and doublet
.include build/corners/tt.spice
.include build/netlist/rx_bias.spice
.include build/netlist/rx_cmp.spice
.include build/netlist/rx_samp.spice
.options rshunt=1e9
* Start every run from all nodes at zero, because the operating point of the
* bistable loop does not always converge and the bias starts by itself

* Supplies, split to read the comparator and its bias apart
Vcmp vdd_cmp 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vsamp vdd_samp 0 {vdd}

Xbias vcm nbias vdd_bias 0 rx_bias

* Receive coil from the coil model (0.64 nH, 10.8 ohm, 74 fF to substrate) in two
* sections, with the induced voltage as a source between them
Rcoil_p inp coil_p1 {5.42*res_scale}
Lcoil_p coil_p1 emf_p 0.32n
Vemf emf_p emf_n pwl(0 0 1n 0)
Lcoil_n emf_n coil_n1 0.32n
Rcoil_n coil_n1 inn {5.42*res_scale}
Csub_p inp 0 {18.4f*cap_scale}
Csub_n inn 0 {18.4f*cap_scale}
Csub_mp emf_p 0 {18.4f*cap_scale}
Csub_mn emf_n 0 {18.4f*cap_scale}
Cwinding inp inn {0.93f*cap_scale}

* Trim code, static levels
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim3 trim3 0 {vdd}
Vtrim4 trim4 0 0

* Window held open, as the logic's hold does during trim
Vtrack track_src 0 {vdd}
Rtrack track_src track {100*res_scale}

Xcmp inp inn trim0 trim1 trim2 trim3 trim4 track vcm nbias out vdd_cmp 0 rx_cmp

* Load: two samplers on opposite clock phases, plus the route to them
Croute out 0 {1f*cap_scale}
Vck ck_src 0 pulse(0 {vdd} 0 17p 17p 108p 250p)
Vckb ckb_src 0 pulse({vdd} 0 0 17p 17p 108p 250p)
Rck ck_src ck {100*res_scale}
Rckb ckb_src ckb {100*res_scale}
Xeven out ck q_even vdd_samp 0 rx_samp
Xodd out ckb q_odd vdd_samp 0 rx_samp
Cq_even q_even 0 {1f*cap_scale}
Cq_odd q_odd 0 {1f*cap_scale}

.control
* Vectors live in the plot of one run, so results kept across runs are variables
set run_trim = 1
set run_delay = 1
set run_doublet = 1
set trim_codes = ( 15 0 16 31 )
set gain = 0.97362

* Settle the bias and read the static current at code 15
tran 2p 3n uic
meas tran supply find v(vdd_cmp) at=1n
meas tran vcm_v find v(vcm) at=2.9n
meas tran nbias_v find v(nbias) at=2.9n
meas tran icmp avg i(Vcmp) from=2n to=3n
meas tran ibias avg i(Vbias) from=2n to=3n
let half = supply/2
let low_level = 0.1*supply
let high_level = 0.9*supply
set vsup = "$&supply"
set vhalf = "$&half"
set vlow = "$&low_level"
set vhigh = "$&high_level"
let supply_ua = -(icmp + ibias)*1e6
let bias_ua = -ibias*1e6
let vcm_mv = vcm_v*1e3
let nbias_mv = nbias_v*1e3
echo "vcm_mv = $&vcm_mv"
echo "nbias_mv = $&nbias_mv"
echo "supply_ua = $&supply_ua"
echo "bias_ua = $&bias_ua"

* Trip points by slow ramps at each code of trim_codes, code 15 first
set trip_up15 = 0.027
set trip_down15 = -0.029
if $run_trim
  foreach code $trim_codes
    let rest = $code
    let level = $vsup*(rest - 2*floor(rest/2))
    alter Vtrim0 dc = $&level
    let rest = floor(rest/2)
    let level = $vsup*(rest - 2*floor(rest/2))
    alter Vtrim1 dc = $&level
    let rest = floor(rest/2)
    let level = $vsup*(rest - 2*floor(rest/2))
    alter Vtrim2 dc = $&level
    let rest = floor(rest/2)
    let level = $vsup*(rest - 2*floor(rest/2))
    alter Vtrim3 dc = $&level
    let rest = floor(rest/2)
    let level = $vsup*(rest - 2*floor(rest/2))
    alter Vtrim4 dc = $&level
    * Ramp at 0.04 mV/ps over 150 mV around the expected centre
    let centre = ($code - 15.5)*0.0045/$gain
    let low = centre - 0.075/$gain
    let high = centre + 0.075/$gain
    alter @Vemf[pwl] = [ 0 0 0.5n $&low 1.5n $&low 5.25n $&high 9n $&low ]
    tran 2p 9n uic
    let vin = v(inp) - v(inn)
    meas tran trip_up find vin when v(out)=$vhalf rise=1 from=1.5n to=5.25n
    meas tran trip_down find vin when v(out)=$vhalf fall=1 from=5.25n to=9n
    let up_mv = trip_up*1e3
    let down_mv = trip_down*1e3
    let mid_mv = (up_mv + down_mv)/2
    echo "code $code: up_mv = $&up_mv down_mv = $&down_mv mid_mv = $&mid_mv"
    if $code = 15
      set trip_up15 = "$&trip_up"
      set trip_down15 = "$&trip_down"
      let hys_mv = (up_mv - down_mv)/2
      echo "trip_up_mv = $&up_mv"
      echo "trip_down_mv = $&down_mv"
      echo "hysteresis_mv = $&hys_mv"
    end
  end
  alter Vtrim0 dc = $vsup
  alter Vtrim1 dc = $vsup
  alter Vtrim2 dc = $vsup
  alter Vtrim3 dc = $vsup
  alter Vtrim4 dc = 0
end

* Delay against overdrive, from rest, both edges
* The input returns to rest over 500 ps, because a fast return overshoots
* through the peaking stage and can trip the comparator ahead of the next step
if $run_delay
  foreach od 0.005 0.01 0.015 0.02 0.04
    let start = -0.06/$gain
    let high = ($trip_up15 + $od)/$gain
    let low = ($trip_down15 - $od)/$gain
    alter @Vemf[pwl] = [ 0 0 0.1n $&start 0.3n $&start 0.8n 0 1n 0 1.015n $&high 1.3n $&high 1.8n 0 2n 0 2.015n $&low 2.4n $&low 2.45n 0 ]
    tran 0.5p 2.4n uic
    let vin = v(inp) - v(inn)
    * Clear the measures first, since a failed one keeps its old value
    let cross_up = 0
    let out_up = 0
    let cross_down = 0
    let out_down = 0
    meas tran cross_up when vin=$trip_up15 rise=1 from=0.99n to=1.1n
    meas tran out_up when v(out)=$vhalf rise=1 from=0.99n to=1.4n
    meas tran cross_down when vin=$trip_down15 fall=1 from=1.99n to=2.1n
    meas tran out_down when v(out)=$vhalf fall=1 from=1.99n to=2.4n
    let rise_ps = (out_up - cross_up)*1e12
    let fall_ps = (out_down - cross_down)*1e12
    let od_mv = $od*1e3
    echo "overdrive $&od_mv mV: delay_rise_ps = $&rise_ps delay_fall_ps = $&fall_ps"
    if $od = 0.015
      * Edges and blanking at 15 mV overdrive
      let late_up = 0
      let late_down = 0
      meas tran late_up when v(xcmp.late)=$vhalf rise=1 from=0.99n to=1.4n
      meas tran late_down when v(xcmp.late)=$vhalf fall=1 from=1.99n to=2.4n
      meas tran out_r1 when v(out)=$vlow rise=1 from=0.99n to=1.4n
      meas tran out_r9 when v(out)=$vhigh rise=1 from=0.99n to=1.4n
      meas tran out_f9 when v(out)=$vhigh fall=1 from=1.99n to=2.4n
      meas tran out_f1 when v(out)=$vlow fall=1 from=1.99n to=2.4n
      let blanking_ps = (late_up - out_up)*1e12
      let blanking_fall_ps = (late_down - out_down)*1e12
      let rise_time_ps = (out_r9 - out_r1)*1e12
      let fall_time_ps = (out_f1 - out_f9)*1e12
      let skew_ps = abs(rise_ps - fall_ps)
      echo "delay_ps = $&rise_ps"
      echo "delay_fall_ps = $&fall_ps"
      echo "rise_fall_skew_ps = $&skew_ps"
      echo "rise_time_ps = $&rise_time_ps"
      echo "fall_time_ps = $&fall_time_ps"
      echo "blanking_ps = $&blanking_ps"
      echo "blanking_fall_ps = $&blanking_fall_ps"
    end
  end

  * Doublet of a first lobe 25 ps wide, peak 15 mV beyond the trip point, and a
  * second lobe that returns its area over 62.5 ps
  let peak = ($trip_up15 + 0.015)/$gain
  let start = -0.06/$gain
  let back = -0.4*peak
  alter @Vemf[pwl] = [ 0 0 0.1n $&start 0.3n $&start 0.8n 0 1n 0 1.0125n $&peak 1.025n 0 1.05625n $&back 1.0875n 0 ]
  tran 0.5p 1.4n uic
  let vin = v(inp) - v(inn)
  meas tran lobe_peak max vin from=1n to=1.1n
  meas tran out_peak max v(out) from=1n to=1.4n
  meas tran out_end find v(out) at=1.39n
  let lobe_mv = lobe_peak*1e3
  let lobe_held = out_end gt $vhalf
  echo "lobe_peak_mv = $&lobe_mv"
  echo "lobe_held = $&lobe_held"
  * Time the edge only if out crossed, since a failed measure keeps no value
  if out_peak gt $vhalf
    meas tran cross_up when vin=$trip_up15 rise=1 from=0.99n to=1.1n
    meas tran out_up when v(out)=$vhalf rise=1 from=0.99n to=1.4n
    let lobe_ps = (out_up - cross_up)*1e12
    echo "delay_lobe_ps = $&lobe_ps"
  else
    echo "lobe: out never crossed half supply"
  end
end

* Doublets of alternating sign, second lobe 20, 30 and 40 ps after the first
* Each slot must hold exactly one output edge: none is a miss, more is a flip back
if $run_doublet
  alter @Vemf[pwl] = [ 0 0 100p -0.06 400p -0.06 450p 0 987.5p 0 1000p 0.05 1010p 0 1020p -0.035 1032.5p 0 1487.5p 0 1500p -0.05 1510p 0 1520p 0.035 1532.5p 0 1987.5p 0 2000p 0.05 2015p 0 2030p -0.035 2042.5p 0 2487.5p 0 2500p -0.05 2515p 0 2530p 0.035 2542.5p 0 2987.5p 0 3000p 0.05 3020p 0 3040p -0.035 3052.5p 0 3487.5p 0 3500p -0.05 3520p 0 3540p 0.035 3552.5p 0 ]
  tran 0.5p 4n uic
  let vin = v(inp) - v(inn)
  let above = v(out) gt $vhalf
  let count = length(above)
  let change = abs(above[1,count-1] - above[0,count-2])
  let later = time[1,count-1]
  let flipback = 0
  let missed = 0
  foreach slot 0 1 2 3 4 5
    let t0 = 1n + $slot*0.5n
    let tstart = t0 - 15p
    let tend = t0 + 0.48n
    let window = (later ge tstart)*(later lt tend)
    let edges = mean(change*window)*length(change)
    meas tran first_peak max vin from=$&tstart to=$&tend
    meas tran second_peak min vin from=$&tstart to=$&tend
    let first_mv = first_peak*1e3
    let second_mv = second_peak*1e3
    if $slot = 1 or $slot = 3 or $slot = 5
      let first_mv = second_peak*1e3
      let second_mv = first_peak*1e3
    end
    let missed = missed + (edges lt 0.5)
    let flipback = flipback + (edges gt 1.5)
    echo "doublet $slot: lobes $&first_mv and $&second_mv mV, $&edges output edges"
  end
  let flipback_total = flipback
  let missed_total = missed
  echo "doublet_flipback = $&flipback_total"
  echo "doublet_missed = $&missed_total"
end
quit
.endc
.end
