v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 90 0 0 {name=p4 lab=vss}
C {devices/nfet.sym} 0 200 0 0 {name=X1n model=nmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {3 fins: fan-out of about three into the output stage} 25 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 360 200 0 0 {name=X1p model=pmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 380 170 0 1 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 340 200 0 0 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 380 230 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 720 200 0 0 {name=X2n model=nmos_rvt l=20n nfin=10}
C {devices/lab_pin.sym} 740 170 0 1 {name=l9 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {10 fins: edge under 15 ps into four sampler clock pins and a divider} 745 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1080 200 0 0 {name=X2p model=pmos_rvt l=20n nfin=10}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l13 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l14 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
