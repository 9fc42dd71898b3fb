Comparator testbench with the receive window clocked
.include build/corners/tt.spice
.include build/netlist/rx_bias.spice
.include build/netlist/rx_cmp.spice
.include build/netlist/rx_samp.spice
.options rshunt=1e9
* Start from all nodes at zero, because the bistable loop has no unique operating point

* Supplies
Vcmp vdd_cmp 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vsamp vdd_samp 0 {vdd}

Xbias vcm nbias vdd_bias 0 rx_bias

* Receive coil (0.64 nH, 10.8 ohm, 74 fF to substrate) in two sections around the induced voltage
Rcoil_p inp coil_p1 {5.42*res_scale}
Lcoil_p coil_p1 emf_p 0.32n
Vemf emf_p emf_n pwl(0 0 100p -0.06 400p -0.06 450p 0 763p 0 770.5p 0.08 778p 0 815.5p -0.016 853p 0)
Lcoil_n emf_n coil_n1 0.32n
Rcoil_n coil_n1 inn {5.42*res_scale}
Csub_p inp 0 {18.4f*cap_scale}
Csub_n inn 0 {18.4f*cap_scale}
Csub_mp emf_p 0 {18.4f*cap_scale}
Csub_mn emf_n 0 {18.4f*cap_scale}
Cwinding inp inn {0.93f*cap_scale}

* Trim code 16
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}

* Window: high for the first half of each 125 ps UI, 15 ps edges, through the driver's resistance
Vtrack track_src 0 pulse(0 {vdd} 117.5p 15p 15p 47.5p 125p)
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
* One lobe in the window of the seventh UI; rx_cmp_bench.py replaces the sources and the stop time
set wr_singlescale
set wr_vecnames
tran 0.5p 1.1n uic
let vin = v(inp) - v(inn)
let pre = v(xcmp.pre_p) - v(xcmp.pre_n)
wrdata window.txt v(out) v(track) vin pre v(xcmp.late) v(xcmp.state)
quit
.endc
.end
