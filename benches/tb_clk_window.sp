* Receive window testbench

.include build/corners/tt.spice
.include build/netlist/clk_window.spice
.include build/netlist/clk_quad.spice
.include build/netlist/clk_pi.spice
.include build/spice/rx_clock.sp

* Comparator track pins as lumped loads until the new comparator's pin is measured
.param pin_cap=1f
.param units_data=0

* Supplies ramp from 0 in 100 ps, with hold asserted until 600 ps
Vdd vdd 0 PWL(0 0 100p {vdd})
Vhold hold 0 PWL(0 0 100p {vdd} 600p {vdd} 620p 0)

* Interpolator outputs a (code c) and b (code c + 14), 4 GHz, 18 ps edges through 100 ohm
* a crosses mid-supply rising at 200 ps + k x 250 ps, b a quarter period later.
Va a_source 0 PULSE(0 {vdd} 191p 18p 18p 107p 250p)
Vb b_source 0 PULSE(0 {vdd} 253.5p 18p 18p 107p 250p)
Ra a_source a {100*res_scale}
Rb b_source b {100*res_scale}

* Data window on eight track pins and its route
Xwindow a b hold track_a track_b vdd 0 clk_window delay_units={units_data}
Cload_a track_a 0 {8*pin_cap*cap_scale}
Cload_b track_b 0 {8*pin_cap*cap_scale}
Cwire_a track_a 0 {0.15f*wire_scale}
Cwire_b track_b 0 {0.15f*wire_scale}

* Clock tree at code 0 with the clock comparator's own window, one track pin
* The comparator's output inverter is copied so that the ramp sees the comparator's own edges.
Vdrive drive_source 0 PULSE(0 {vdd} 191p 18p 18p 107p 250p)
Rdrive drive_source drive {100*res_scale}
Nout_p clock drive vdd vdd pmos_slvt l=20n nfin=6
Nout_n clock drive 0 0 nmos_slvt l=20n nfin=6
Vsela0 sela0 0 {vdd}
Vselb1 selb1 0 {vdd}
Xtree clock 0 hold sela0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 selb1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pia piab pib pibb tree_a tree_b track_clock vdd 0 clk_tree
Cload_tree_a tree_a 0 {8*pin_cap*cap_scale}
Cload_tree_b tree_b 0 {8*pin_cap*cap_scale}
Cload_clock track_clock 0 {pin_cap*cap_scale}
Cwire_clock clock 0 {0.15f*wire_scale}
Cwire_drive drive 0 {0.15f*wire_scale}
Cwire_track_clock track_clock 0 {0.15f*wire_scale}
Cwire_tree_a tree_a 0 {0.15f*wire_scale}
Cwire_tree_b tree_b 0 {0.15f*wire_scale}
Cwire_pia pia 0 {0.15f*wire_scale}
Cwire_piab piab 0 {0.15f*wire_scale}
Cwire_pib pib 0 {0.15f*wire_scale}
Cwire_pibb pibb 0 {0.15f*wire_scale}

.tran 0.25p 2.2n 0 0.5p uic

.control
run
meas tran supply_v avg v(vdd) from=1.2n to=2.2n
let half = supply_v/2
let low = supply_v*0.2
let high = supply_v*0.8

* Mark every edge time as missing until its measure finds it
foreach name t_ar t_br t_af t_bf t_ar2 ta_r1 ta_f1 ta_r2 ta_f2 tb_f1 tb_r1 tb_f2 tb_r2 tb_f3 t_cr t_cf tc_f1 tc_r1 tc_f2 tc_r2 ta_r20 ta_r80 ta_f80 ta_f20 tb_r20 tb_r80 tb_f80 tb_f20
  let $name = -1
end

* Find one period of input edges after the outputs have settled
meas tran t_ar when v(a)=$&half rise=1 from=1.44n to=2.2n
meas tran t_br when v(b)=$&half rise=1 from=$&t_ar to=2.2n
meas tran t_af when v(a)=$&half fall=1 from=$&t_br to=2.2n
meas tran t_bf when v(b)=$&half fall=1 from=$&t_af to=2.2n
meas tran t_ar2 when v(a)=$&half rise=1 from=$&t_bf to=2.2n

* Output edges, each the first crossing after its input edge
meas tran ta_r1 when v(track_a)=$&half rise=1 from=$&t_ar to=2.2n
meas tran ta_f1 when v(track_a)=$&half fall=1 from=$&t_br to=2.2n
meas tran ta_r2 when v(track_a)=$&half rise=1 from=$&t_af to=2.2n
meas tran ta_f2 when v(track_a)=$&half fall=1 from=$&t_bf to=2.2n
meas tran tb_f1 when v(track_b)=$&half fall=1 from=$&t_ar to=2.2n
meas tran tb_r1 when v(track_b)=$&half rise=1 from=$&t_br to=2.2n
meas tran tb_f2 when v(track_b)=$&half fall=1 from=$&t_af to=2.2n
meas tran tb_r2 when v(track_b)=$&half rise=1 from=$&t_bf to=2.2n
meas tran tb_f3 when v(track_b)=$&half fall=1 from=$&t_ar2 to=2.2n

* Clock window, closed by each comparator edge and reopened by the ramp of that edge
meas tran t_cr when v(clock)=$&half rise=1 from=1.44n to=2.2n
meas tran t_cf when v(clock)=$&half fall=1 from=$&t_cr to=2.2n
meas tran tc_f1 when v(track_clock)=$&half fall=1 from=$&t_cr to=2.2n
meas tran tc_r1 when v(track_clock)=$&half rise=1 from=$&tc_f1 to=2.2n
meas tran tc_f2 when v(track_clock)=$&half fall=1 from=$&t_cf to=2.2n
meas tran tc_r2 when v(track_clock)=$&half rise=1 from=$&tc_f2 to=2.2n

* Edge rates, 20 to 80 percent, on the edges measured above
meas tran ta_r20 when v(track_a)=$&low rise=1 from=$&t_ar to=2.2n
meas tran ta_r80 when v(track_a)=$&high rise=1 from=$&ta_r20 to=2.2n
meas tran ta_f80 when v(track_a)=$&high fall=1 from=$&t_br to=2.2n
meas tran ta_f20 when v(track_a)=$&low fall=1 from=$&ta_f80 to=2.2n
meas tran tb_r20 when v(track_b)=$&low rise=1 from=$&t_br to=2.2n
meas tran tb_r80 when v(track_b)=$&high rise=1 from=$&tb_r20 to=2.2n
meas tran tb_f80 when v(track_b)=$&high fall=1 from=$&t_af to=2.2n
meas tran tb_f20 when v(track_b)=$&low fall=1 from=$&tb_f80 to=2.2n

* Outputs while hold is asserted and the inputs toggle
meas tran hold_a_min min v(track_a) from=300p to=580p
meas tran hold_b_min min v(track_b) from=300p to=580p
meas tran hold_clock_min min v(track_clock) from=300p to=580p
meas tran supply avg i(vdd) from=1.2n to=2.2n

* Input pin capacitance, charge over swing on one rising edge of a
let charge_from = t_ar - 40p
let charge_to = t_ar + 60p
meas tran a_charge integ i(va) from=$&charge_from to=$&charge_to

* Count missing edges, a short run, open holds, data windows far from half a UI and a clock window
* that reopens more than 5 ps later after one comparator edge than after the other
let errors = 0
foreach name t_ar t_br t_af t_bf t_ar2 ta_r1 ta_f1 ta_r2 ta_f2 tb_f1 tb_r1 tb_f2 tb_r2 tb_f3 t_cr t_cf tc_f1 tc_r1 tc_f2 tc_r2 ta_r20 ta_r80 ta_f80 ta_f20 tb_r20 tb_r80 tb_f80 tb_f20
  if $name lt 0
    let errors = errors + 1
  end
end
let points = length(time)
if time[points-1] lt 2.199n
  let errors = errors + 1
end
foreach level hold_a_min hold_b_min hold_clock_min
  if $level lt 0.95*supply_v
    let errors = errors + 1
  end
end
let widths = vector(4)
let widths[0] = ta_f1 - ta_r1
let widths[1] = ta_f2 - ta_r2
let widths[2] = tb_f2 - tb_r1
let widths[3] = tb_f3 - tb_r2
let index = 0
while index lt 4
  if abs(widths[index] - 62.5p) gt 10p
    let errors = errors + 1
  end
  let index = index + 1
end
let reopen_skew = (tc_r1 - t_cr) - (tc_r2 - t_cf)
if abs(reopen_skew) gt 5p
  let errors = errors + 1
end

* Report in ps, mV and uA
let delay_a_rise_from_a_rise_ps = (ta_r1 - t_ar)*1e12
let delay_a_fall_from_b_rise_ps = (ta_f1 - t_br)*1e12
let delay_a_rise_from_a_fall_ps = (ta_r2 - t_af)*1e12
let delay_a_fall_from_b_fall_ps = (ta_f2 - t_bf)*1e12
let delay_b_fall_from_a_rise_ps = (tb_f1 - t_ar)*1e12
let delay_b_rise_from_b_rise_ps = (tb_r1 - t_br)*1e12
let delay_b_fall_from_a_fall_ps = (tb_f2 - t_af)*1e12
let delay_b_rise_from_b_fall_ps = (tb_r2 - t_bf)*1e12
let high_a1_ps = (ta_f1 - ta_r1)*1e12
let high_a2_ps = (ta_f2 - ta_r2)*1e12
let high_b1_ps = (tb_f2 - tb_r1)*1e12
let high_b2_ps = (tb_f3 - tb_r2)*1e12
let rise_a_ps = (ta_r80 - ta_r20)*1e12
let fall_a_ps = (ta_f20 - ta_f80)*1e12
let rise_b_ps = (tb_r80 - tb_r20)*1e12
let fall_b_ps = (tb_f20 - tb_f80)*1e12
let clock_close_after_rise_ps = (tc_f1 - t_cr)*1e12
let clock_reopen_after_rise_ps = (tc_r1 - t_cr)*1e12
let clock_close_after_fall_ps = (tc_f2 - t_cf)*1e12
let clock_reopen_after_fall_ps = (tc_r2 - t_cf)*1e12
let clock_reopen_skew_ps = reopen_skew*1e12
let hold_a_mv = hold_a_min*1e3
let hold_b_mv = hold_b_min*1e3
let hold_clock_mv = hold_clock_min*1e3
let supply_ua = -supply*1e6
let a_pin_ff = -a_charge/supply_v*1e15
print delay_a_rise_from_a_rise_ps delay_a_fall_from_b_rise_ps delay_a_rise_from_a_fall_ps delay_a_fall_from_b_fall_ps
print delay_b_fall_from_a_rise_ps delay_b_rise_from_b_rise_ps delay_b_fall_from_a_fall_ps delay_b_rise_from_b_fall_ps
print high_a1_ps high_a2_ps high_b1_ps high_b2_ps
print rise_a_ps fall_a_ps rise_b_ps fall_b_ps
print clock_close_after_rise_ps clock_reopen_after_rise_ps clock_close_after_fall_ps clock_reopen_after_fall_ps clock_reopen_skew_ps
print hold_a_mv hold_b_mv hold_clock_mv supply_ua a_pin_ff
echo "errors = $&errors"
.endc
.end
