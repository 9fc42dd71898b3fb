* Operating-point test netlist: a bias device, a tail and a pmos source
.subckt rx_bias vcm nbias vdd vss
NMload_o nbias gate_p vdd vdd pmos_lvt l=20n nfin=8
.ends
.subckt rx_cmp inp inn trim0 trim1 trim2 trim3 trim4 track vcm nbias out vdd vss
NMtail1 tail_src nbias vss vss nmos_lvt l=20n nfin=64
NMhys_src hys_src pbias vdd vdd pmos_lvt l=20n nfin=20
.ends
