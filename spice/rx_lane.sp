* Receive lane
.subckt rx_lane inp inn trim0 trim1 trim2 trim3 trim4 track ck ckb ck2 ck1 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
xbias vcm nbias vdd vss rx_bias
xcmp inp inn trim0 trim1 trim2 trim3 trim4 track vcm nbias data vdd vss rx_cmp

* Half-rate samplers, even bits on ck and odd bits on ckb
xeven data ck de vdd vss rx_samp
xodd data ckb do vdd vss rx_samp

xdemux de do ck2 ck1 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss rx_demux
.ends rx_lane
