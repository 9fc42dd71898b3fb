v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=ck}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=i}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -200 90 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} -200 120 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -200 150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 180 0 0 {name=p7 lab=vss}
C {devices/nfet.sym} 0 200 0 0 {name=Xt1n model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {2 fins: light load on the comparator output} 25 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 360 200 0 0 {name=Xt1p model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 170 0 1 {name=l5 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 340 200 0 0 {name=l6 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 380 230 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 720 200 0 0 {name=Xt2n model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 170 0 1 {name=l9 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1080 200 0 0 {name=Xt2p model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l13 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l14 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1440 200 0 0 {name=Xc1n model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l17 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l19 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {pass gate matches one inverter delay} 1465 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1800 200 0 0 {name=Xc1p model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l21 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l23 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 0 420 0 0 {name=Xc2n model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 390 0 1 {name=l25 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} -20 420 0 0 {name=l26 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 20 450 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 420 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 360 420 0 0 {name=Xc2p model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 390 0 1 {name=l29 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 340 420 0 0 {name=l30 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 380 450 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 420 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 720 420 0 0 {name=Xk1n model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 390 0 1 {name=l33 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 700 420 0 0 {name=l34 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 740 450 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 420 0 1 {name=l36 sig_type=std_logic lab=vss}
T {1 fin cross pair: pulls t2 and c2 into antiphase} 745 460 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1080 420 0 0 {name=Xk1p model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 390 0 1 {name=l37 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l38 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1100 450 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 420 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1440 420 0 0 {name=Xk2n model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1460 390 0 1 {name=l41 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l42 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1460 450 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 420 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1800 420 0 0 {name=Xk2p model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 390 0 1 {name=l45 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l46 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 0 640 0 0 {name=Xdpn model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 610 0 1 {name=l49 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -20 640 0 0 {name=l50 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 20 670 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 640 0 1 {name=l52 sig_type=std_logic lab=vss}
T {8 fins: output resistance well below the filter resistors} 25 680 0 0 0.15 0.15 {}
C {devices/pfet.sym} 360 640 0 0 {name=Xdpp model=pmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 380 610 0 1 {name=l53 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 340 640 0 0 {name=l54 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 380 670 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 640 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 720 640 0 0 {name=Xdnn model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 740 610 0 1 {name=l57 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 700 640 0 0 {name=l58 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 740 670 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 640 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1080 640 0 0 {name=Xdnp model=pmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 1100 610 0 1 {name=l61 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l62 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 640 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/res.sym} 1440 640 0 0 {name=Rfp value=1.5k}
C {devices/lab_pin.sym} 1440 610 0 1 {name=l65 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1440 670 0 1 {name=l66 sig_type=std_logic lab=fp}
T {low-pass ahead of the filter: cuts the third harmonic} 1465 680 0 0 0.15 0.15 {}
C {devices/res.sym} 1800 640 0 0 {name=Rfn value=1.5k}
C {devices/lab_pin.sym} 1800 610 0 1 {name=l67 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1800 670 0 1 {name=l68 sig_type=std_logic lab=fn}
C {devices/cap.sym} 0 860 0 0 {name=Cf value=10f}
C {devices/lab_pin.sym} 0 830 0 1 {name=l69 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 0 890 0 1 {name=l70 sig_type=std_logic lab=fn}
C {devices/res.sym} 360 860 0 0 {name=R10 value=8k}
C {devices/lab_pin.sym} 360 830 0 1 {name=l71 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 360 890 0 1 {name=l72 sig_type=std_logic lab=a0}
T {first stage pole 3.4 GHz} 385 900 0 0 0.15 0.15 {}
C {devices/cap.sym} 720 860 0 0 {name=C10 value=5.85f}
C {devices/lab_pin.sym} 720 830 0 1 {name=l73 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 720 890 0 1 {name=l74 sig_type=std_logic lab=a0}
C {devices/res.sym} 1080 860 0 0 {name=R11 value=8k}
C {devices/lab_pin.sym} 1080 830 0 1 {name=l75 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1080 890 0 1 {name=l76 sig_type=std_logic lab=a1}
C {devices/cap.sym} 1440 860 0 0 {name=C11 value=5.85f}
C {devices/lab_pin.sym} 1440 830 0 1 {name=l77 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1440 890 0 1 {name=l78 sig_type=std_logic lab=a1}
C {devices/res.sym} 1800 860 0 0 {name=R12 value=8k}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l79 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1800 890 0 1 {name=l80 sig_type=std_logic lab=a2}
C {devices/cap.sym} 0 1080 0 0 {name=C12 value=5.85f}
C {devices/lab_pin.sym} 0 1050 0 1 {name=l81 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 0 1110 0 1 {name=l82 sig_type=std_logic lab=a2}
C {devices/res.sym} 360 1080 0 0 {name=R13 value=8k}
C {devices/lab_pin.sym} 360 1050 0 1 {name=l83 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 360 1110 0 1 {name=l84 sig_type=std_logic lab=a3}
C {devices/cap.sym} 720 1080 0 0 {name=C13 value=5.85f}
C {devices/lab_pin.sym} 720 1050 0 1 {name=l85 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 720 1110 0 1 {name=l86 sig_type=std_logic lab=a3}
C {devices/res.sym} 1080 1080 0 0 {name=R20 value=8k}
C {devices/lab_pin.sym} 1080 1050 0 1 {name=l87 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1080 1110 0 1 {name=l88 sig_type=std_logic lab=b0}
T {second stage pole 4.7 GHz} 1105 1120 0 0 0.15 0.15 {}
C {devices/cap.sym} 1440 1080 0 0 {name=C20 value=4.25f}
C {devices/lab_pin.sym} 1440 1050 0 1 {name=l89 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1440 1110 0 1 {name=l90 sig_type=std_logic lab=b0}
C {devices/res.sym} 1800 1080 0 0 {name=R21 value=8k}
C {devices/lab_pin.sym} 1800 1050 0 1 {name=l91 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1800 1110 0 1 {name=l92 sig_type=std_logic lab=b1}
C {devices/cap.sym} 0 1300 0 0 {name=C21 value=4.25f}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l93 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l94 sig_type=std_logic lab=b1}
C {devices/res.sym} 360 1300 0 0 {name=R22 value=8k}
C {devices/lab_pin.sym} 360 1270 0 1 {name=l95 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 360 1330 0 1 {name=l96 sig_type=std_logic lab=b2}
C {devices/cap.sym} 720 1300 0 0 {name=C22 value=4.25f}
C {devices/lab_pin.sym} 720 1270 0 1 {name=l97 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 720 1330 0 1 {name=l98 sig_type=std_logic lab=b2}
C {devices/res.sym} 1080 1300 0 0 {name=R23 value=8k}
C {devices/lab_pin.sym} 1080 1270 0 1 {name=l99 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1080 1330 0 1 {name=l100 sig_type=std_logic lab=b3}
C {devices/cap.sym} 1440 1300 0 0 {name=C23 value=4.25f}
C {devices/lab_pin.sym} 1440 1270 0 1 {name=l101 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1440 1330 0 1 {name=l102 sig_type=std_logic lab=b3}
C {devices/res.sym} 1800 1300 0 0 {name=Ri0 value=10k}
C {devices/lab_pin.sym} 1800 1270 0 1 {name=l103 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1800 1330 0 1 {name=l104 sig_type=std_logic lab=x0}
T {input and feedback resistors set the gain} 1825 1340 0 0 0.15 0.15 {}
C {devices/res.sym} 0 1520 0 0 {name=Rb0 value=22k}
C {devices/lab_pin.sym} 0 1490 0 1 {name=l105 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} 0 1550 0 1 {name=l106 sig_type=std_logic lab=x0}
C {devices/nfet.sym} 360 1520 0 0 {name=Xg0n model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 380 1490 0 1 {name=l107 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} 340 1520 0 0 {name=l108 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 380 1550 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1520 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 720 1520 0 0 {name=Xg0p model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 740 1490 0 1 {name=l111 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} 700 1520 0 0 {name=l112 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 740 1550 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 1520 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1080 1520 0 0 {name=Xd0n model=nmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 1100 1490 0 1 {name=l115 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 1060 1520 0 0 {name=l116 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} 1100 1550 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1520 0 1 {name=l118 sig_type=std_logic lab=vss}
T {12 fins over 12: unity gain, low output resistance for the interpolator load} 1105 1560 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1440 1520 0 0 {name=Xd0p model=pmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 1460 1490 0 1 {name=l119 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 1420 1520 0 0 {name=l120 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} 1460 1550 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 1520 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1800 1520 0 0 {name=Xe0n model=nmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 1820 1490 0 1 {name=l123 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 1780 1520 0 0 {name=l124 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 1820 1550 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1520 0 1 {name=l126 sig_type=std_logic lab=vss}
T {diode-connected load, symmetric transfer} 1825 1560 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 1740 0 0 {name=Xe0p model=pmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l127 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} -20 1740 0 0 {name=l128 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/res.sym} 360 1740 0 0 {name=Ri1 value=10k}
C {devices/lab_pin.sym} 360 1710 0 1 {name=l131 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 360 1770 0 1 {name=l132 sig_type=std_logic lab=x1}
C {devices/res.sym} 720 1740 0 0 {name=Rb1 value=22k}
C {devices/lab_pin.sym} 720 1710 0 1 {name=l133 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l134 sig_type=std_logic lab=x1}
C {devices/nfet.sym} 1080 1740 0 0 {name=Xg1n model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1100 1710 0 1 {name=l135 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1060 1740 0 0 {name=l136 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1100 1770 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1740 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1440 1740 0 0 {name=Xg1p model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1460 1710 0 1 {name=l139 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1420 1740 0 0 {name=l140 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1460 1770 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 1740 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1800 1740 0 0 {name=Xd1n model=nmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 1820 1710 0 1 {name=l143 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1780 1740 0 0 {name=l144 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1740 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 0 1960 0 0 {name=Xd1p model=pmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l147 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l148 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 20 1990 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1960 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 360 1960 0 0 {name=Xe1n model=nmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 380 1930 0 1 {name=l151 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 340 1960 0 0 {name=l152 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 380 1990 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1960 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 720 1960 0 0 {name=Xe1p model=pmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 740 1930 0 1 {name=l155 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 700 1960 0 0 {name=l156 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 740 1990 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 1960 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {devices/res.sym} 1080 1960 0 0 {name=Ri2 value=10k}
C {devices/lab_pin.sym} 1080 1930 0 1 {name=l159 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1080 1990 0 1 {name=l160 sig_type=std_logic lab=x2}
C {devices/res.sym} 1440 1960 0 0 {name=Rb2 value=22k}
C {devices/lab_pin.sym} 1440 1930 0 1 {name=l161 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1440 1990 0 1 {name=l162 sig_type=std_logic lab=x2}
C {devices/nfet.sym} 1800 1960 0 0 {name=Xg2n model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1820 1930 0 1 {name=l163 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1780 1960 0 0 {name=l164 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1820 1990 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1960 0 1 {name=l166 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 0 2180 0 0 {name=Xg2p model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l167 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} -20 2180 0 0 {name=l168 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2180 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 360 2180 0 0 {name=Xd2n model=nmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 380 2150 0 1 {name=l171 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 340 2180 0 0 {name=l172 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 380 2210 0 1 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 2180 0 1 {name=l174 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 720 2180 0 0 {name=Xd2p model=pmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 740 2150 0 1 {name=l175 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 700 2180 0 0 {name=l176 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 740 2210 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 2180 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1080 2180 0 0 {name=Xe2n model=nmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 1100 2150 0 1 {name=l179 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1060 2180 0 0 {name=l180 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1100 2210 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 2180 0 1 {name=l182 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1440 2180 0 0 {name=Xe2p model=pmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 1460 2150 0 1 {name=l183 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1420 2180 0 0 {name=l184 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1460 2210 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 2180 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {devices/res.sym} 1800 2180 0 0 {name=Ri3 value=10k}
C {devices/lab_pin.sym} 1800 2150 0 1 {name=l187 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1800 2210 0 1 {name=l188 sig_type=std_logic lab=x3}
C {devices/res.sym} 0 2400 0 0 {name=Rb3 value=22k}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l189 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l190 sig_type=std_logic lab=x3}
C {devices/nfet.sym} 360 2400 0 0 {name=Xg3n model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 380 2370 0 1 {name=l191 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 340 2400 0 0 {name=l192 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 380 2430 0 1 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 2400 0 1 {name=l194 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 720 2400 0 0 {name=Xg3p model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 740 2370 0 1 {name=l195 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l196 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 740 2430 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 2400 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1080 2400 0 0 {name=Xd3n model=nmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 1100 2370 0 1 {name=l199 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1060 2400 0 0 {name=l200 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 1100 2430 0 1 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 2400 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1440 2400 0 0 {name=Xd3p model=pmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 1460 2370 0 1 {name=l203 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l204 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 1460 2430 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 2400 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1800 2400 0 0 {name=Xe3n model=nmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l207 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l208 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 0 2620 0 0 {name=Xe3p model=pmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l211 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 2620 0 0 {name=l212 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 2650 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2620 0 1 {name=l214 sig_type=std_logic lab=vdd}
