* Clock path from the clock comparator output to the sampler clock pins

.include build/corners/tt.spice
.include build/netlist/clk_quad.spice
.include build/netlist/clk_pi.spice
.include build/netlist/clk_buf.spice
.include build/netlist/rx_samp.spice
.include build/netlist/clk_div2.spice

* phase code of group A, group B runs 14 codes later
.param code=0
.param codeb={code+14}
.param quada={floor(code/14)-4*floor(code/56)}
.param stepa={code-14*floor(code/14)}
.param quadb={floor(codeb/14)-4*floor(codeb/56)}
.param stepb={codeb-14*floor(codeb/14)}

* supplies, one per block for the current budget
vsup vdd 0 {vdd}
vquad vdd_quad 0 {vdd}
vpi vdd_pi 0 {vdd}
vbuf vdd_buf 0 {vdd}
vgnd vss 0 0

* clock comparator stand-in: 4 GHz source through 100 ohm into a CMOS inverter
vsrc src 0 pulse(0 {vdd} 0 17p 17p 108p 250p)
rsrc src srcr 100
Ndrvn ckin srcr vss vss nmos_rvt l=20n nfin=4
Ndrvp ckin srcr vdd vdd pmos_rvt l=20n nfin=4
xquad ckin i q ib qb vdd_quad vss clk_quad

* static codes, as register outputs
vsa0 sa0 0 {quada==0 ? vdd : 0}
vsa1 sa1 0 {quada==1 ? vdd : 0}
vsa2 sa2 0 {quada==2 ? vdd : 0}
vsa3 sa3 0 {quada==3 ? vdd : 0}
vwa0 wa0 0 {stepa>0 ? vdd : 0}
vwa1 wa1 0 {stepa>1 ? vdd : 0}
vwa2 wa2 0 {stepa>2 ? vdd : 0}
vwa3 wa3 0 {stepa>3 ? vdd : 0}
vwa4 wa4 0 {stepa>4 ? vdd : 0}
vwa5 wa5 0 {stepa>5 ? vdd : 0}
vwa6 wa6 0 {stepa>6 ? vdd : 0}
vwa7 wa7 0 {stepa>7 ? vdd : 0}
vwa8 wa8 0 {stepa>8 ? vdd : 0}
vwa9 wa9 0 {stepa>9 ? vdd : 0}
vwa10 wa10 0 {stepa>10 ? vdd : 0}
vwa11 wa11 0 {stepa>11 ? vdd : 0}
vwa12 wa12 0 {stepa>12 ? vdd : 0}
vwa13 wa13 0 {stepa>13 ? vdd : 0}
vsb0 sb0 0 {quadb==0 ? vdd : 0}
vsb1 sb1 0 {quadb==1 ? vdd : 0}
vsb2 sb2 0 {quadb==2 ? vdd : 0}
vsb3 sb3 0 {quadb==3 ? vdd : 0}
vwb0 wb0 0 {stepb>0 ? vdd : 0}
vwb1 wb1 0 {stepb>1 ? vdd : 0}
vwb2 wb2 0 {stepb>2 ? vdd : 0}
vwb3 wb3 0 {stepb>3 ? vdd : 0}
vwb4 wb4 0 {stepb>4 ? vdd : 0}
vwb5 wb5 0 {stepb>5 ? vdd : 0}
vwb6 wb6 0 {stepb>6 ? vdd : 0}
vwb7 wb7 0 {stepb>7 ? vdd : 0}
vwb8 wb8 0 {stepb>8 ? vdd : 0}
vwb9 wb9 0 {stepb>9 ? vdd : 0}
vwb10 wb10 0 {stepb>10 ? vdd : 0}
vwb11 wb11 0 {stepb>11 ? vdd : 0}
vwb12 wb12 0 {stepb>12 ? vdd : 0}
vwb13 wb13 0 {stepb>13 ? vdd : 0}

* interpolators for groups A and B
xpia i q ib qb sa0 sa1 sa2 sa3 wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13 cka ckba vdd_pi vss clk_pi
xpib i q ib qb sb0 sb1 sb2 sb3 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 ckb ckbb vdd_pi vss clk_pi

* clock buffers, one per polarity and group
xbufa cka ya vdd_buf vss clk_buf
xbufab ckba yab vdd_buf vss clk_buf
xbufb ckb yb vdd_buf vss clk_buf
xbufbb ckbb ybb vdd_buf vss clk_buf

* four lanes of samplers and one divider on every buffer
vdata data 0 pulse(0 {vdd} 40p 17p 17p 233p 500p)
xsa0 data ya qa0 vdd vss rx_samp
xsa1 data ya qa1 vdd vss rx_samp
xsa2 data ya qa2 vdd vss rx_samp
xsa3 data ya qa3 vdd vss rx_samp
xda ya da dab vdd vss clk_div2
xsab0 data yab qab0 vdd vss rx_samp
xsab1 data yab qab1 vdd vss rx_samp
xsab2 data yab qab2 vdd vss rx_samp
xsab3 data yab qab3 vdd vss rx_samp
xdab yab dba dbab vdd vss clk_div2
xsb0 data yb qb0 vdd vss rx_samp
xsb1 data yb qb1 vdd vss rx_samp
xsb2 data yb qb2 vdd vss rx_samp
xsb3 data yb qb3 vdd vss rx_samp
xdb yb db dbb vdd vss clk_div2
xsbb0 data ybb qbb0 vdd vss rx_samp
xsbb1 data ybb qbb1 vdd vss rx_samp
xsbb2 data ybb qbb2 vdd vss rx_samp
xsbb3 data ybb qbb3 vdd vss rx_samp
xdbb ybb dbba dbbb vdd vss clk_div2

* start from zero because the operating point of the whole path does not converge
.tran 1p 2.5n 0 2p uic

.control
run

* measure after the bias has settled
meas tran vtop max v(vdd)
let half = vtop/2
meas tran tin1 when v(ckin)=half rise=7
meas tran tin2 when v(ckin)=half rise=9
meas tran tck1 when v(cka)=half rise=1 from=$&tin1
meas tran tck2 when v(cka)=half rise=1 from=$&tin2
meas tran tckb when v(ckb)=half rise=1 from=$&tin1
meas tran tya when v(ya)=half rise=1 from=$&tin1
meas tran tfall when v(cka)=half fall=1 from=$&tck1
meas tran trise when v(ya)=0.2*vtop rise=1 from=$&tin1
meas tran trise9 when v(ya)=0.8*vtop rise=1 from=$&trise
meas tran iquad avg i(vquad) from=$&tin1 to=$&tin2
meas tran ipi avg i(vpi) from=$&tin1 to=$&tin2
meas tran ibuf avg i(vbuf) from=$&tin1 to=$&tin2
let delay_a = (tck1-tin1)*1e12
let drift = (tck2-tin2-tck1+tin1)*1e12
let delay_b = (tckb-tin1)*1e12
let delay_pin = (tya-tin1)*1e12
let duty = (tfall-tck1)/250e-12*100
let edge_pin = (trise9-trise)*1e12
let power_uw = -(iquad+ipi+ibuf)*vtop*1e6
print delay_a delay_b delay_pin drift duty edge_pin
print iquad ipi ibuf power_uw
.endc

.end
