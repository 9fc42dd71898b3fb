v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {.param delay_units=0}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=a}
C {devices/lab_pin.sym} -400 0 0 1 {name=lp1 lab=a}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=b}
C {devices/lab_pin.sym} -400 40 0 1 {name=lp2 lab=b}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=hold}
C {devices/lab_pin.sym} -400 80 0 1 {name=lp3 lab=hold}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=track_a}
C {devices/lab_pin.sym} -400 120 0 1 {name=lp4 lab=track_a}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=track_b}
C {devices/lab_pin.sym} -400 160 0 1 {name=lp5 lab=track_b}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/lab_pin.sym} -400 200 0 1 {name=lp6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {devices/lab_pin.sym} -400 240 0 1 {name=lp7 lab=vss}
C {devices/nfet.sym} 0 0 0 0 {name=Nin_a model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ac}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {3 fins: complement; with the pass gate about 1.3 fF on the interpolator output} 25 40 0 0 0.15 0.15 {}
C {devices/pfet.sym} 360 0 0 0 {name=Pin_a model=pmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=ac}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
C {devices/nfet.sym} 720 0 0 0 {name=Npass_a model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=at}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=a}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {2 and 1 fins: pass gate as slow as the inverter, so that true and complement reach the gates together and both windows stay within 1 ps of each other at every corner} 745 40 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1080 0 0 0 {name=Ppass_a model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=at}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 lab=a}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
C {devices/nfet.sym} 1440 0 0 0 {name=Nin_b model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l17 lab=bc}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
C {devices/pfet.sym} 1800 0 0 0 {name=Pin_b model=pmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l21 lab=bc}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdd}
C {devices/nfet.sym} 2160 0 0 0 {name=Npass_b model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=l25 lab=bt}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l27 lab=b}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l28 lab=vss}
C {devices/pfet.sym} 2520 0 0 0 {name=Ppass_b model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l29 lab=bt}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l31 lab=b}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l32 lab=vdd}
C {devices/pfet.sym} 0 300 0 0 {name=Phead model=pmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 lab=rail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=hold}
C {devices/lab_pin.sym} 20 330 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 lab=vdd}
T {16 fins: shared header, cuts both pull-ups while hold is high} 25 340 0 0 0.15 0.15 {}
C {devices/nfet.sym} 360 300 0 0 {name=Nxa model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 380 270 0 1 {name=l37 lab=nx}
C {devices/lab_pin.sym} 340 300 0 0 {name=l38 lab=at}
C {devices/lab_pin.sym} 380 330 0 1 {name=l39 lab=x1}
C {devices/lab_pin.sym} 380 300 0 1 {name=l40 lab=vss}
T {3 fins: XOR pull-down of nx. An edge of a pulls nx low and an edge of b pulls it high, so a sits next to nx here and b next to nx in the pull-up, which gives every window the same two edges} 385 340 0 0 0.15 0.15 {}
C {devices/nfet.sym} 720 300 0 0 {name=Nxbb model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 740 270 0 1 {name=l41 lab=x1}
C {devices/lab_pin.sym} 700 300 0 0 {name=l42 lab=bc}
C {devices/lab_pin.sym} 740 330 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 740 300 0 1 {name=l44 lab=vss}
C {devices/nfet.sym} 1080 300 0 0 {name=Nxab model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 1100 270 0 1 {name=l45 lab=nx}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l46 lab=ac}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l47 lab=x2}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l48 lab=vss}
C {devices/nfet.sym} 1440 300 0 0 {name=Nxb model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 1460 270 0 1 {name=l49 lab=x2}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l50 lab=bt}
C {devices/lab_pin.sym} 1460 330 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1460 300 0 1 {name=l52 lab=vss}
C {devices/nfet.sym} 1800 300 0 0 {name=Nxhold model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l53 lab=nx}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l54 lab=hold}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l56 lab=vss}
T {1 fin: hold pulls nx and ny low, so both tracks go high} 1825 340 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2160 300 0 0 {name=Pxa model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 2180 270 0 1 {name=l57 lab=x3}
C {devices/lab_pin.sym} 2140 300 0 0 {name=l58 lab=at}
C {devices/lab_pin.sym} 2180 330 0 1 {name=l59 lab=rail}
C {devices/lab_pin.sym} 2180 300 0 1 {name=l60 lab=vdd}
T {4 fins: XNOR pull-up of nx, three deep with the header} 2185 340 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2520 300 0 0 {name=Pxb model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 2540 270 0 1 {name=l61 lab=nx}
C {devices/lab_pin.sym} 2500 300 0 0 {name=l62 lab=bt}
C {devices/lab_pin.sym} 2540 330 0 1 {name=l63 lab=x3}
C {devices/lab_pin.sym} 2540 300 0 1 {name=l64 lab=vdd}
C {devices/pfet.sym} 0 600 0 0 {name=Pxab model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 570 0 1 {name=l65 lab=x4}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=ac}
C {devices/lab_pin.sym} 20 630 0 1 {name=l67 lab=rail}
C {devices/lab_pin.sym} 20 600 0 1 {name=l68 lab=vdd}
C {devices/pfet.sym} 360 600 0 0 {name=Pxbb model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 380 570 0 1 {name=l69 lab=nx}
C {devices/lab_pin.sym} 340 600 0 0 {name=l70 lab=bc}
C {devices/lab_pin.sym} 380 630 0 1 {name=l71 lab=x4}
C {devices/lab_pin.sym} 380 600 0 1 {name=l72 lab=vdd}
C {devices/nfet.sym} 720 600 0 0 {name=Nyb model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 740 570 0 1 {name=l73 lab=ny}
C {devices/lab_pin.sym} 700 600 0 0 {name=l74 lab=bt}
C {devices/lab_pin.sym} 740 630 0 1 {name=l75 lab=y1}
C {devices/lab_pin.sym} 740 600 0 1 {name=l76 lab=vss}
T {3 fins: XNOR pull-down of ny, the mirror of nx with a and b swapped} 745 640 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1080 600 0 0 {name=Nya model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l77 lab=y1}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l78 lab=at}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1100 600 0 1 {name=l80 lab=vss}
C {devices/nfet.sym} 1440 600 0 0 {name=Nybb model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l81 lab=ny}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l82 lab=bc}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l83 lab=y2}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l84 lab=vss}
C {devices/nfet.sym} 1800 600 0 0 {name=Nyab model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l85 lab=y2}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l86 lab=ac}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l88 lab=vss}
C {devices/nfet.sym} 2160 600 0 0 {name=Nyhold model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 2180 570 0 1 {name=l89 lab=ny}
C {devices/lab_pin.sym} 2140 600 0 0 {name=l90 lab=hold}
C {devices/lab_pin.sym} 2180 630 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2180 600 0 1 {name=l92 lab=vss}
C {devices/pfet.sym} 2520 600 0 0 {name=Pybb model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 2540 570 0 1 {name=l93 lab=y3}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l94 lab=bc}
C {devices/lab_pin.sym} 2540 630 0 1 {name=l95 lab=rail}
C {devices/lab_pin.sym} 2540 600 0 1 {name=l96 lab=vdd}
T {4 fins: XOR pull-up of ny} 2545 640 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 900 0 0 {name=Pya model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 870 0 1 {name=l97 lab=ny}
C {devices/lab_pin.sym} -20 900 0 0 {name=l98 lab=at}
C {devices/lab_pin.sym} 20 930 0 1 {name=l99 lab=y3}
C {devices/lab_pin.sym} 20 900 0 1 {name=l100 lab=vdd}
C {devices/pfet.sym} 360 900 0 0 {name=Pyb model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 380 870 0 1 {name=l101 lab=y4}
C {devices/lab_pin.sym} 340 900 0 0 {name=l102 lab=bt}
C {devices/lab_pin.sym} 380 930 0 1 {name=l103 lab=rail}
C {devices/lab_pin.sym} 380 900 0 1 {name=l104 lab=vdd}
C {devices/pfet.sym} 720 900 0 0 {name=Pyab model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 740 870 0 1 {name=l105 lab=ny}
C {devices/lab_pin.sym} 700 900 0 0 {name=l106 lab=ac}
C {devices/lab_pin.sym} 740 930 0 1 {name=l107 lab=y4}
C {devices/lab_pin.sym} 740 900 0 1 {name=l108 lab=vdd}
C {devices/nfet.sym} 1080 900 0 0 {name=Noa model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 1100 870 0 1 {name=l109 lab=track_a}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l110 lab=nx}
C {devices/lab_pin.sym} 1100 930 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1100 900 0 1 {name=l112 lab=vss}
T {16 fins: eight track pins and the route, 15 ps edges at ss} 1105 940 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1440 900 0 0 {name=Poa model=pmos_slvt l=20n nfin=18}
C {devices/lab_pin.sym} 1460 870 0 1 {name=l113 lab=track_a}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l114 lab=nx}
C {devices/lab_pin.sym} 1460 930 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1460 900 0 1 {name=l116 lab=vdd}
C {devices/nfet.sym} 1800 900 0 0 {name=Nob model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l117 lab=track_b}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l118 lab=ny}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l120 lab=vss}
C {devices/pfet.sym} 2160 900 0 0 {name=Pob model=pmos_slvt l=20n nfin=18}
C {devices/lab_pin.sym} 2180 870 0 1 {name=l121 lab=track_b}
C {devices/lab_pin.sym} 2140 900 0 0 {name=l122 lab=ny}
C {devices/lab_pin.sym} 2180 930 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 2180 900 0 1 {name=l124 lab=vdd}
C {devices/cap.sym} 0 1200 0 0 {name=Cdelay_nx value=delay_units*0.5f}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l125 lab=nx}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l126 lab=vss}
C {devices/cap.sym} 360 1200 0 0 {name=Cdelay_ny value=delay_units*0.5f}
C {devices/lab_pin.sym} 360 1170 0 1 {name=l127 lab=ny}
C {devices/lab_pin.sym} 360 1230 0 1 {name=l128 lab=vss}
T {delay_units moves both edges of both tracks by 0.5 fF a unit on nx and ny, about 2.1 ps a unit at tt. Default 0: the cell alone is already about 12 ps slower than clk_buf at tt (15 ps at ss), so with the same phase code track follows each lobe peak by one comparator delay plus that margin.} 0 1260 0 0 0.15 0.15 {}
