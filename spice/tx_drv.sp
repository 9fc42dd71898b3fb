* Binary-weighted coil driver
.subckt tx_drv d drive0 drive1 drive2 drive3 drive4 drive5 coil vdd vss

* Shared predriver
Nbuf1_p data_b d vdd vdd pmos_slvt l=20n nfin=6
Nbuf1_n data_b d vss vss nmos_slvt l=20n nfin=6
Nbuf2_p data data_b vdd vdd pmos_slvt l=20n nfin=24
Nbuf2_n data data_b vss vss nmos_slvt l=20n nfin=24

* Weighted units
* The unit scales its own fins, resistor and capacitor by weight, because an
* instance multiplier on X lines does not reach the kit's N devices in ngspice.
xunit0 data drive0 coil vdd vss tx_drv_unit weight=1
xunit1 data drive1 coil vdd vss tx_drv_unit weight=2
xunit2 data drive2 coil vdd vss tx_drv_unit weight=4
xunit3 data drive3 coil vdd vss tx_drv_unit weight=8
xunit4 data drive4 coil vdd vss tx_drv_unit weight=16
xunit5 data drive5 coil vdd vss tx_drv_unit weight=32

.ends tx_drv
