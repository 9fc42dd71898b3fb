v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=d0}
C {devices/lab_pin.sym} -400 0 0 1 {name=l1 lab=d0}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=d1}
C {devices/lab_pin.sym} -400 40 0 1 {name=l2 lab=d1}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=d2}
C {devices/lab_pin.sym} -400 80 0 1 {name=l3 lab=d2}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=d3}
C {devices/lab_pin.sym} -400 120 0 1 {name=l4 lab=d3}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=ck0}
C {devices/lab_pin.sym} -400 160 0 1 {name=l5 lab=ck0}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=ck90}
C {devices/lab_pin.sym} -400 200 0 1 {name=l6 lab=ck90}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=ck180}
C {devices/lab_pin.sym} -400 240 0 1 {name=l7 lab=ck180}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=ck270}
C {devices/lab_pin.sym} -400 280 0 1 {name=l8 lab=ck270}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=q}
C {devices/lab_pin.sym} -400 320 0 1 {name=l9 lab=q}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {devices/lab_pin.sym} -400 360 0 1 {name=l10 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {devices/lab_pin.sym} -400 400 0 1 {name=l11 lab=vss}
C {devices/nfet.sym} 0 0 0 0 {name=Min0_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l12 lab=d0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 lab=ck180}
C {devices/lab_pin.sym} 20 30 0 1 {name=l14 lab=master0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l15 lab=vss}
T {1 fin: retiming flop, data is stable 250 ps either side of the edge} 90 20 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 120 0 0 {name=Min0_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 90 0 1 {name=l16 lab=d0}
C {devices/lab_pin.sym} -20 120 0 0 {name=l17 lab=ck0}
C {devices/lab_pin.sym} 20 150 0 1 {name=l18 lab=master0}
C {devices/lab_pin.sym} 20 120 0 1 {name=l19 lab=vdd}
C {devices/pfet.sym} 420 0 0 0 {name=Mmaster0_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l20 lab=master0_b}
C {devices/lab_pin.sym} 400 0 0 0 {name=l21 lab=master0}
C {devices/lab_pin.sym} 440 30 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l23 lab=vdd}
C {devices/nfet.sym} 420 120 0 0 {name=Mmaster0_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 90 0 1 {name=l24 lab=master0_b}
C {devices/lab_pin.sym} 400 120 0 0 {name=l25 lab=master0}
C {devices/lab_pin.sym} 440 150 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 440 120 0 1 {name=l27 lab=vss}
C {devices/pfet.sym} 840 0 0 0 {name=Mmaster0_fb_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l28 lab=master0_f}
C {devices/lab_pin.sym} 820 0 0 0 {name=l29 lab=master0_b}
C {devices/lab_pin.sym} 860 30 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 860 0 0 1 {name=l31 lab=vdd}
C {devices/nfet.sym} 840 120 0 0 {name=Mmaster0_fb_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 90 0 1 {name=l32 lab=master0_f}
C {devices/lab_pin.sym} 820 120 0 0 {name=l33 lab=master0_b}
C {devices/lab_pin.sym} 860 150 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 860 120 0 1 {name=l35 lab=vss}
C {devices/nfet.sym} 1260 0 0 0 {name=Mmaster0_hold_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l36 lab=master0_f}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l37 lab=ck0}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l38 lab=master0}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l39 lab=vss}
C {devices/pfet.sym} 1260 120 0 0 {name=Mmaster0_hold_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 90 0 1 {name=l40 lab=master0_f}
C {devices/lab_pin.sym} 1240 120 0 0 {name=l41 lab=ck180}
C {devices/lab_pin.sym} 1280 150 0 1 {name=l42 lab=master0}
C {devices/lab_pin.sym} 1280 120 0 1 {name=l43 lab=vdd}
C {devices/nfet.sym} 1680 0 0 0 {name=Mslave0_in_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l44 lab=master0_b}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l45 lab=ck0}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l46 lab=slave0}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l47 lab=vss}
C {devices/pfet.sym} 1680 120 0 0 {name=Mslave0_in_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 90 0 1 {name=l48 lab=master0_b}
C {devices/lab_pin.sym} 1660 120 0 0 {name=l49 lab=ck180}
C {devices/lab_pin.sym} 1700 150 0 1 {name=l50 lab=slave0}
C {devices/lab_pin.sym} 1700 120 0 1 {name=l51 lab=vdd}
C {devices/pfet.sym} 2100 0 0 0 {name=Mslave0_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l52 lab=retimed0}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l53 lab=slave0}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l55 lab=vdd}
C {devices/nfet.sym} 2100 120 0 0 {name=Mslave0_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l56 lab=retimed0}
C {devices/lab_pin.sym} 2080 120 0 0 {name=l57 lab=slave0}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l59 lab=vss}
C {devices/pfet.sym} 2520 0 0 0 {name=Mslave0_fb_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l60 lab=slave0_f}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l61 lab=retimed0}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l63 lab=vdd}
C {devices/nfet.sym} 2520 120 0 0 {name=Mslave0_fb_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 90 0 1 {name=l64 lab=slave0_f}
C {devices/lab_pin.sym} 2500 120 0 0 {name=l65 lab=retimed0}
C {devices/lab_pin.sym} 2540 150 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 2540 120 0 1 {name=l67 lab=vss}
C {devices/nfet.sym} 2940 0 0 0 {name=Mslave0_hold_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l68 lab=slave0_f}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l69 lab=ck180}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l70 lab=slave0}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l71 lab=vss}
C {devices/pfet.sym} 2940 120 0 0 {name=Mslave0_hold_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2960 90 0 1 {name=l72 lab=slave0_f}
C {devices/lab_pin.sym} 2920 120 0 0 {name=l73 lab=ck0}
C {devices/lab_pin.sym} 2960 150 0 1 {name=l74 lab=slave0}
C {devices/lab_pin.sym} 2960 120 0 1 {name=l75 lab=vdd}
C {devices/nfet.sym} 3500 360 0 0 {name=Mleg0_nopen model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 3520 330 0 1 {name=l76 lab=mux}
C {devices/lab_pin.sym} 3480 360 0 0 {name=l77 lab=ck90}
C {devices/lab_pin.sym} 3520 390 0 1 {name=l78 lab=leg0_n1}
C {devices/lab_pin.sym} 3520 360 0 1 {name=l79 lab=vss}
T {3 fins: three-high stack, opening clock next to the output} 3590 380 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3500 480 0 0 {name=Mleg0_nclose model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 3520 450 0 1 {name=l80 lab=leg0_n1}
C {devices/lab_pin.sym} 3480 480 0 0 {name=l81 lab=ck0}
C {devices/lab_pin.sym} 3520 510 0 1 {name=l82 lab=leg0_n2}
C {devices/lab_pin.sym} 3520 480 0 1 {name=l83 lab=vss}
C {devices/nfet.sym} 3500 600 0 0 {name=Mleg0_ndata model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 3520 570 0 1 {name=l84 lab=leg0_n2}
C {devices/lab_pin.sym} 3480 600 0 0 {name=l85 lab=retimed0}
C {devices/lab_pin.sym} 3520 630 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 3520 600 0 1 {name=l87 lab=vss}
C {devices/pfet.sym} 3500 240 0 0 {name=Mleg0_popen model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 3520 210 0 1 {name=l88 lab=mux}
C {devices/lab_pin.sym} 3480 240 0 0 {name=l89 lab=ck270}
C {devices/lab_pin.sym} 3520 270 0 1 {name=l90 lab=leg0_p1}
C {devices/lab_pin.sym} 3520 240 0 1 {name=l91 lab=vdd}
T {4 fins: pull-up stack sized for equal rise and fall at q} 3590 260 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3500 120 0 0 {name=Mleg0_pclose model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 3520 90 0 1 {name=l92 lab=leg0_p1}
C {devices/lab_pin.sym} 3480 120 0 0 {name=l93 lab=ck180}
C {devices/lab_pin.sym} 3520 150 0 1 {name=l94 lab=leg0_p2}
C {devices/lab_pin.sym} 3520 120 0 1 {name=l95 lab=vdd}
C {devices/pfet.sym} 3500 0 0 0 {name=Mleg0_pdata model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l96 lab=leg0_p2}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l97 lab=retimed0}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l99 lab=vdd}
C {devices/nfet.sym} 0 1000 0 0 {name=Min1_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 970 0 1 {name=l100 lab=d1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l101 lab=ck270}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l102 lab=master1}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l103 lab=vss}
C {devices/pfet.sym} 0 1120 0 0 {name=Min1_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l104 lab=d1}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l105 lab=ck90}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l106 lab=master1}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l107 lab=vdd}
C {devices/pfet.sym} 420 1000 0 0 {name=Mmaster1_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 970 0 1 {name=l108 lab=master1_b}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l109 lab=master1}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l111 lab=vdd}
C {devices/nfet.sym} 420 1120 0 0 {name=Mmaster1_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 1090 0 1 {name=l112 lab=master1_b}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l113 lab=master1}
C {devices/lab_pin.sym} 440 1150 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 440 1120 0 1 {name=l115 lab=vss}
C {devices/pfet.sym} 840 1000 0 0 {name=Mmaster1_fb_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 970 0 1 {name=l116 lab=master1_f}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l117 lab=master1_b}
C {devices/lab_pin.sym} 860 1030 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l119 lab=vdd}
C {devices/nfet.sym} 840 1120 0 0 {name=Mmaster1_fb_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 1090 0 1 {name=l120 lab=master1_f}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l121 lab=master1_b}
C {devices/lab_pin.sym} 860 1150 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 860 1120 0 1 {name=l123 lab=vss}
C {devices/nfet.sym} 1260 1000 0 0 {name=Mmaster1_hold_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 970 0 1 {name=l124 lab=master1_f}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l125 lab=ck90}
C {devices/lab_pin.sym} 1280 1030 0 1 {name=l126 lab=master1}
C {devices/lab_pin.sym} 1280 1000 0 1 {name=l127 lab=vss}
C {devices/pfet.sym} 1260 1120 0 0 {name=Mmaster1_hold_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1090 0 1 {name=l128 lab=master1_f}
C {devices/lab_pin.sym} 1240 1120 0 0 {name=l129 lab=ck270}
C {devices/lab_pin.sym} 1280 1150 0 1 {name=l130 lab=master1}
C {devices/lab_pin.sym} 1280 1120 0 1 {name=l131 lab=vdd}
C {devices/nfet.sym} 1680 1000 0 0 {name=Mslave1_in_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 970 0 1 {name=l132 lab=master1_b}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l133 lab=ck90}
C {devices/lab_pin.sym} 1700 1030 0 1 {name=l134 lab=slave1}
C {devices/lab_pin.sym} 1700 1000 0 1 {name=l135 lab=vss}
C {devices/pfet.sym} 1680 1120 0 0 {name=Mslave1_in_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1090 0 1 {name=l136 lab=master1_b}
C {devices/lab_pin.sym} 1660 1120 0 0 {name=l137 lab=ck270}
C {devices/lab_pin.sym} 1700 1150 0 1 {name=l138 lab=slave1}
C {devices/lab_pin.sym} 1700 1120 0 1 {name=l139 lab=vdd}
C {devices/pfet.sym} 2100 1000 0 0 {name=Mslave1_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l140 lab=retimed1}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l141 lab=slave1}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l143 lab=vdd}
C {devices/nfet.sym} 2100 1120 0 0 {name=Mslave1_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 1090 0 1 {name=l144 lab=retimed1}
C {devices/lab_pin.sym} 2080 1120 0 0 {name=l145 lab=slave1}
C {devices/lab_pin.sym} 2120 1150 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 2120 1120 0 1 {name=l147 lab=vss}
C {devices/pfet.sym} 2520 1000 0 0 {name=Mslave1_fb_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 970 0 1 {name=l148 lab=slave1_f}
C {devices/lab_pin.sym} 2500 1000 0 0 {name=l149 lab=retimed1}
C {devices/lab_pin.sym} 2540 1030 0 1 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 2540 1000 0 1 {name=l151 lab=vdd}
C {devices/nfet.sym} 2520 1120 0 0 {name=Mslave1_fb_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 1090 0 1 {name=l152 lab=slave1_f}
C {devices/lab_pin.sym} 2500 1120 0 0 {name=l153 lab=retimed1}
C {devices/lab_pin.sym} 2540 1150 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 2540 1120 0 1 {name=l155 lab=vss}
C {devices/nfet.sym} 2940 1000 0 0 {name=Mslave1_hold_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2960 970 0 1 {name=l156 lab=slave1_f}
C {devices/lab_pin.sym} 2920 1000 0 0 {name=l157 lab=ck270}
C {devices/lab_pin.sym} 2960 1030 0 1 {name=l158 lab=slave1}
C {devices/lab_pin.sym} 2960 1000 0 1 {name=l159 lab=vss}
C {devices/pfet.sym} 2940 1120 0 0 {name=Mslave1_hold_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2960 1090 0 1 {name=l160 lab=slave1_f}
C {devices/lab_pin.sym} 2920 1120 0 0 {name=l161 lab=ck90}
C {devices/lab_pin.sym} 2960 1150 0 1 {name=l162 lab=slave1}
C {devices/lab_pin.sym} 2960 1120 0 1 {name=l163 lab=vdd}
C {devices/nfet.sym} 3500 1360 0 0 {name=Mleg1_nopen model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 3520 1330 0 1 {name=l164 lab=mux}
C {devices/lab_pin.sym} 3480 1360 0 0 {name=l165 lab=ck180}
C {devices/lab_pin.sym} 3520 1390 0 1 {name=l166 lab=leg1_n1}
C {devices/lab_pin.sym} 3520 1360 0 1 {name=l167 lab=vss}
C {devices/nfet.sym} 3500 1480 0 0 {name=Mleg1_nclose model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 3520 1450 0 1 {name=l168 lab=leg1_n1}
C {devices/lab_pin.sym} 3480 1480 0 0 {name=l169 lab=ck90}
C {devices/lab_pin.sym} 3520 1510 0 1 {name=l170 lab=leg1_n2}
C {devices/lab_pin.sym} 3520 1480 0 1 {name=l171 lab=vss}
C {devices/nfet.sym} 3500 1600 0 0 {name=Mleg1_ndata model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 3520 1570 0 1 {name=l172 lab=leg1_n2}
C {devices/lab_pin.sym} 3480 1600 0 0 {name=l173 lab=retimed1}
C {devices/lab_pin.sym} 3520 1630 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 3520 1600 0 1 {name=l175 lab=vss}
C {devices/pfet.sym} 3500 1240 0 0 {name=Mleg1_popen model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 3520 1210 0 1 {name=l176 lab=mux}
C {devices/lab_pin.sym} 3480 1240 0 0 {name=l177 lab=ck0}
C {devices/lab_pin.sym} 3520 1270 0 1 {name=l178 lab=leg1_p1}
C {devices/lab_pin.sym} 3520 1240 0 1 {name=l179 lab=vdd}
C {devices/pfet.sym} 3500 1120 0 0 {name=Mleg1_pclose model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 3520 1090 0 1 {name=l180 lab=leg1_p1}
C {devices/lab_pin.sym} 3480 1120 0 0 {name=l181 lab=ck270}
C {devices/lab_pin.sym} 3520 1150 0 1 {name=l182 lab=leg1_p2}
C {devices/lab_pin.sym} 3520 1120 0 1 {name=l183 lab=vdd}
C {devices/pfet.sym} 3500 1000 0 0 {name=Mleg1_pdata model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 3520 970 0 1 {name=l184 lab=leg1_p2}
C {devices/lab_pin.sym} 3480 1000 0 0 {name=l185 lab=retimed1}
C {devices/lab_pin.sym} 3520 1030 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 3520 1000 0 1 {name=l187 lab=vdd}
C {devices/nfet.sym} 0 2000 0 0 {name=Min2_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l188 lab=d2}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l189 lab=ck0}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l190 lab=master2}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l191 lab=vss}
C {devices/pfet.sym} 0 2120 0 0 {name=Min2_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l192 lab=d2}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l193 lab=ck180}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l194 lab=master2}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l195 lab=vdd}
C {devices/pfet.sym} 420 2000 0 0 {name=Mmaster2_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 1970 0 1 {name=l196 lab=master2_b}
C {devices/lab_pin.sym} 400 2000 0 0 {name=l197 lab=master2}
C {devices/lab_pin.sym} 440 2030 0 1 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 440 2000 0 1 {name=l199 lab=vdd}
C {devices/nfet.sym} 420 2120 0 0 {name=Mmaster2_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 2090 0 1 {name=l200 lab=master2_b}
C {devices/lab_pin.sym} 400 2120 0 0 {name=l201 lab=master2}
C {devices/lab_pin.sym} 440 2150 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 440 2120 0 1 {name=l203 lab=vss}
C {devices/pfet.sym} 840 2000 0 0 {name=Mmaster2_fb_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 1970 0 1 {name=l204 lab=master2_f}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l205 lab=master2_b}
C {devices/lab_pin.sym} 860 2030 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 860 2000 0 1 {name=l207 lab=vdd}
C {devices/nfet.sym} 840 2120 0 0 {name=Mmaster2_fb_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 2090 0 1 {name=l208 lab=master2_f}
C {devices/lab_pin.sym} 820 2120 0 0 {name=l209 lab=master2_b}
C {devices/lab_pin.sym} 860 2150 0 1 {name=l210 lab=vss}
C {devices/lab_pin.sym} 860 2120 0 1 {name=l211 lab=vss}
C {devices/nfet.sym} 1260 2000 0 0 {name=Mmaster2_hold_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1970 0 1 {name=l212 lab=master2_f}
C {devices/lab_pin.sym} 1240 2000 0 0 {name=l213 lab=ck180}
C {devices/lab_pin.sym} 1280 2030 0 1 {name=l214 lab=master2}
C {devices/lab_pin.sym} 1280 2000 0 1 {name=l215 lab=vss}
C {devices/pfet.sym} 1260 2120 0 0 {name=Mmaster2_hold_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 2090 0 1 {name=l216 lab=master2_f}
C {devices/lab_pin.sym} 1240 2120 0 0 {name=l217 lab=ck0}
C {devices/lab_pin.sym} 1280 2150 0 1 {name=l218 lab=master2}
C {devices/lab_pin.sym} 1280 2120 0 1 {name=l219 lab=vdd}
C {devices/nfet.sym} 1680 2000 0 0 {name=Mslave2_in_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1970 0 1 {name=l220 lab=master2_b}
C {devices/lab_pin.sym} 1660 2000 0 0 {name=l221 lab=ck180}
C {devices/lab_pin.sym} 1700 2030 0 1 {name=l222 lab=slave2}
C {devices/lab_pin.sym} 1700 2000 0 1 {name=l223 lab=vss}
C {devices/pfet.sym} 1680 2120 0 0 {name=Mslave2_in_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 2090 0 1 {name=l224 lab=master2_b}
C {devices/lab_pin.sym} 1660 2120 0 0 {name=l225 lab=ck0}
C {devices/lab_pin.sym} 1700 2150 0 1 {name=l226 lab=slave2}
C {devices/lab_pin.sym} 1700 2120 0 1 {name=l227 lab=vdd}
C {devices/pfet.sym} 2100 2000 0 0 {name=Mslave2_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 1970 0 1 {name=l228 lab=retimed2}
C {devices/lab_pin.sym} 2080 2000 0 0 {name=l229 lab=slave2}
C {devices/lab_pin.sym} 2120 2030 0 1 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 2120 2000 0 1 {name=l231 lab=vdd}
C {devices/nfet.sym} 2100 2120 0 0 {name=Mslave2_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 2090 0 1 {name=l232 lab=retimed2}
C {devices/lab_pin.sym} 2080 2120 0 0 {name=l233 lab=slave2}
C {devices/lab_pin.sym} 2120 2150 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} 2120 2120 0 1 {name=l235 lab=vss}
C {devices/pfet.sym} 2520 2000 0 0 {name=Mslave2_fb_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 1970 0 1 {name=l236 lab=slave2_f}
C {devices/lab_pin.sym} 2500 2000 0 0 {name=l237 lab=retimed2}
C {devices/lab_pin.sym} 2540 2030 0 1 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 2540 2000 0 1 {name=l239 lab=vdd}
C {devices/nfet.sym} 2520 2120 0 0 {name=Mslave2_fb_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 2090 0 1 {name=l240 lab=slave2_f}
C {devices/lab_pin.sym} 2500 2120 0 0 {name=l241 lab=retimed2}
C {devices/lab_pin.sym} 2540 2150 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 2540 2120 0 1 {name=l243 lab=vss}
C {devices/nfet.sym} 2940 2000 0 0 {name=Mslave2_hold_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2960 1970 0 1 {name=l244 lab=slave2_f}
C {devices/lab_pin.sym} 2920 2000 0 0 {name=l245 lab=ck0}
C {devices/lab_pin.sym} 2960 2030 0 1 {name=l246 lab=slave2}
C {devices/lab_pin.sym} 2960 2000 0 1 {name=l247 lab=vss}
C {devices/pfet.sym} 2940 2120 0 0 {name=Mslave2_hold_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2960 2090 0 1 {name=l248 lab=slave2_f}
C {devices/lab_pin.sym} 2920 2120 0 0 {name=l249 lab=ck180}
C {devices/lab_pin.sym} 2960 2150 0 1 {name=l250 lab=slave2}
C {devices/lab_pin.sym} 2960 2120 0 1 {name=l251 lab=vdd}
C {devices/nfet.sym} 3500 2360 0 0 {name=Mleg2_nopen model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 3520 2330 0 1 {name=l252 lab=mux}
C {devices/lab_pin.sym} 3480 2360 0 0 {name=l253 lab=ck270}
C {devices/lab_pin.sym} 3520 2390 0 1 {name=l254 lab=leg2_n1}
C {devices/lab_pin.sym} 3520 2360 0 1 {name=l255 lab=vss}
C {devices/nfet.sym} 3500 2480 0 0 {name=Mleg2_nclose model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 3520 2450 0 1 {name=l256 lab=leg2_n1}
C {devices/lab_pin.sym} 3480 2480 0 0 {name=l257 lab=ck180}
C {devices/lab_pin.sym} 3520 2510 0 1 {name=l258 lab=leg2_n2}
C {devices/lab_pin.sym} 3520 2480 0 1 {name=l259 lab=vss}
C {devices/nfet.sym} 3500 2600 0 0 {name=Mleg2_ndata model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 3520 2570 0 1 {name=l260 lab=leg2_n2}
C {devices/lab_pin.sym} 3480 2600 0 0 {name=l261 lab=retimed2}
C {devices/lab_pin.sym} 3520 2630 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 3520 2600 0 1 {name=l263 lab=vss}
C {devices/pfet.sym} 3500 2240 0 0 {name=Mleg2_popen model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 3520 2210 0 1 {name=l264 lab=mux}
C {devices/lab_pin.sym} 3480 2240 0 0 {name=l265 lab=ck90}
C {devices/lab_pin.sym} 3520 2270 0 1 {name=l266 lab=leg2_p1}
C {devices/lab_pin.sym} 3520 2240 0 1 {name=l267 lab=vdd}
C {devices/pfet.sym} 3500 2120 0 0 {name=Mleg2_pclose model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 3520 2090 0 1 {name=l268 lab=leg2_p1}
C {devices/lab_pin.sym} 3480 2120 0 0 {name=l269 lab=ck0}
C {devices/lab_pin.sym} 3520 2150 0 1 {name=l270 lab=leg2_p2}
C {devices/lab_pin.sym} 3520 2120 0 1 {name=l271 lab=vdd}
C {devices/pfet.sym} 3500 2000 0 0 {name=Mleg2_pdata model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 3520 1970 0 1 {name=l272 lab=leg2_p2}
C {devices/lab_pin.sym} 3480 2000 0 0 {name=l273 lab=retimed2}
C {devices/lab_pin.sym} 3520 2030 0 1 {name=l274 lab=vdd}
C {devices/lab_pin.sym} 3520 2000 0 1 {name=l275 lab=vdd}
C {devices/nfet.sym} 0 3000 0 0 {name=Min3_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l276 lab=d3}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l277 lab=ck90}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l278 lab=master3}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l279 lab=vss}
C {devices/pfet.sym} 0 3120 0 0 {name=Min3_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l280 lab=d3}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l281 lab=ck270}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l282 lab=master3}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l283 lab=vdd}
C {devices/pfet.sym} 420 3000 0 0 {name=Mmaster3_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 2970 0 1 {name=l284 lab=master3_b}
C {devices/lab_pin.sym} 400 3000 0 0 {name=l285 lab=master3}
C {devices/lab_pin.sym} 440 3030 0 1 {name=l286 lab=vdd}
C {devices/lab_pin.sym} 440 3000 0 1 {name=l287 lab=vdd}
C {devices/nfet.sym} 420 3120 0 0 {name=Mmaster3_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 3090 0 1 {name=l288 lab=master3_b}
C {devices/lab_pin.sym} 400 3120 0 0 {name=l289 lab=master3}
C {devices/lab_pin.sym} 440 3150 0 1 {name=l290 lab=vss}
C {devices/lab_pin.sym} 440 3120 0 1 {name=l291 lab=vss}
C {devices/pfet.sym} 840 3000 0 0 {name=Mmaster3_fb_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 2970 0 1 {name=l292 lab=master3_f}
C {devices/lab_pin.sym} 820 3000 0 0 {name=l293 lab=master3_b}
C {devices/lab_pin.sym} 860 3030 0 1 {name=l294 lab=vdd}
C {devices/lab_pin.sym} 860 3000 0 1 {name=l295 lab=vdd}
C {devices/nfet.sym} 840 3120 0 0 {name=Mmaster3_fb_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 3090 0 1 {name=l296 lab=master3_f}
C {devices/lab_pin.sym} 820 3120 0 0 {name=l297 lab=master3_b}
C {devices/lab_pin.sym} 860 3150 0 1 {name=l298 lab=vss}
C {devices/lab_pin.sym} 860 3120 0 1 {name=l299 lab=vss}
C {devices/nfet.sym} 1260 3000 0 0 {name=Mmaster3_hold_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 2970 0 1 {name=l300 lab=master3_f}
C {devices/lab_pin.sym} 1240 3000 0 0 {name=l301 lab=ck270}
C {devices/lab_pin.sym} 1280 3030 0 1 {name=l302 lab=master3}
C {devices/lab_pin.sym} 1280 3000 0 1 {name=l303 lab=vss}
C {devices/pfet.sym} 1260 3120 0 0 {name=Mmaster3_hold_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 3090 0 1 {name=l304 lab=master3_f}
C {devices/lab_pin.sym} 1240 3120 0 0 {name=l305 lab=ck90}
C {devices/lab_pin.sym} 1280 3150 0 1 {name=l306 lab=master3}
C {devices/lab_pin.sym} 1280 3120 0 1 {name=l307 lab=vdd}
C {devices/nfet.sym} 1680 3000 0 0 {name=Mslave3_in_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 2970 0 1 {name=l308 lab=master3_b}
C {devices/lab_pin.sym} 1660 3000 0 0 {name=l309 lab=ck270}
C {devices/lab_pin.sym} 1700 3030 0 1 {name=l310 lab=slave3}
C {devices/lab_pin.sym} 1700 3000 0 1 {name=l311 lab=vss}
C {devices/pfet.sym} 1680 3120 0 0 {name=Mslave3_in_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 3090 0 1 {name=l312 lab=master3_b}
C {devices/lab_pin.sym} 1660 3120 0 0 {name=l313 lab=ck90}
C {devices/lab_pin.sym} 1700 3150 0 1 {name=l314 lab=slave3}
C {devices/lab_pin.sym} 1700 3120 0 1 {name=l315 lab=vdd}
C {devices/pfet.sym} 2100 3000 0 0 {name=Mslave3_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 2970 0 1 {name=l316 lab=retimed3}
C {devices/lab_pin.sym} 2080 3000 0 0 {name=l317 lab=slave3}
C {devices/lab_pin.sym} 2120 3030 0 1 {name=l318 lab=vdd}
C {devices/lab_pin.sym} 2120 3000 0 1 {name=l319 lab=vdd}
C {devices/nfet.sym} 2100 3120 0 0 {name=Mslave3_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 3090 0 1 {name=l320 lab=retimed3}
C {devices/lab_pin.sym} 2080 3120 0 0 {name=l321 lab=slave3}
C {devices/lab_pin.sym} 2120 3150 0 1 {name=l322 lab=vss}
C {devices/lab_pin.sym} 2120 3120 0 1 {name=l323 lab=vss}
C {devices/pfet.sym} 2520 3000 0 0 {name=Mslave3_fb_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 2970 0 1 {name=l324 lab=slave3_f}
C {devices/lab_pin.sym} 2500 3000 0 0 {name=l325 lab=retimed3}
C {devices/lab_pin.sym} 2540 3030 0 1 {name=l326 lab=vdd}
C {devices/lab_pin.sym} 2540 3000 0 1 {name=l327 lab=vdd}
C {devices/nfet.sym} 2520 3120 0 0 {name=Mslave3_fb_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 3090 0 1 {name=l328 lab=slave3_f}
C {devices/lab_pin.sym} 2500 3120 0 0 {name=l329 lab=retimed3}
C {devices/lab_pin.sym} 2540 3150 0 1 {name=l330 lab=vss}
C {devices/lab_pin.sym} 2540 3120 0 1 {name=l331 lab=vss}
C {devices/nfet.sym} 2940 3000 0 0 {name=Mslave3_hold_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2960 2970 0 1 {name=l332 lab=slave3_f}
C {devices/lab_pin.sym} 2920 3000 0 0 {name=l333 lab=ck90}
C {devices/lab_pin.sym} 2960 3030 0 1 {name=l334 lab=slave3}
C {devices/lab_pin.sym} 2960 3000 0 1 {name=l335 lab=vss}
C {devices/pfet.sym} 2940 3120 0 0 {name=Mslave3_hold_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2960 3090 0 1 {name=l336 lab=slave3_f}
C {devices/lab_pin.sym} 2920 3120 0 0 {name=l337 lab=ck270}
C {devices/lab_pin.sym} 2960 3150 0 1 {name=l338 lab=slave3}
C {devices/lab_pin.sym} 2960 3120 0 1 {name=l339 lab=vdd}
C {devices/nfet.sym} 3500 3360 0 0 {name=Mleg3_nopen model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 3520 3330 0 1 {name=l340 lab=mux}
C {devices/lab_pin.sym} 3480 3360 0 0 {name=l341 lab=ck0}
C {devices/lab_pin.sym} 3520 3390 0 1 {name=l342 lab=leg3_n1}
C {devices/lab_pin.sym} 3520 3360 0 1 {name=l343 lab=vss}
C {devices/nfet.sym} 3500 3480 0 0 {name=Mleg3_nclose model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 3520 3450 0 1 {name=l344 lab=leg3_n1}
C {devices/lab_pin.sym} 3480 3480 0 0 {name=l345 lab=ck270}
C {devices/lab_pin.sym} 3520 3510 0 1 {name=l346 lab=leg3_n2}
C {devices/lab_pin.sym} 3520 3480 0 1 {name=l347 lab=vss}
C {devices/nfet.sym} 3500 3600 0 0 {name=Mleg3_ndata model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 3520 3570 0 1 {name=l348 lab=leg3_n2}
C {devices/lab_pin.sym} 3480 3600 0 0 {name=l349 lab=retimed3}
C {devices/lab_pin.sym} 3520 3630 0 1 {name=l350 lab=vss}
C {devices/lab_pin.sym} 3520 3600 0 1 {name=l351 lab=vss}
C {devices/pfet.sym} 3500 3240 0 0 {name=Mleg3_popen model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 3520 3210 0 1 {name=l352 lab=mux}
C {devices/lab_pin.sym} 3480 3240 0 0 {name=l353 lab=ck180}
C {devices/lab_pin.sym} 3520 3270 0 1 {name=l354 lab=leg3_p1}
C {devices/lab_pin.sym} 3520 3240 0 1 {name=l355 lab=vdd}
C {devices/pfet.sym} 3500 3120 0 0 {name=Mleg3_pclose model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 3520 3090 0 1 {name=l356 lab=leg3_p1}
C {devices/lab_pin.sym} 3480 3120 0 0 {name=l357 lab=ck90}
C {devices/lab_pin.sym} 3520 3150 0 1 {name=l358 lab=leg3_p2}
C {devices/lab_pin.sym} 3520 3120 0 1 {name=l359 lab=vdd}
C {devices/pfet.sym} 3500 3000 0 0 {name=Mleg3_pdata model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 3520 2970 0 1 {name=l360 lab=leg3_p2}
C {devices/lab_pin.sym} 3480 3000 0 0 {name=l361 lab=retimed3}
C {devices/lab_pin.sym} 3520 3030 0 1 {name=l362 lab=vdd}
C {devices/lab_pin.sym} 3520 3000 0 1 {name=l363 lab=vdd}
C {devices/pfet.sym} 4200 0 0 0 {name=Mbuffer1_p model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l364 lab=buffer1}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l365 lab=mux}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l366 lab=vdd}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l367 lab=vdd}
T {1/1 fins: taper into the driver's predriver} 4290 20 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4200 120 0 0 {name=Mbuffer1_n model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 4220 90 0 1 {name=l368 lab=buffer1}
C {devices/lab_pin.sym} 4180 120 0 0 {name=l369 lab=mux}
C {devices/lab_pin.sym} 4220 150 0 1 {name=l370 lab=vss}
C {devices/lab_pin.sym} 4220 120 0 1 {name=l371 lab=vss}
C {devices/pfet.sym} 4620 0 0 0 {name=Mbuffer2_p model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 4640 -30 0 1 {name=l372 lab=buffer2}
C {devices/lab_pin.sym} 4600 0 0 0 {name=l373 lab=buffer1}
C {devices/lab_pin.sym} 4640 30 0 1 {name=l374 lab=vdd}
C {devices/lab_pin.sym} 4640 0 0 1 {name=l375 lab=vdd}
T {2/2 fins: taper into the driver's predriver} 4710 20 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4620 120 0 0 {name=Mbuffer2_n model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 4640 90 0 1 {name=l376 lab=buffer2}
C {devices/lab_pin.sym} 4600 120 0 0 {name=l377 lab=buffer1}
C {devices/lab_pin.sym} 4640 150 0 1 {name=l378 lab=vss}
C {devices/lab_pin.sym} 4640 120 0 1 {name=l379 lab=vss}
C {devices/pfet.sym} 5040 0 0 0 {name=Mbuffer3_p model=pmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 5060 -30 0 1 {name=l380 lab=q}
C {devices/lab_pin.sym} 5020 0 0 0 {name=l381 lab=buffer2}
C {devices/lab_pin.sym} 5060 30 0 1 {name=l382 lab=vdd}
C {devices/lab_pin.sym} 5060 0 0 1 {name=l383 lab=vdd}
T {4/5 fins: taper into the driver's predriver} 5130 20 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5040 120 0 0 {name=Mbuffer3_n model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 5060 90 0 1 {name=l384 lab=q}
C {devices/lab_pin.sym} 5020 120 0 0 {name=l385 lab=buffer2}
C {devices/lab_pin.sym} 5060 150 0 1 {name=l386 lab=vss}
C {devices/lab_pin.sym} 5060 120 0 1 {name=l387 lab=vss}
