Coil driver pulse and energy against drive word
.include build/corners/tt.spice
.include build/netlist/tx_drv_unit.spice
.include build/spice/tx_drv.sp
* Coil row from: python3 model/coil.py netlist --distance-um 43 --coils D1,D2,D3,CK -o build/coil/row_43um.sp
.include build/coil/row_43um.sp

.param word=63
.param bit0={floor(word/1)-2*floor(word/2)} bit1={floor(word/2)-2*floor(word/4)}
.param bit2={floor(word/4)-2*floor(word/8)} bit3={floor(word/8)-2*floor(word/16)}
.param bit4={floor(word/16)-2*floor(word/32)} bit5={floor(word/32)-2*floor(word/64)}

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcm rx_cm 0 0.35

* Data, rising at 200 ps and falling at 700 ps
vdata data_src 0 pwl(0 0 200p 0 218p {vdd} 700p {vdd} 718p 0)
rdata data_src d 100

* Drive word
vdrive0 drive0 0 {vdd*bit0}
vdrive1 drive1 0 {vdd*bit1}
vdrive2 drive2 0 {vdd*bit2}
vdrive3 drive3 0 {vdd*bit3}
vdrive4 drive4 0 {vdd*bit4}
vdrive5 drive5 0 {vdd*bit5}

xdrv d drive0 drive1 drive2 drive3 drive4 drive5 coil vdd vss tx_drv
vsense coil tx_d2 0

* Coils and receiver loads
xrow tx_d1 rxp_d1 rxn_d1 tx_d2 rxp_d2 rxn_d2 tx_d3 rxp_d3 rxn_d3 tx_ck rxp_ck rxn_ck vss vss coil_row
rp1 rxp_d1 rx_cm 200
rn1 rxn_d1 rx_cm 200
rp2 rxp_d2 rx_cm 200
rn2 rxn_d2 rx_cm 200
rp3 rxp_d3 rx_cm 200
rn3 rxn_d3 rx_cm 200
rpc rxp_ck rx_cm 200
rnc rxn_ck rx_cm 200

.tran 0.25p 1000p 0 0.25p

.control
let ipk_word1 = 0
let ipk_word2 = 0
foreach w 63 32 16 8 4 2 1
  alterparam word = $w
  reset
  run
  let vrx = v(rxp_d2) - v(rxn_d2)
  meas tran supply avg v(vdd) from=0 to=100p

  * Rising edge
  meas tran ipk max i(vsense) from=200p to=500p
  meas tran vcoil_pk max v(coil) from=200p to=500p
  meas tran rx_first max vrx from=200p to=500p
  meas tran rx_second min vrx from=200p to=500p
  let half = ipk/2
  let tail = ipk*0.18394
  meas tran t_half when i(vsense)=half fall=1 from=200p to=700p
  meas tran t_tail when i(vsense)=tail fall=1 from=200p to=700p
  meas tran charge_rise integ i(vdd) from=150p to=650p

  * Falling edge
  meas tran imin min i(vsense) from=700p to=1000p
  meas tran rx_fall_first min vrx from=700p to=1000p
  meas tran rx_fall_second max vrx from=700p to=1000p
  meas tran charge_fall integ i(vdd) from=650p to=1000p

  * Report in mA, mV, ps and pJ
  let ipk_ma = ipk*1e3
  let imin_ma = imin*1e3
  let vcoil_frac = vcoil_pk/supply
  let tau_ps = (t_tail - t_half)*1e12
  let rx_first_mv = rx_first*1e3
  let rx_second_mv = rx_second*1e3
  let lobe_ratio = -rx_second/rx_first
  let rx_fall_first_mv = rx_fall_first*1e3
  let rx_fall_second_mv = rx_fall_second*1e3
  let energy_rise_pj = -charge_rise*supply*1e12
  let energy_fall_pj = -charge_fall*supply*1e12
  let cv2_pj = 40e-15*$w*supply*supply*1e12
  echo "ipk_ma_w$w = $&ipk_ma"
  echo "imin_ma_w$w = $&imin_ma"
  echo "vcoil_pk_frac_w$w = $&vcoil_frac"
  echo "tau_ps_w$w = $&tau_ps"
  echo "rx_first_mv_w$w = $&rx_first_mv"
  echo "rx_second_mv_w$w = $&rx_second_mv"
  echo "lobe_ratio_w$w = $&lobe_ratio"
  echo "rx_fall_first_mv_w$w = $&rx_fall_first_mv"
  echo "rx_fall_second_mv_w$w = $&rx_fall_second_mv"
  echo "energy_rise_pj_w$w = $&energy_rise_pj"
  echo "energy_fall_pj_w$w = $&energy_fall_pj"
  echo "cv2_pj_w$w = $&cv2_pj"
  if $w = 1
    let ipk_word1 = ipk
  end
  if $w = 2
    let ipk_word2 = ipk
  end
end

* Weight 2 must carry twice the current of weight 1
let ipk_ratio = ipk_word2/ipk_word1
echo "ipk_ratio_w2_w1 = $&ipk_ratio"
.endc
.end
