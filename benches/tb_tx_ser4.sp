Serialiser timing, data check and supply current
.include build/corners/tt.spice
.include build/netlist/tx_ser4.spice
.include build/netlist/tx_drv_unit.spice
.include build/spice/tx_drv.sp

* Supplies, serialiser and driver apart
vdd vdd 0 {vdd}
vdd_drv vdd_drv 0 {vdd}
vss vss 0 0

* Quarter-rate phases, 500 ps period, rising at 100 ps + k x 125 ps, 18 ps edges
vck0 ck0_src 0 pulse(0 {vdd} 91p 18p 18p 232p 500p)
vck90 ck90_src 0 pulse(0 {vdd} 216p 18p 18p 232p 500p)
vck180 ck180_src 0 pulse(0 {vdd} 341p 18p 18p 232p 500p)
vck270 ck270_src 0 pulse(0 {vdd} 466p 18p 18p 232p 500p)
rck0 ck0_src ck0 100
rck90 ck90_src ck90 100
rck180 ck180_src ck180 100
rck270 ck270_src ck270 100

* Data words: four of 1010, four of 0101, then 48 bits of PRBS7
* Each input changes on the rising edge of the phase opposite its own.
vd0 d0_src 0 pwl(0 {vdd*1}
+ 341p {vdd*1} 359p {vdd*1}
+ 841p {vdd*1} 859p {vdd*1}
+ 1341p {vdd*1} 1359p {vdd*1}
+ 1841p {vdd*1} 1859p {vdd*0}
+ 2341p {vdd*0} 2359p {vdd*0}
+ 2841p {vdd*0} 2859p {vdd*0}
+ 3341p {vdd*0} 3359p {vdd*0}
+ 3841p {vdd*0} 3859p {vdd*0}
+ 4341p {vdd*0} 4359p {vdd*0}
+ 4841p {vdd*0} 4859p {vdd*0}
+ 5341p {vdd*0} 5359p {vdd*1}
+ 5841p {vdd*1} 5859p {vdd*0}
+ 6341p {vdd*0} 6359p {vdd*1}
+ 6841p {vdd*1} 6859p {vdd*1}
+ 7341p {vdd*1} 7359p {vdd*0}
+ 7841p {vdd*0} 7859p {vdd*0}
+ 8341p {vdd*0} 8359p {vdd*1}
+ 8841p {vdd*1} 8859p {vdd*1}
+ 9341p {vdd*1} 9359p {vdd*1})
vd1 d1_src 0 pwl(0 {vdd*0}
+ 466p {vdd*0} 484p {vdd*0}
+ 966p {vdd*0} 984p {vdd*0}
+ 1466p {vdd*0} 1484p {vdd*0}
+ 1966p {vdd*0} 1984p {vdd*1}
+ 2466p {vdd*1} 2484p {vdd*1}
+ 2966p {vdd*1} 2984p {vdd*1}
+ 3466p {vdd*1} 3484p {vdd*1}
+ 3966p {vdd*1} 3984p {vdd*0}
+ 4466p {vdd*0} 4484p {vdd*0}
+ 4966p {vdd*0} 4984p {vdd*0}
+ 5466p {vdd*0} 5484p {vdd*1}
+ 5966p {vdd*1} 5984p {vdd*0}
+ 6466p {vdd*0} 6484p {vdd*0}
+ 6966p {vdd*0} 6984p {vdd*1}
+ 7466p {vdd*1} 7484p {vdd*0}
+ 7966p {vdd*0} 7984p {vdd*0}
+ 8466p {vdd*0} 8484p {vdd*1}
+ 8966p {vdd*1} 8984p {vdd*1}
+ 9466p {vdd*1} 9484p {vdd*0})
vd2 d2_src 0 pwl(0 {vdd*1}
+ 591p {vdd*1} 609p {vdd*1}
+ 1091p {vdd*1} 1109p {vdd*1}
+ 1591p {vdd*1} 1609p {vdd*1}
+ 2091p {vdd*1} 2109p {vdd*0}
+ 2591p {vdd*0} 2609p {vdd*0}
+ 3091p {vdd*0} 3109p {vdd*0}
+ 3591p {vdd*0} 3609p {vdd*0}
+ 4091p {vdd*0} 4109p {vdd*0}
+ 4591p {vdd*0} 4609p {vdd*1}
+ 5091p {vdd*1} 5109p {vdd*0}
+ 5591p {vdd*0} 5609p {vdd*0}
+ 6091p {vdd*0} 6109p {vdd*1}
+ 6591p {vdd*1} 6609p {vdd*0}
+ 7091p {vdd*0} 7109p {vdd*1}
+ 7591p {vdd*1} 7609p {vdd*1}
+ 8091p {vdd*1} 8109p {vdd*1}
+ 8591p {vdd*1} 8609p {vdd*0}
+ 9091p {vdd*0} 9109p {vdd*1}
+ 9591p {vdd*1} 9609p {vdd*1})
vd3 d3_src 0 pwl(0 {vdd*0}
+ 716p {vdd*0} 734p {vdd*0}
+ 1216p {vdd*0} 1234p {vdd*0}
+ 1716p {vdd*0} 1734p {vdd*0}
+ 2216p {vdd*0} 2234p {vdd*1}
+ 2716p {vdd*1} 2734p {vdd*1}
+ 3216p {vdd*1} 3234p {vdd*1}
+ 3716p {vdd*1} 3734p {vdd*1}
+ 4216p {vdd*1} 4234p {vdd*0}
+ 4716p {vdd*0} 4734p {vdd*0}
+ 5216p {vdd*0} 5234p {vdd*0}
+ 5716p {vdd*0} 5734p {vdd*0}
+ 6216p {vdd*0} 6234p {vdd*0}
+ 6716p {vdd*0} 6734p {vdd*0}
+ 7216p {vdd*0} 7234p {vdd*1}
+ 7716p {vdd*1} 7734p {vdd*0}
+ 8216p {vdd*0} 8234p {vdd*0}
+ 8716p {vdd*0} 8734p {vdd*0}
+ 9216p {vdd*0} 9234p {vdd*0}
+ 9716p {vdd*0} 9734p {vdd*0})
rd0 d0_src d0 100
rd1 d1_src d1 100
rd2 d2_src d2 100
rd3 d3_src d3 100

xser d0 d1 d2 d3 ck0 ck90 ck180 ck270 q vdd vss tx_ser4

* Driver as the load, disabled, on a stand-in coil
xdrv q 0 0 0 0 0 0 coil vdd_drv vss tx_drv
lcoil coil coil_r 0.1n
rcoil coil_r 0 2

.tran 0.5p 10400p 0 0.5p

.control
run
meas tran supply avg v(vdd) from=0 to=50p
let half = supply/2

* Latency from each phase edge, rising and falling q, words 2 and 6
meas tran lat0_rise trig v(ck0) val=half rise=3 targ v(q) val=half cross=1 td=1170p
meas tran lat1_fall trig v(ck90) val=half rise=3 targ v(q) val=half cross=1 td=1295p
meas tran lat2_rise trig v(ck180) val=half rise=3 targ v(q) val=half cross=1 td=1420p
meas tran lat3_fall trig v(ck270) val=half rise=3 targ v(q) val=half cross=1 td=1545p
meas tran lat0_fall trig v(ck0) val=half rise=7 targ v(q) val=half cross=1 td=3170p
meas tran lat1_rise trig v(ck90) val=half rise=7 targ v(q) val=half cross=1 td=3295p
meas tran lat2_fall trig v(ck180) val=half rise=7 targ v(q) val=half cross=1 td=3420p
meas tran lat3_rise trig v(ck270) val=half rise=7 targ v(q) val=half cross=1 td=3545p

* Unit intervals from the latencies
let ui0_a = 125p + lat1_fall - lat0_rise
let ui1_a = 125p + lat2_rise - lat1_fall
let ui2_a = 125p + lat3_fall - lat2_rise
let ui3_a = 125p + lat0_rise - lat3_fall
let ui0_b = 125p + lat1_rise - lat0_fall
let ui1_b = 125p + lat2_fall - lat1_rise
let ui2_b = 125p + lat3_rise - lat2_fall
let ui3_b = 125p + lat0_fall - lat3_rise

* Edge rates at q, 20 to 80 percent
let low = supply*0.2
let high = supply*0.8
meas tran q_rise trig v(q) val=low rise=3 targ v(q) val=high rise=3
meas tran q_fall trig v(q) val=high fall=3 targ v(q) val=low fall=3

* Supply current over the PRBS words
meas tran iser avg i(vdd) from=4100p to=10100p
meas tran idrv avg i(vdd_drv) from=4100p to=10100p

* Check the serial bits at the centre of each unit interval
compose expected values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0
let errors = 0
let bits = 0
let index = 0
let latency = (lat0_rise + lat0_fall)/2
while index lt 48
  let sample = 4100p + 125p*index + latency + 62.5p
  meas tran qbit find v(q) at=$&sample
  let bit = qbit gt half
  if bit ne expected[index]
    let errors = errors + 1
  end
  let bits = bits + 1
  let index = index + 1
end

* Report in ps and uA
let lat0_rise_ps = lat0_rise*1e12
echo "lat0_rise_ps = $&lat0_rise_ps"
let lat1_rise_ps = lat1_rise*1e12
echo "lat1_rise_ps = $&lat1_rise_ps"
let lat2_rise_ps = lat2_rise*1e12
echo "lat2_rise_ps = $&lat2_rise_ps"
let lat3_rise_ps = lat3_rise*1e12
echo "lat3_rise_ps = $&lat3_rise_ps"
let lat0_fall_ps = lat0_fall*1e12
echo "lat0_fall_ps = $&lat0_fall_ps"
let lat1_fall_ps = lat1_fall*1e12
echo "lat1_fall_ps = $&lat1_fall_ps"
let lat2_fall_ps = lat2_fall*1e12
echo "lat2_fall_ps = $&lat2_fall_ps"
let lat3_fall_ps = lat3_fall*1e12
echo "lat3_fall_ps = $&lat3_fall_ps"
let ui0_a_ps = ui0_a*1e12
echo "ui0_a_ps = $&ui0_a_ps"
let ui1_a_ps = ui1_a*1e12
echo "ui1_a_ps = $&ui1_a_ps"
let ui2_a_ps = ui2_a*1e12
echo "ui2_a_ps = $&ui2_a_ps"
let ui3_a_ps = ui3_a*1e12
echo "ui3_a_ps = $&ui3_a_ps"
let ui0_b_ps = ui0_b*1e12
echo "ui0_b_ps = $&ui0_b_ps"
let ui1_b_ps = ui1_b*1e12
echo "ui1_b_ps = $&ui1_b_ps"
let ui2_b_ps = ui2_b*1e12
echo "ui2_b_ps = $&ui2_b_ps"
let ui3_b_ps = ui3_b*1e12
echo "ui3_b_ps = $&ui3_b_ps"
let q_rise_ps = q_rise*1e12
echo "q_rise_ps = $&q_rise_ps"
let q_fall_ps = q_fall*1e12
echo "q_fall_ps = $&q_fall_ps"
let iser_ua = -iser*1e6
let idrv_ua = -idrv*1e6
echo "supply_ua = $&iser_ua"
echo "driver_predriver_ua = $&idrv_ua"
echo "bits = $&bits"
echo "errors = $&errors"
.endc
.end
