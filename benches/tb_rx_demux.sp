* Sampler, divider and demultiplexer testbench

.include build/corners/tt.spice
.include build/netlist/rx_samp.spice
.include build/netlist/rx_dff.spice
.include build/netlist/rx_dff_neg.spice
.include build/netlist/clk_div2.spice
.include build/spice/rx_demux.sp

* Supplies, one per group for the current report
* Every supply ramps up in 100 ps from a circuit with all nodes at 0, as in the lane bench.
Vsamp vdd_samp 0 PWL(0 0 100p {vdd})
Vdiv vdd_div 0 PWL(0 0 100p {vdd})
Vdemux vdd_demux 0 PWL(0 0 100p {vdd})
Vaux vdd_aux 0 PWL(0 0 100p {vdd})

* 4 GHz clock pair through 100 ohm, 20 ps edges
* The rising edge of ck sits in the middle of the even bits, 5 ps later to allow for the data inverter.
Vck ck_source 0 PULSE(0 {vdd} 557.5p 20p 20p 105p 250p)
Rck ck_source ck {100*res_scale}
Vckb ckb_source 0 PULSE({vdd} 0 557.5p 20p 20p 105p 250p)
Rckb ckb_source ckb {100*res_scale}

* PRBS7 at 8 Gb/s from a comparator-like inverter, first bit boundary at 500 ps
* Bits sent: 0000001000001100001010001111001000101100111010100111110100001110001001001101101011011110110001101001011101110011001010101111111000000100000110000101000111100100
Vdata data_source 0 PWL(
+ 0p {vdd} 1240p {vdd} 1260p 0 1365p 0 1385p {vdd} 1990p {vdd}
+ 2010p 0 2240p 0 2260p {vdd} 2740p {vdd} 2760p 0 2865p 0
+ 2885p {vdd} 2990p {vdd} 3010p 0 3115p 0 3135p {vdd} 3490p {vdd}
+ 3510p 0 3990p 0 4010p {vdd} 4240p {vdd} 4260p 0 4365p 0
+ 4385p {vdd} 4740p {vdd} 4760p 0 4865p 0 4885p {vdd} 4990p {vdd}
+ 5010p 0 5240p 0 5260p {vdd} 5490p {vdd} 5510p 0 5865p 0
+ 5885p {vdd} 5990p {vdd} 6010p 0 6115p 0 6135p {vdd} 6240p {vdd}
+ 6260p 0 6365p 0 6385p {vdd} 6615p {vdd} 6635p 0 7240p 0
+ 7260p {vdd} 7365p {vdd} 7385p 0 7490p 0 7510p {vdd} 7990p {vdd}
+ 8010p 0 8365p 0 8385p {vdd} 8740p {vdd} 8760p 0 8865p 0
+ 8885p {vdd} 9115p {vdd} 9135p 0 9240p 0 9260p {vdd} 9490p {vdd}
+ 9510p 0 9740p 0 9760p {vdd} 9865p {vdd} 9885p 0 10115p 0
+ 10135p {vdd} 10240p {vdd} 10260p 0 10365p 0 10385p {vdd} 10490p {vdd}
+ 10510p 0 10740p 0 10760p {vdd} 10865p {vdd} 10885p 0 11365p 0
+ 11385p {vdd} 11490p {vdd} 11510p 0 11740p 0 11760p {vdd} 12115p {vdd}
+ 12135p 0 12365p 0 12385p {vdd} 12490p {vdd} 12510p 0 12615p 0
+ 12635p {vdd} 12865p {vdd} 12885p 0 12990p 0 13010p {vdd} 13115p {vdd}
+ 13135p 0 13490p 0 13510p {vdd} 13615p {vdd} 13635p 0 13990p 0
+ 14010p {vdd} 14240p {vdd} 14260p 0 14490p 0 14510p {vdd} 14740p {vdd}
+ 14760p 0 14865p 0 14885p {vdd} 14990p {vdd} 15010p 0 15115p 0
+ 15135p {vdd} 15240p {vdd} 15260p 0 15365p 0 15385p {vdd} 15490p {vdd}
+ 15510p 0 16365p 0 16385p {vdd} 17115p {vdd} 17135p 0 17240p 0
+ 17260p {vdd} 17865p {vdd} 17885p 0 18115p 0 18135p {vdd} 18615p {vdd}
+ 18635p 0 18740p 0 18760p {vdd} 18865p {vdd} 18885p 0 18990p 0
+ 19010p {vdd} 19365p {vdd} 19385p 0 19865p 0 19885p {vdd} 20115p {vdd}
+ 20135p 0 20240p 0 20260p {vdd}
+ )
Rdata data_source data_gate {100*res_scale}
Ndata_n d data_gate 0 0 nmos_rvt l=20n nfin=3
Ndata_p d data_gate vdd_aux vdd_aux pmos_rvt l=20n nfin=3

* Even and odd samplers
Xsamp_even d ck de vdd_samp 0 rx_samp
Xsamp_odd d ckb do vdd_samp 0 rx_samp

* Dividers, the second one clocked from q of the first as in the clock receiver
Xdiv2 ck ck2 ck2b vdd_div 0 clk_div2
Xdiv4 ck2 ck1 ck1b vdd_div 0 clk_div2

Xdemux de do ck2 ck1 q0 q1 q2 q3 q4 q5 q6 q7 vdd_demux 0 rx_demux

* Logic-like flip-flops on ck1 as the byte load
Xread0 q0 ck1 r0 vdd_aux 0 rx_dff
Xread1 q1 ck1 r1 vdd_aux 0 rx_dff
Xread2 q2 ck1 r2 vdd_aux 0 rx_dff
Xread3 q3 ck1 r3 vdd_aux 0 rx_dff
Xread4 q4 ck1 r4 vdd_aux 0 rx_dff
Xread5 q5 ck1 r5 vdd_aux 0 rx_dff
Xread6 q6 ck1 r6 vdd_aux 0 rx_dff
Xread7 q7 ck1 r7 vdd_aux 0 rx_dff
Cload_ck2b ck2b 0 {1f*cap_scale}
Cload_ck1b ck1b 0 {1f*cap_scale}

.tran 1p 20n 0 2p uic
.control
run
meas tran isamp avg i(vsamp) from=2.5n to=19.5n
meas tran idiv avg i(vdiv) from=2.5n to=19.5n
meas tran idemux avg i(vdemux) from=2.5n to=19.5n
wrdata /tmp/run_demux2/demux.txt v(ck) v(ckb) v(d) v(de) v(do) v(ck2) v(ck1) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdemux.fall_odd) v(xdemux.rise_odd) v(ck2b) v(xdemux.early0)
.endc
.end
