v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {.param weight=1}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/lab_pin.sym} -400 0 0 1 {name=l1 lab=d}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=en}
C {devices/lab_pin.sym} -400 40 0 1 {name=l2 lab=en}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=coil}
C {devices/lab_pin.sym} -400 80 0 1 {name=l3 lab=coil}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/lab_pin.sym} -400 120 0 1 {name=l4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {devices/lab_pin.sym} -400 160 0 1 {name=l5 lab=vss}
C {devices/nfet.sym} 0 0 0 0 {name=Menable_n model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 lab=enable_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 lab=vss}
T {1 fin: static enable} 90 20 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 120 0 0 {name=Menable_p model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 90 0 1 {name=l10 lab=enable_b}
C {devices/lab_pin.sym} -20 120 0 0 {name=l11 lab=en}
C {devices/lab_pin.sym} 20 150 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 20 120 0 1 {name=l13 lab=vdd}
T {1 fin: static enable} 90 140 0 0 0.15 0.15 {}
C {devices/pfet.sym} 420 0 0 0 {name=Mnand_pd model=pmos_slvt l=20n nfin="'1*weight'"}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l14 lab=pnand}
C {devices/lab_pin.sym} 400 0 0 0 {name=l15 lab=d}
C {devices/lab_pin.sym} 440 30 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l17 lab=vdd}
T {1 fin per weight: light load on d} 510 20 0 0 0.15 0.15 {}
C {devices/pfet.sym} 420 120 0 0 {name=Mnand_pe model=pmos_slvt l=20n nfin="'1*weight'"}
C {devices/lab_pin.sym} 440 90 0 1 {name=l18 lab=pnand}
C {devices/lab_pin.sym} 400 120 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} 440 150 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 440 120 0 1 {name=l21 lab=vdd}
C {devices/nfet.sym} 420 240 0 0 {name=Mnand_nd model=nmos_slvt l=20n nfin="'2*weight'"}
C {devices/lab_pin.sym} 440 210 0 1 {name=l22 lab=pnand}
C {devices/lab_pin.sym} 400 240 0 0 {name=l23 lab=d}
C {devices/lab_pin.sym} 440 270 0 1 {name=l24 lab=pstack}
C {devices/lab_pin.sym} 440 240 0 1 {name=l25 lab=vss}
T {2 fins per weight: stacked pair} 510 260 0 0 0.15 0.15 {}
C {devices/nfet.sym} 420 360 0 0 {name=Mnand_ne model=nmos_slvt l=20n nfin="'2*weight'"}
C {devices/lab_pin.sym} 440 330 0 1 {name=l26 lab=pstack}
C {devices/lab_pin.sym} 400 360 0 0 {name=l27 lab=en}
C {devices/lab_pin.sym} 440 390 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 440 360 0 1 {name=l29 lab=vss}
C {devices/pfet.sym} 840 0 0 0 {name=Mpbuf_p model=pmos_slvt l=20n nfin="'2*weight'"}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l30 lab=pbuf}
C {devices/lab_pin.sym} 820 0 0 0 {name=l31 lab=pnand}
C {devices/lab_pin.sym} 860 30 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 860 0 0 1 {name=l33 lab=vdd}
T {2 fins per weight: fanout 3} 930 20 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 120 0 0 {name=Mpbuf_n model=nmos_slvt l=20n nfin="'2*weight'"}
C {devices/lab_pin.sym} 860 90 0 1 {name=l34 lab=pbuf}
C {devices/lab_pin.sym} 820 120 0 0 {name=l35 lab=pnand}
C {devices/lab_pin.sym} 860 150 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 860 120 0 1 {name=l37 lab=vss}
C {devices/pfet.sym} 1260 0 0 0 {name=Mpgate_off model=pmos_slvt l=20n nfin="'7*weight'"}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l38 lab=pgate}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l39 lab=pbuf}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l41 lab=vdd}
T {7 fins per weight: fast turn-off} 1350 20 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1260 120 0 0 {name=Mpgate_on model=nmos_slvt l=20n nfin="'2*weight'"}
C {devices/lab_pin.sym} 1280 90 0 1 {name=l42 lab=pgate}
C {devices/lab_pin.sym} 1240 120 0 0 {name=l43 lab=pbuf}
C {devices/lab_pin.sym} 1280 150 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1280 120 0 1 {name=l45 lab=vss}
T {2 fins per weight: slow turn-on, softens the current corner} 1350 140 0 0 0.15 0.15 {}
C {devices/pfet.sym} 420 600 0 0 {name=Mnor_pd model=pmos_slvt l=20n nfin="'2*weight'"}
C {devices/lab_pin.sym} 440 570 0 1 {name=l46 lab=nnor}
C {devices/lab_pin.sym} 400 600 0 0 {name=l47 lab=d}
C {devices/lab_pin.sym} 440 630 0 1 {name=l48 lab=nstack}
C {devices/lab_pin.sym} 440 600 0 1 {name=l49 lab=vdd}
T {2 fins per weight: stacked pair} 510 620 0 0 0.15 0.15 {}
C {devices/pfet.sym} 420 720 0 0 {name=Mnor_pe model=pmos_slvt l=20n nfin="'2*weight'"}
C {devices/lab_pin.sym} 440 690 0 1 {name=l50 lab=nstack}
C {devices/lab_pin.sym} 400 720 0 0 {name=l51 lab=enable_b}
C {devices/lab_pin.sym} 440 750 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 440 720 0 1 {name=l53 lab=vdd}
C {devices/nfet.sym} 420 840 0 0 {name=Mnor_nd model=nmos_slvt l=20n nfin="'1*weight'"}
C {devices/lab_pin.sym} 440 810 0 1 {name=l54 lab=nnor}
C {devices/lab_pin.sym} 400 840 0 0 {name=l55 lab=d}
C {devices/lab_pin.sym} 440 870 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 440 840 0 1 {name=l57 lab=vss}
T {1 fin per weight: light load on d} 510 860 0 0 0.15 0.15 {}
C {devices/nfet.sym} 420 960 0 0 {name=Mnor_ne model=nmos_slvt l=20n nfin="'1*weight'"}
C {devices/lab_pin.sym} 440 930 0 1 {name=l58 lab=nnor}
C {devices/lab_pin.sym} 400 960 0 0 {name=l59 lab=enable_b}
C {devices/lab_pin.sym} 440 990 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 440 960 0 1 {name=l61 lab=vss}
C {devices/pfet.sym} 840 600 0 0 {name=Mnbuf_p model=pmos_slvt l=20n nfin="'2*weight'"}
C {devices/lab_pin.sym} 860 570 0 1 {name=l62 lab=nbuf}
C {devices/lab_pin.sym} 820 600 0 0 {name=l63 lab=nnor}
C {devices/lab_pin.sym} 860 630 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 860 600 0 1 {name=l65 lab=vdd}
T {2 fins per weight: fanout 3} 930 620 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 720 0 0 {name=Mnbuf_n model=nmos_slvt l=20n nfin="'2*weight'"}
C {devices/lab_pin.sym} 860 690 0 1 {name=l66 lab=nbuf}
C {devices/lab_pin.sym} 820 720 0 0 {name=l67 lab=nnor}
C {devices/lab_pin.sym} 860 750 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 860 720 0 1 {name=l69 lab=vss}
C {devices/nfet.sym} 1260 600 0 0 {name=Mngate_off model=nmos_slvt l=20n nfin="'7*weight'"}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l70 lab=ngate}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l71 lab=nbuf}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l73 lab=vss}
T {7 fins per weight: fast turn-off} 1350 620 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1260 720 0 0 {name=Mngate_on model=pmos_slvt l=20n nfin="'2*weight'"}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l74 lab=ngate}
C {devices/lab_pin.sym} 1240 720 0 0 {name=l75 lab=nbuf}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1280 720 0 1 {name=l77 lab=vdd}
T {2 fins per weight: slow turn-on, softens the current corner} 1350 740 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1680 300 0 0 {name=Mout_p model=pmos_slvt l=20n nfin="'25*weight'"}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l78 lab=drive}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l79 lab=pgate}
C {devices/lab_pin.sym} 1700 330 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1700 300 0 1 {name=l81 lab=vdd}
T {25 fins per weight: stays near linear at 40 mA peak} 1770 320 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1680 420 0 0 {name=Mout_n model=nmos_slvt l=20n nfin="'20*weight'"}
C {devices/lab_pin.sym} 1700 390 0 1 {name=l82 lab=drive}
C {devices/lab_pin.sym} 1660 420 0 0 {name=l83 lab=ngate}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1700 420 0 1 {name=l85 lab=vss}
T {20 fins per weight: stays near linear at 40 mA peak} 1770 440 0 0 0.15 0.15 {}
C {devices/res.sym} 2100 300 0 0 {name=Rseries value=450/weight}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l86 lab=drive}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l87 lab=series}
T {450 ohm / weight: with the output devices, about 10 ohm at weight 63} 2190 320 0 0 0.15 0.15 {}
C {devices/cap.sym} 2100 420 0 0 {name=Cseries value=40f*weight}
C {devices/lab_pin.sym} 2100 390 0 1 {name=l88 lab=series}
C {devices/lab_pin.sym} 2100 450 0 1 {name=l89 lab=coil}
T {40 fF x weight: 25 to 30 ps decay at every weight} 2190 440 0 0 0.15 0.15 {}
T {Output devices are enabled only through their own gate drivers, so en low leaves drive floating} 1680 560 0 0 0.15 0.15 {}
