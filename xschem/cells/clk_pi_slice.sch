v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=w}
C {devices/iopin.sym} -200 90 0 0 {name=p4 lab=wb}
C {devices/iopin.sym} -200 120 0 0 {name=p5 lab=y}
C {devices/iopin.sym} -200 150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 180 0 0 {name=p7 lab=vss}
C {devices/pfet.sym} 0 200 0 0 {name=Mpa model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {enabled while w is low} 25 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 360 200 0 0 {name=Mpai model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 380 170 0 1 {name=l5 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 340 200 0 0 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 380 230 0 1 {name=l7 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 380 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {1 fin unit: slices are sized by unit count} 385 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 720 200 0 0 {name=Mnai model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 170 0 1 {name=l9 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1080 200 0 0 {name=Mna model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l13 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l14 sig_type=std_logic lab=wb}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {enable at the rail degenerates the input pair} 1105 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 420 0 0 {name=Mpb model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 390 0 1 {name=l17 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 420 0 0 {name=l18 sig_type=std_logic lab=wb}
C {devices/lab_pin.sym} 20 450 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 420 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {enabled while w is high} 25 460 0 0 0.15 0.15 {}
C {devices/pfet.sym} 360 420 0 0 {name=Mpbi model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 380 390 0 1 {name=l21 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 340 420 0 0 {name=l22 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 380 450 0 1 {name=l23 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 380 420 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 720 420 0 0 {name=Mnbi model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 390 0 1 {name=l25 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 700 420 0 0 {name=l26 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 740 450 0 1 {name=l27 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 740 420 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1080 420 0 0 {name=Mnb model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 1100 390 0 1 {name=l29 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l30 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 1100 450 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 420 0 1 {name=l32 sig_type=std_logic lab=vss}
