v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/lab_pin.sym} -400 0 0 1 {name=lp1 lab=d}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=ck}
C {devices/lab_pin.sym} -400 40 0 1 {name=lp2 lab=ck}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=q}
C {devices/lab_pin.sym} -400 80 0 1 {name=lp3 lab=q}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/lab_pin.sym} -400 120 0 1 {name=lp4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {devices/lab_pin.sym} -400 160 0 1 {name=lp5 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=Mfirst_d model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=first_stack}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin: first stage, transparent while ck is low} 90 20 0 0 0.15 0.15 {}
C {devices/pfet.sym} 420 0 0 0 {name=Mfirst_ck model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=first}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=first_stack}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {ck next to first, so it is isolated while ck is high} 510 20 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 0 0 0 {name=Mfirst_n model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=first}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
C {devices/pfet.sym} 1260 0 0 0 {name=Mpre model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=second}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {1 fin: precharge while ck is low} 1350 20 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1680 0 0 0 {name=Meval_a model=nmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=second}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=first}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=second_stack}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {3 fins: second falls fast, which keeps the qb dip short} 1770 20 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2100 0 0 0 {name=Meval_ck model=nmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=second_stack}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
C {devices/pfet.sym} 0 220 0 0 {name=Mout_p model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 lab=qb}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=second}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 lab=vdd}
T {1 fin: output stage, floats while ck is low} 90 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 420 220 0 0 {name=Mout_ck model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 190 0 1 {name=l29 lab=qb}
C {devices/lab_pin.sym} 400 220 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 440 250 0 1 {name=l31 lab=out_stack}
C {devices/lab_pin.sym} 440 220 0 1 {name=l32 lab=vss}
T {ck next to qb to avoid charge sharing} 510 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 220 0 0 {name=Mout_n model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 190 0 1 {name=l33 lab=out_stack}
C {devices/lab_pin.sym} 820 220 0 0 {name=l34 lab=second}
C {devices/lab_pin.sym} 860 250 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 860 220 0 1 {name=l36 lab=vss}
C {devices/nfet.sym} 1260 220 0 0 {name=Mqn model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l37 lab=q}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l38 lab=qb}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l40 lab=vss}
T {1 fin: q driven statically from qb} 1350 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1680 220 0 0 {name=Mqp model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l41 lab=q}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l42 lab=qb}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l44 lab=vdd}
T {True single-phase clock flip-flop on the rising edge of ck. first, second and qb are dynamic and hold for half a period, checked for 1 ns at ss and 100 C.} -400 -200 0 0 0.3 0.3 {}
