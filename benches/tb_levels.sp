Level deck: driver, coil row, data comparator and clock comparator at one drive word
.include build/corners/tt.spice
.include build/netlist/tx_drv_unit.spice
.include build/netlist/rx_bias.spice
.include build/netlist/rx_cmp.spice
.include build/netlist/clk_window.spice
.include build/spice/tx_drv.sp
* Coil row from: python3 model/coil.py netlist --distance-um 43 --coils D1,D2,D3,CK -o build/coil/row_43um.sp
.include build/coil/row_43um.sp

* Supplies, ramped from zero as a die powers up
vdd vdd 0 pwl(0 0 100p {vdd})
vss vss 0 0
vcm rx_cm 0 0.35

* Driver at the drive word and the clock comparator's window, written by the script
* @drivers

* Data, clock, trim and window sources, written by the script
* @sources

* Transmitters, each one enabled unit of the drive word beside one disabled unit of the rest
xdrv_d2 d_d2 tx_d2 vdd vss tx_drv_equivalent
xdrv_ck d_ck tx_ck vdd vss tx_drv_equivalent
xdrv_d1 d_d1 tx_d1 vdd vss tx_drv_equivalent
xdrv_d3 d_d3 tx_d3 vdd vss tx_drv_equivalent

* Coils, the neighbours' receivers as their 200 ohm input bias resistors
xrow tx_d1 rxp_d1 rxn_d1 tx_d2 rxp_d2 rxn_d2 tx_d3 rxp_d3 rxn_d3 tx_ck rxp_ck rxn_ck vss vss coil_row
rp1 rxp_d1 rx_cm {200*res_scale}
rn1 rxn_d1 rx_cm {200*res_scale}
rp3 rxp_d3 rx_cm {200*res_scale}
rn3 rxn_d3 rx_cm {200*res_scale}

* Data comparator on D2, its window from a bench source
xbias_d vcm_d nbias_d vdd vss rx_bias
xcmp_d rxp_d2 rxn_d2 trim_d0 trim_d1 trim_d2 trim_d3 trim_d4 track_d vcm_d nbias_d out_d vdd vss rx_cmp
cload_d out_d 0 {2f*cap_scale}

* Clock comparator with its own window, held open as in the clock step
xbias_ck vcm_ck nbias_ck vdd vss rx_bias
xcmp_ck rxp_ck rxn_ck trim_ck0 trim_ck1 trim_ck2 trim_ck3 trim_ck4 track_clock vcm_ck nbias_ck clock vdd vss rx_cmp
xwindow_ck clock hold_clock track_clock vdd vss clock_window
rhold vdd hold_clock {100*res_scale}
cload_ck clock 0 {2f*cap_scale}

* Wire load on the bench's own nets
cw1 d_d2 0 {0.15f*wire_scale}
cw2 d_ck 0 {0.15f*wire_scale}
cw3 d_d1 0 {0.15f*wire_scale}
cw4 d_d3 0 {0.15f*wire_scale}
cw5 track_d 0 {0.15f*wire_scale}
cw6 hold_clock 0 {0.15f*wire_scale}

.tran 0.5p 4n 0 0.5p uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let vrx = v(rxp_d2) - v(rxn_d2)
let vck = v(rxp_ck) - v(rxn_ck)
wrdata levels_wave.txt v(out_d) v(clock) v(track_d) v(track_clock) vrx vck
.endc
.end
