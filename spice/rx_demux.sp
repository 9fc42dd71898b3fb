* Receive demultiplexer 1:8

.subckt rx_demux de do ck2 ck1 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* Hold the odd samples and the older even sample across ck2
Xfall_odd do ck2 fall_odd vdd vss rx_dff_neg
Xfall_even de ck2 fall_even vdd vss rx_dff_neg
Xrise_odd do ck2 rise_odd vdd vss rx_dff

* Capture the early nibble on rising ck1
* ck1 must come from a divider clocked by ck2 itself, as in rx_clock. It then follows a rising ck2 edge
* by one divider delay, so rise_odd settles only 45 to 95 ps before ck1 samples it.
* de is read directly, because every ck1 edge lands at least 40 ps inside its stable interval.
Xearly0 fall_odd ck1 early0 vdd vss rx_dff
Xearly1 fall_even ck1 early1 vdd vss rx_dff
Xearly2 rise_odd ck1 early2 vdd vss rx_dff
Xearly3 de ck1 early3 vdd vss rx_dff

* Launch the byte on falling ck1
* The whole byte changes on the falling edge, so it is stable half a ck1 period either side of
* the rising edge that the logic uses.
Xout0 early0 ck1 q0 vdd vss rx_dff_neg
Xout1 early1 ck1 q1 vdd vss rx_dff_neg
Xout2 early2 ck1 q2 vdd vss rx_dff_neg
Xout3 early3 ck1 q3 vdd vss rx_dff_neg
Xout4 fall_odd ck1 q4 vdd vss rx_dff_neg
Xout5 fall_even ck1 q5 vdd vss rx_dff_neg
Xout6 rise_odd ck1 q6 vdd vss rx_dff_neg
Xout7 de ck1 q7 vdd vss rx_dff_neg

.ends
