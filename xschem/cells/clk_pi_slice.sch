v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=w}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=ta}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=tb}
C {devices/iopin.sym} -200 90 0 0 {name=p4 lab=u}
C {devices/iopin.sym} -200 120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 150 0 0 {name=p6 lab=vss}
C {devices/nfet.sym} 0 200 0 0 {name=Xwn model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=wb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {static code, minimum size} 25 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 360 200 0 0 {name=Xwp model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 380 170 0 1 {name=l5 sig_type=std_logic lab=wb}
C {devices/lab_pin.sym} 340 200 0 0 {name=l6 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 380 230 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 720 200 0 0 {name=Ma model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 170 0 1 {name=l9 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 sig_type=std_logic lab=wb}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2 fins lvt: drop and its threshold spread small against the slice resistor} 745 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1080 200 0 0 {name=Mb model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l13 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l14 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l15 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l16 sig_type=std_logic lab=vss}
