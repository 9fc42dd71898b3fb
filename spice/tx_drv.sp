* Binary-weighted coil driver
.subckt tx_drv d drive0 drive1 drive2 drive3 drive4 drive5 coil vdd vss

* Shared predriver
* Four stages at a fanout of about 5 from the serialiser's load of 6 fins to the
* 4,300 fins of NAND and NOR inputs that the six units hang on data.
Nbuf1_p data_1 d vdd vdd pmos_slvt l=20n nfin=6
Nbuf1_n data_1 d vss vss nmos_slvt l=20n nfin=6
Nbuf2_p data_2 data_1 vdd vdd pmos_slvt l=20n nfin=30
Nbuf2_n data_2 data_1 vss vss nmos_slvt l=20n nfin=30
Nbuf3_p data_3 data_2 vdd vdd pmos_slvt l=20n nfin=150
Nbuf3_n data_3 data_2 vss vss nmos_slvt l=20n nfin=150
Nbuf4_p data data_3 vdd vdd pmos_slvt l=20n nfin=750
Nbuf4_n data data_3 vss vss nmos_slvt l=20n nfin=750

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
