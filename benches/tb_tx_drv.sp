Coil driver pulse, received doublet and supply charge at one drive word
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

* Data, rising at 200 ps and falling at 600 ps, through the serialiser's output resistance
vdata data_src 0 pwl(0 0 200p 0 218p {vdd} 600p {vdd} 618p 0)
rdata data_src d {100*res_scale}

* Drive word
vdrive0 drive0 0 {vdd*bit0}
vdrive1 drive1 0 {vdd*bit1}
vdrive2 drive2 0 {vdd*bit2}
vdrive3 drive3 0 {vdd*bit3}
vdrive4 drive4 0 {vdd*bit4}
vdrive5 drive5 0 {vdd*bit5}

xdrv d drive0 drive1 drive2 drive3 drive4 drive5 coil vdd vss tx_drv
vsense coil tx_d2 0

* Coils, the receivers as their 200 ohm input bias resistors
xrow tx_d1 rxp_d1 rxn_d1 tx_d2 rxp_d2 rxn_d2 tx_d3 rxp_d3 rxn_d3 tx_ck rxp_ck rxn_ck vss vss coil_row
rp1 rxp_d1 rx_cm {200*res_scale}
rn1 rxn_d1 rx_cm {200*res_scale}
rp2 rxp_d2 rx_cm {200*res_scale}
rn2 rxn_d2 rx_cm {200*res_scale}
rp3 rxp_d3 rx_cm {200*res_scale}
rn3 rxn_d3 rx_cm {200*res_scale}
rpc rxp_ck rx_cm {200*res_scale}
rnc rxn_ck rx_cm {200*res_scale}
cwd d 0 {0.15f*wire_scale}
cwc coil 0 {0.15f*wire_scale}

.tran 0.25p 1000p 0 0.25p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let icoil = i(vsense)
let vrx = v(rxp_d2) - v(rxn_d2)
let vnb = v(rxp_d1) - v(rxn_d1) + v(rxp_d3) - v(rxn_d3)
let isupply = -i(vdd)
let vsupply = v(vdd)
wrdata tx_drv_wave.txt icoil vrx isupply vsupply vnb
.endc
.end
