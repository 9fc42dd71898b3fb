* Transmit lane
.subckt tx_lane d0 d1 d2 d3 ck0 ck90 ck180 ck270 drive0 drive1 drive2 drive3 drive4 drive5 coil vdd vss
xser d0 d1 d2 d3 ck0 ck90 ck180 ck270 serial vdd vss tx_ser4
xdrv serial drive0 drive1 drive2 drive3 drive4 drive5 coil vdd vss tx_drv
.ends tx_lane
