* Half-rate sampler testbench

.include build/corners/tt.spice
.include build/netlist/rx_samp.spice
.include build/netlist/rx_dff.spice

Vsamp vdd_samp 0 {vdd}
Vaux vdd_aux 0 {vdd}

* 4 GHz clock through 100 ohm, 20 ps edges, rising at 567.5 ps + n x 250 ps
Vck ck_source 0 PULSE(0 {vdd} 557.5p 20p 20p 105p 250p)
Rck ck_source ck {100*res_scale}

* Pattern 0011 at 8 Gb/s from a comparator-like inverter, so q toggles on every clock edge
Vdata data_source 0 PULSE({vdd} 0 490p 20p 20p 230p 500p)
Rdata data_source data_gate {100*res_scale}
Ndata_n d data_gate 0 0 nmos_rvt l=20n nfin=3
Ndata_p d data_gate vdd_aux vdd_aux pmos_rvt l=20n nfin=3

Xsamp d ck q vdd_samp 0 rx_samp

* Two demultiplexer flip-flops as the load
Xload_a q 0 load_a vdd_aux 0 rx_dff
Xload_b q 0 load_b vdd_aux 0 rx_dff

.tran 0.25p 3.2n
.options maxstep=0.5p rshunt=1e9
.meas tran ck_rise when v(ck)='vdd/2' rise=5 from=0.5n to=3.2n
.meas tran q_rise when v(q)='vdd/2' rise=1 from=1.5n to=1.8n
.meas tran ck_next when v(ck)='vdd/2' rise=6 from=0.5n to=3.2n
.meas tran q_fall when v(q)='vdd/2' fall=1 from=1.8n to=2.05n
.meas tran tcq_rise_ps param='(q_rise - ck_rise) * 1e12'
.meas tran tcq_fall_ps param='(q_fall - ck_next) * 1e12'
.meas tran ck_charge integ i(vck) from=1.55n to=1.67n
.meas tran ck_pin_ff param='-ck_charge / vdd * 1e15'
.meas tran isamp avg i(vsamp) from=1.0675n to=3.0675n
.meas tran isamp_ua param='-isamp * 1e6'

.end
