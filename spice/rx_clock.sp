* Forwarded-clock receiver
.subckt rx_clock inp inn trim0 trim1 trim2 trim3 trim4
+ sela0 sela1 sela2 sela3 wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13
+ selb0 selb1 selb2 selb3 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13
+ cka ckab ckb ckbb ck2a ck1a ck2b ck1b vdd vss
xbias vcm nbias vdd vss rx_bias
xcmp inp inn trim0 trim1 trim2 trim3 trim4 vdd vcm nbias clock vdd vss rx_cmp
xquad clock i q ib qb vdd vss clk_quad

* Interpolators at codes c (group A) and c + 14 (group B)
xpia i q ib qb sela0 sela1 sela2 sela3 wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13 pia piab vdd vss clk_pi
xpib i q ib qb selb0 selb1 selb2 selb3 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 pib pibb vdd vss clk_pi

* Sampler clock drivers of each group
xbufa pia cka vdd vss clk_buf
xbufab piab ckab vdd vss clk_buf
xbufb pib ckb vdd vss clk_buf
xbufbb pibb ckbb vdd vss clk_buf

* Word clocks of the demultiplexers
xdiv2a cka ck2a ck2an vdd vss clk_div2
xdiv1a ck2a ck1a ck1an vdd vss clk_div2
xdiv2b ckb ck2b ck2bn vdd vss clk_div2
xdiv1b ck2b ck1b ck1bn vdd vss clk_div2
.ends rx_clock
