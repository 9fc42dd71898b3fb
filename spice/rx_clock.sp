* Forwarded-clock receiver
.subckt rx_clock inp inn trim0 trim1 trim2 trim3 trim4 hold_data hold_clock
+ sela0 sela1 sela2 sela3 wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13
+ selb0 selb1 selb2 selb3 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13
+ pia piab pib pibb track_a track_b vdd vss
xbias vcm nbias vdd vss rx_bias
xcmp inp inn trim0 trim1 trim2 trim3 trim4 track_clock vcm nbias clock vdd vss rx_cmp
xtree clock hold_data hold_clock sela0 sela1 sela2 sela3 wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13
+ selb0 selb1 selb2 selb3 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13
+ pia piab pib pibb track_a track_b track_clock vdd vss clk_tree
.ends rx_clock

* Quadrature, both interpolators and both receive windows
.subckt clk_tree clock hold_data hold_clock
+ sela0 sela1 sela2 sela3 wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13
+ selb0 selb1 selb2 selb3 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13
+ pia piab pib pibb track_a track_b track_clock vdd vss
xquad clock i q ib qb vdd vss clk_quad

* Clock comparator's own window
* The window closes on the comparator's own edge and reopens when an RC ramp of that edge passes the
* squarer's trip point. The ramp drives the squarer directly. Biased at the ramp's mean through a coupling
* capacitor, the trip point followed the clock's duty cycle, so after one missed lobe the window reopened
* later after every rising edge and the comparator followed only two lobes in four.
Rramp clock ramp r={9k*res_scale} $ large, so that the ramp's current does not slow the comparator's edge
Cramp ramp vss c={3.5f*cap_scale}
Nsquare_p ramp_bar ramp vdd vdd pmos_slvt l=20n nfin=7 $ 7 fins a side: both edges reopen the window within 2 ps of each other
Nsquare_n ramp_bar ramp vss vss nmos_slvt l=20n nfin=7
xwinck clock ramp_bar hold_clock track_clock window_xnor vdd vss clk_window delay_units=0

* Interpolators at codes c (group A) and c + 14 (group B)
xpia i q ib qb sela0 sela1 sela2 sela3 wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13 pia piab vdd vss clk_pi
xpib i q ib qb selb0 selb1 selb2 selb3 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 pib pibb vdd vss clk_pi

* Data window, open between the sampling edges of group B and group A
* The window's inputs pass straight into its XOR through pass gates, and that load and kickback on the
* interpolators' weak limiter outputs skewed their duty cycle to 40% at ss. An inverter on each complement
* output drives the window instead, at the cost of one inverter delay.
Nwin_ap window_a piab vdd vdd pmos_slvt l=20n nfin=4
Nwin_an window_a piab vss vss nmos_slvt l=20n nfin=4
Nwin_bp window_b pibb vdd vdd pmos_slvt l=20n nfin=4
Nwin_bn window_b pibb vss vss nmos_slvt l=20n nfin=4
xwin window_a window_b hold_data track_a track_b vdd vss clk_window delay_units=0
.ends clk_tree

* Sampler clock drivers and word-clock dividers of one launch group
.subckt clk_group pi pib ck ckb ck2 ck1 vdd vss
xbuf pi ck vdd vss clk_buf
xbufb pib ckb vdd vss clk_buf
xdiv2 ck ck2 ck2n vdd vss clk_div2
xdiv1 ck2 ck1 ck1n vdd vss clk_div2
.ends clk_group
