* Clock comparator's own window on the clock coil
.include build/corners/ss.spice
.include build/netlist/tx_drv_unit.spice
.include build/netlist/rx_bias.spice
.include build/netlist/rx_cmp.spice
.include build/netlist/clk_quad.spice
.include build/netlist/clk_pi.spice
.include build/netlist/clk_window.spice
.include build/spice/tx_drv.sp
.include build/spice/rx_clock.sp
* Coil row from: python3 model/coil.py netlist --distance-um 43 --coils D1,D2,D3,CK -o build/coil/row_43um.sp
.include build/coil/row_43um.sp

* Supplies ramp from 0 in 100 ps, hold_clock is released at 2 ns
Vdd vdd 0 PWL(0 0 100p {vdd})
Vcm rx_cm 0 0.35
Vhold hold_source 0 PWL(0 0 100p {vdd} 2.0n {vdd} 2.02n 0)
Rhold hold_source hold_clock {100*res_scale}

* Forwarded clock at drive word 63, one edge a UI from 600 ps
Vclock clock_source 0 PULSE(0 {vdd} 600p 18p 18p 107p 250p)
Rclock clock_source clock_d {100*res_scale}
Xdrv clock_d vdd vdd vdd vdd vdd vdd tx_ck vdd 0 tx_drv

* Quiet data coils, their receivers as 200 ohm bias resistors
Xrow 0 rxp_d1 rxn_d1 0 rxp_d2 rxn_d2 0 rxp_d3 rxn_d3 tx_ck rxp_ck rxn_ck 0 0 coil_row
Rp1 rxp_d1 rx_cm {200*res_scale}
Rn1 rxn_d1 rx_cm {200*res_scale}
Rp2 rxp_d2 rx_cm {200*res_scale}
Rn2 rxn_d2 rx_cm {200*res_scale}
Rp3 rxp_d3 rx_cm {200*res_scale}
Rn3 rxn_d3 rx_cm {200*res_scale}

* Clock receiver at clock trim 16 and code 0, the data window on lumped track pins
Xrx rxp_ck rxn_ck 0 0 0 0 vdd 0 hold_clock
+ vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pia piab pib pibb track_a track_b vdd 0 rx_clock
Ctrack_a track_a 0 {25f*cap_scale}
Ctrack_b track_b 0 {25f*cap_scale}
Cwire0 clock_d 0 {0.15f*wire_scale}
Cwire1 hold_clock 0 {0.15f*wire_scale}
Cwire2 pia 0 {0.15f*wire_scale}
Cwire3 piab 0 {0.15f*wire_scale}
Cwire4 pib 0 {0.15f*wire_scale}
Cwire5 pibb 0 {0.15f*wire_scale}
Cwire6 track_a 0 {0.15f*wire_scale}
Cwire7 track_b 0 {0.15f*wire_scale}

.tran 0.5p 5n 0 1p uic

.control
run
meas tran supply_v avg v(vdd) from=3n to=5n
let half = supply_v/2

* Count the comparator's edges over 16 UIs after hold_clock is released
let edges = 0
let index = 1
while index le 20
  let edge_at = -1
  meas tran edge_at when v(xrx.clock)=$&half cross=$&index from=2.5n to=4.5n
  if edge_at gt 0
    let edges = edges + 1
  end
  let index = index + 1
end

* Mark every edge time as missing until its measure finds it
foreach name t_cr t_cf tc_f1 tc_r1 tc_f2 tc_r2
  let $name = -1
end

* Close and reopen of the window after one rising and one falling edge
meas tran t_cr when v(xrx.clock)=$&half rise=1 from=4n to=5n
meas tran t_cf when v(xrx.clock)=$&half fall=1 from=$&t_cr to=5n
meas tran tc_f1 when v(xrx.track_clock)=$&half fall=1 from=$&t_cr to=5n
meas tran tc_r1 when v(xrx.track_clock)=$&half rise=1 from=$&tc_f1 to=5n
meas tran tc_f2 when v(xrx.track_clock)=$&half fall=1 from=$&t_cf to=5n
meas tran tc_r2 when v(xrx.track_clock)=$&half rise=1 from=$&tc_f2 to=5n

* Count a short run, missing edges, lost lobes and a window that reopens more than 5 ps later after one
* edge than after the other
let errors = 0
let points = length(time)
if time[points-1] lt 4.999n
  let errors = errors + 1
end
foreach name t_cr t_cf tc_f1 tc_r1 tc_f2 tc_r2
  if $name lt 0
    let errors = errors + 1
  end
end
if edges ne 16
  let errors = errors + 1
end
let reopen_skew = (tc_r1 - t_cr) - (tc_r2 - t_cf)
if abs(reopen_skew) gt 5p
  let errors = errors + 1
end

* Report in ps
let close_after_rise_ps = (tc_f1 - t_cr)*1e12
let reopen_after_rise_ps = (tc_r1 - t_cr)*1e12
let close_after_fall_ps = (tc_f2 - t_cf)*1e12
let reopen_after_fall_ps = (tc_r2 - t_cf)*1e12
let reopen_skew_ps = reopen_skew*1e12
print edges close_after_rise_ps reopen_after_rise_ps close_after_fall_ps reopen_after_fall_ps reopen_skew_ps
echo "errors = $&errors"
.endc
.end
