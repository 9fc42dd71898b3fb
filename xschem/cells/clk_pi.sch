v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=i}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=q}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -200 90 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -200 120 0 0 {name=p5 lab=sel0}
C {devices/iopin.sym} -200 150 0 0 {name=p6 lab=sel1}
C {devices/iopin.sym} -200 180 0 0 {name=p7 lab=sel2}
C {devices/iopin.sym} -200 210 0 0 {name=p8 lab=sel3}
C {devices/iopin.sym} -200 240 0 0 {name=p9 lab=w0}
C {devices/iopin.sym} -200 270 0 0 {name=p10 lab=w1}
C {devices/iopin.sym} -200 300 0 0 {name=p11 lab=w2}
C {devices/iopin.sym} -200 330 0 0 {name=p12 lab=w3}
C {devices/iopin.sym} -200 360 0 0 {name=p13 lab=w4}
C {devices/iopin.sym} -200 390 0 0 {name=p14 lab=w5}
C {devices/iopin.sym} -200 420 0 0 {name=p15 lab=w6}
C {devices/iopin.sym} -200 450 0 0 {name=p16 lab=w7}
C {devices/iopin.sym} -200 480 0 0 {name=p17 lab=w8}
C {devices/iopin.sym} -200 510 0 0 {name=p18 lab=w9}
C {devices/iopin.sym} -200 540 0 0 {name=p19 lab=w10}
C {devices/iopin.sym} -200 570 0 0 {name=p20 lab=w11}
C {devices/iopin.sym} -200 600 0 0 {name=p21 lab=w12}
C {devices/iopin.sym} -200 630 0 0 {name=p22 lab=w13}
C {devices/iopin.sym} -200 660 0 0 {name=p23 lab=ck}
C {devices/iopin.sym} -200 690 0 0 {name=p24 lab=ckb}
C {devices/iopin.sym} -200 720 0 0 {name=p25 lab=vdd}
C {devices/iopin.sym} -200 750 0 0 {name=p26 lab=vss}
C {devices/nfet.sym} 0 420 0 0 {name=Mp0 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 20 390 0 1 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 420 0 0 {name=l14 sig_type=std_logic lab=gi}
C {devices/lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 20 420 0 1 {name=l16 sig_type=std_logic lab=vss}
T {16 fins slvt: offset sigma about 9 mV against a 0.19 V differential drive at ss} 25 460 0 0 0.15 0.15 {}
C {devices/nfet.sym} 360 420 0 0 {name=Mn0 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 380 390 0 1 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 340 420 0 0 {name=l18 sig_type=std_logic lab=gib}
C {devices/lab_pin.sym} 380 450 0 1 {name=l19 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 380 420 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 720 420 0 0 {name=Ma0 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 740 390 0 1 {name=l21 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 700 420 0 0 {name=l22 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 740 450 0 1 {name=l23 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 740 420 0 1 {name=l24 sig_type=std_logic lab=vss}
T {8 fins: small drop in series with the tail} 745 460 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1080 420 0 0 {name=Mb0 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 1100 390 0 1 {name=l25 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l26 sig_type=std_logic lab=sel3}
C {devices/lab_pin.sym} 1100 450 0 1 {name=l27 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1100 420 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1440 420 0 0 {name=Mp1 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 1460 390 0 1 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l30 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 1460 450 0 1 {name=l31 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1460 420 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1800 420 0 0 {name=Mn1 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 1820 390 0 1 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l34 sig_type=std_logic lab=gqb}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l35 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 0 640 0 0 {name=Ma1 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 610 0 1 {name=l37 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l38 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 20 670 0 1 {name=l39 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 20 640 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 360 640 0 0 {name=Mb1 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 380 610 0 1 {name=l41 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 340 640 0 0 {name=l42 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 380 670 0 1 {name=l43 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 380 640 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 720 640 0 0 {name=Mp2 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 740 610 0 1 {name=l45 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 700 640 0 0 {name=l46 sig_type=std_logic lab=gib}
C {devices/lab_pin.sym} 740 670 0 1 {name=l47 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 740 640 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1080 640 0 0 {name=Mn2 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 1100 610 0 1 {name=l49 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l50 sig_type=std_logic lab=gi}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l51 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1100 640 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1440 640 0 0 {name=Ma2 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 1460 610 0 1 {name=l53 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l54 sig_type=std_logic lab=sel2}
C {devices/lab_pin.sym} 1460 670 0 1 {name=l55 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1460 640 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1800 640 0 0 {name=Mb2 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 1820 610 0 1 {name=l57 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l58 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l59 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1820 640 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 0 860 0 0 {name=Mp3 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 20 830 0 1 {name=l61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 860 0 0 {name=l62 sig_type=std_logic lab=gqb}
C {devices/lab_pin.sym} 20 890 0 1 {name=l63 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 20 860 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 360 860 0 0 {name=Mn3 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 380 830 0 1 {name=l65 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 340 860 0 0 {name=l66 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 380 890 0 1 {name=l67 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 380 860 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 720 860 0 0 {name=Ma3 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 740 830 0 1 {name=l69 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 700 860 0 0 {name=l70 sig_type=std_logic lab=sel3}
C {devices/lab_pin.sym} 740 890 0 1 {name=l71 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 740 860 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1080 860 0 0 {name=Mb3 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l73 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1060 860 0 0 {name=l74 sig_type=std_logic lab=sel2}
C {devices/lab_pin.sym} 1100 890 0 1 {name=l75 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1100 860 0 1 {name=l76 sig_type=std_logic lab=vss}
C {cells/clk_pi_slice.sym} 1440 860 0 0 {name=xs0}
C {devices/lab_pin.sym} 1360 860 0 0 {name=l77 sig_type=std_logic lab=w0}
C {devices/lab_pin.sym} 1360 880 0 0 {name=l78 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1360 900 0 0 {name=l79 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1520 860 0 1 {name=l80 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 1520 880 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/res.sym} 1800 860 0 0 {name=Ru0 value=36.4k}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l83 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 1800 890 0 1 {name=l84 sig_type=std_logic lab=vss}
T {slice resistors graded for equal phase steps at the slow corner, from the measured step profile} 1825 900 0 0 0.15 0.15 {}
C {cells/clk_pi_slice.sym} 0 1080 0 0 {name=xs1}
C {devices/lab_pin.sym} -80 1080 0 0 {name=l85 sig_type=std_logic lab=w1}
C {devices/lab_pin.sym} -80 1100 0 0 {name=l86 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} -80 1120 0 0 {name=l87 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 80 1080 0 1 {name=l88 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 80 1100 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1120 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/res.sym} 360 1080 0 0 {name=Ru1 value=32.6k}
C {devices/lab_pin.sym} 360 1050 0 1 {name=l91 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 360 1110 0 1 {name=l92 sig_type=std_logic lab=vss}
C {cells/clk_pi_slice.sym} 720 1080 0 0 {name=xs2}
C {devices/lab_pin.sym} 640 1080 0 0 {name=l93 sig_type=std_logic lab=w2}
C {devices/lab_pin.sym} 640 1100 0 0 {name=l94 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 640 1120 0 0 {name=l95 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 800 1080 0 1 {name=l96 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 800 1100 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1120 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/res.sym} 1080 1080 0 0 {name=Ru2 value=30.4k}
C {devices/lab_pin.sym} 1080 1050 0 1 {name=l99 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 1080 1110 0 1 {name=l100 sig_type=std_logic lab=vss}
C {cells/clk_pi_slice.sym} 1440 1080 0 0 {name=xs3}
C {devices/lab_pin.sym} 1360 1080 0 0 {name=l101 sig_type=std_logic lab=w3}
C {devices/lab_pin.sym} 1360 1100 0 0 {name=l102 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1360 1120 0 0 {name=l103 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1520 1080 0 1 {name=l104 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1120 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/res.sym} 1800 1080 0 0 {name=Ru3 value=28.2k}
C {devices/lab_pin.sym} 1800 1050 0 1 {name=l107 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 1800 1110 0 1 {name=l108 sig_type=std_logic lab=vss}
C {cells/clk_pi_slice.sym} 0 1300 0 0 {name=xs4}
C {devices/lab_pin.sym} -80 1300 0 0 {name=l109 sig_type=std_logic lab=w4}
C {devices/lab_pin.sym} -80 1320 0 0 {name=l110 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} -80 1340 0 0 {name=l111 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 80 1300 0 1 {name=l112 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 80 1320 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1340 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/res.sym} 360 1300 0 0 {name=Ru4 value=26.0k}
C {devices/lab_pin.sym} 360 1270 0 1 {name=l115 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 360 1330 0 1 {name=l116 sig_type=std_logic lab=vss}
C {cells/clk_pi_slice.sym} 720 1300 0 0 {name=xs5}
C {devices/lab_pin.sym} 640 1300 0 0 {name=l117 sig_type=std_logic lab=w5}
C {devices/lab_pin.sym} 640 1320 0 0 {name=l118 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 640 1340 0 0 {name=l119 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 800 1300 0 1 {name=l120 sig_type=std_logic lab=u5}
C {devices/lab_pin.sym} 800 1320 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1340 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/res.sym} 1080 1300 0 0 {name=Ru5 value=23.7k}
C {devices/lab_pin.sym} 1080 1270 0 1 {name=l123 sig_type=std_logic lab=u5}
C {devices/lab_pin.sym} 1080 1330 0 1 {name=l124 sig_type=std_logic lab=vss}
C {cells/clk_pi_slice.sym} 1440 1300 0 0 {name=xs6}
C {devices/lab_pin.sym} 1360 1300 0 0 {name=l125 sig_type=std_logic lab=w6}
C {devices/lab_pin.sym} 1360 1320 0 0 {name=l126 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1360 1340 0 0 {name=l127 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l128 sig_type=std_logic lab=u6}
C {devices/lab_pin.sym} 1520 1320 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1340 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/res.sym} 1800 1300 0 0 {name=Ru6 value=21.5k}
C {devices/lab_pin.sym} 1800 1270 0 1 {name=l131 sig_type=std_logic lab=u6}
C {devices/lab_pin.sym} 1800 1330 0 1 {name=l132 sig_type=std_logic lab=vss}
C {cells/clk_pi_slice.sym} 0 1520 0 0 {name=xs7}
C {devices/lab_pin.sym} -80 1520 0 0 {name=l133 sig_type=std_logic lab=w7}
C {devices/lab_pin.sym} -80 1540 0 0 {name=l134 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} -80 1560 0 0 {name=l135 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 80 1520 0 1 {name=l136 sig_type=std_logic lab=u7}
C {devices/lab_pin.sym} 80 1540 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1560 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/res.sym} 360 1520 0 0 {name=Ru7 value=19.3k}
C {devices/lab_pin.sym} 360 1490 0 1 {name=l139 sig_type=std_logic lab=u7}
C {devices/lab_pin.sym} 360 1550 0 1 {name=l140 sig_type=std_logic lab=vss}
C {cells/clk_pi_slice.sym} 720 1520 0 0 {name=xs8}
C {devices/lab_pin.sym} 640 1520 0 0 {name=l141 sig_type=std_logic lab=w8}
C {devices/lab_pin.sym} 640 1540 0 0 {name=l142 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 640 1560 0 0 {name=l143 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 800 1520 0 1 {name=l144 sig_type=std_logic lab=u8}
C {devices/lab_pin.sym} 800 1540 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1560 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/res.sym} 1080 1520 0 0 {name=Ru8 value=18.1k}
C {devices/lab_pin.sym} 1080 1490 0 1 {name=l147 sig_type=std_logic lab=u8}
C {devices/lab_pin.sym} 1080 1550 0 1 {name=l148 sig_type=std_logic lab=vss}
C {cells/clk_pi_slice.sym} 1440 1520 0 0 {name=xs9}
C {devices/lab_pin.sym} 1360 1520 0 0 {name=l149 sig_type=std_logic lab=w9}
C {devices/lab_pin.sym} 1360 1540 0 0 {name=l150 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1360 1560 0 0 {name=l151 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1520 1520 0 1 {name=l152 sig_type=std_logic lab=u9}
C {devices/lab_pin.sym} 1520 1540 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1560 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/res.sym} 1800 1520 0 0 {name=Ru9 value=18.1k}
C {devices/lab_pin.sym} 1800 1490 0 1 {name=l155 sig_type=std_logic lab=u9}
C {devices/lab_pin.sym} 1800 1550 0 1 {name=l156 sig_type=std_logic lab=vss}
C {cells/clk_pi_slice.sym} 0 1740 0 0 {name=xs10}
C {devices/lab_pin.sym} -80 1740 0 0 {name=l157 sig_type=std_logic lab=w10}
C {devices/lab_pin.sym} -80 1760 0 0 {name=l158 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} -80 1780 0 0 {name=l159 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 80 1740 0 1 {name=l160 sig_type=std_logic lab=u10}
C {devices/lab_pin.sym} 80 1760 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1780 0 1 {name=l162 sig_type=std_logic lab=vss}
C {devices/res.sym} 360 1740 0 0 {name=Ru10 value=19.2k}
C {devices/lab_pin.sym} 360 1710 0 1 {name=l163 sig_type=std_logic lab=u10}
C {devices/lab_pin.sym} 360 1770 0 1 {name=l164 sig_type=std_logic lab=vss}
C {cells/clk_pi_slice.sym} 720 1740 0 0 {name=xs11}
C {devices/lab_pin.sym} 640 1740 0 0 {name=l165 sig_type=std_logic lab=w11}
C {devices/lab_pin.sym} 640 1760 0 0 {name=l166 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 640 1780 0 0 {name=l167 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 800 1740 0 1 {name=l168 sig_type=std_logic lab=u11}
C {devices/lab_pin.sym} 800 1760 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1780 0 1 {name=l170 sig_type=std_logic lab=vss}
C {devices/res.sym} 1080 1740 0 0 {name=Ru11 value=21.7k}
C {devices/lab_pin.sym} 1080 1710 0 1 {name=l171 sig_type=std_logic lab=u11}
C {devices/lab_pin.sym} 1080 1770 0 1 {name=l172 sig_type=std_logic lab=vss}
C {cells/clk_pi_slice.sym} 1440 1740 0 0 {name=xs12}
C {devices/lab_pin.sym} 1360 1740 0 0 {name=l173 sig_type=std_logic lab=w12}
C {devices/lab_pin.sym} 1360 1760 0 0 {name=l174 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1360 1780 0 0 {name=l175 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1520 1740 0 1 {name=l176 sig_type=std_logic lab=u12}
C {devices/lab_pin.sym} 1520 1760 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1780 0 1 {name=l178 sig_type=std_logic lab=vss}
C {devices/res.sym} 1800 1740 0 0 {name=Ru12 value=25.5k}
C {devices/lab_pin.sym} 1800 1710 0 1 {name=l179 sig_type=std_logic lab=u12}
C {devices/lab_pin.sym} 1800 1770 0 1 {name=l180 sig_type=std_logic lab=vss}
C {cells/clk_pi_slice.sym} 0 1960 0 0 {name=xs13}
C {devices/lab_pin.sym} -80 1960 0 0 {name=l181 sig_type=std_logic lab=w13}
C {devices/lab_pin.sym} -80 1980 0 0 {name=l182 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} -80 2000 0 0 {name=l183 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 80 1960 0 1 {name=l184 sig_type=std_logic lab=u13}
C {devices/lab_pin.sym} 80 1980 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 2000 0 1 {name=l186 sig_type=std_logic lab=vss}
C {devices/res.sym} 360 1960 0 0 {name=Ru13 value=32.1k}
C {devices/lab_pin.sym} 360 1930 0 1 {name=l187 sig_type=std_logic lab=u13}
C {devices/lab_pin.sym} 360 1990 0 1 {name=l188 sig_type=std_logic lab=vss}
C {devices/res.sym} 720 1960 0 0 {name=Rlp value=4k}
C {devices/lab_pin.sym} 720 1930 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1990 0 1 {name=l190 sig_type=std_logic lab=outp}
T {4k: twice the mixer swing of 2k, the outputs still above the pairs' saturation at ss} 745 2000 0 0 0.15 0.15 {}
C {devices/res.sym} 1080 1960 0 0 {name=Rln value=4k}
C {devices/lab_pin.sym} 1080 1930 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 1990 0 1 {name=l192 sig_type=std_logic lab=outn}
C {devices/cap.sym} 1440 1960 0 0 {name=Ccp value=8f}
C {devices/lab_pin.sym} 1440 1930 0 1 {name=l193 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1440 1990 0 1 {name=l194 sig_type=std_logic lab=xp}
T {8f: the 32-fin first stage has a large Miller load, so only about 0.1 V reaches its gate at ss} 1465 2000 0 0 0.15 0.15 {}
C {devices/cap.sym} 1800 1960 0 0 {name=Ccn value=8f}
C {devices/lab_pin.sym} 1800 1930 0 1 {name=l195 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1800 1990 0 1 {name=l196 sig_type=std_logic lab=xn}
C {devices/res.sym} 0 2180 0 0 {name=Rbp value=10k}
C {devices/lab_pin.sym} 0 2150 0 1 {name=l197 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 0 2210 0 1 {name=l198 sig_type=std_logic lab=xp}
T {10k: a code change settles within about 0.5 ns at ss, against the Miller load of the 32-fin gate} 25 2220 0 0 0.15 0.15 {}
C {devices/res.sym} 360 2180 0 0 {name=Rbn value=10k}
C {devices/lab_pin.sym} 360 2150 0 1 {name=l199 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 360 2210 0 1 {name=l200 sig_type=std_logic lab=xn}
C {devices/nfet.sym} 720 2180 0 0 {name=Xrefn model=nmos_rvt l=20n nfin=32}
C {devices/lab_pin.sym} 740 2150 0 1 {name=l201 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 700 2180 0 0 {name=l202 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 740 2210 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2180 0 1 {name=l204 sig_type=std_logic lab=vss}
T {32 fins, as the first stage: sets its trip point (at 2 fins their mismatch stalled the clock on some seeds)} 745 2220 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1080 2180 0 0 {name=Xrefp model=pmos_rvt l=20n nfin=32}
C {devices/lab_pin.sym} 1100 2150 0 1 {name=l205 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1060 2180 0 0 {name=l206 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1100 2210 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 2180 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1440 2180 0 0 {name=Xl1pn model=nmos_rvt l=20n nfin=32}
C {devices/lab_pin.sym} 1460 2150 0 1 {name=l209 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 1420 2180 0 0 {name=l210 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1460 2210 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 2180 0 1 {name=l212 sig_type=std_logic lab=vss}
T {32 fins: trip-point offset of a few mV against about 0.1 V at its input} 1465 2220 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1800 2180 0 0 {name=Xl1pp model=pmos_rvt l=20n nfin=32}
C {devices/lab_pin.sym} 1820 2150 0 1 {name=l213 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 1780 2180 0 0 {name=l214 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1820 2210 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 2180 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 0 2400 0 0 {name=Xl1nn model=nmos_rvt l=20n nfin=32}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l217 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l218 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l220 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 360 2400 0 0 {name=Xl1np model=pmos_rvt l=20n nfin=32}
C {devices/lab_pin.sym} 380 2370 0 1 {name=l221 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 340 2400 0 0 {name=l222 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 380 2430 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2400 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 720 2400 0 0 {name=Xl2pn model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 740 2370 0 1 {name=l225 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l226 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 740 2430 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2400 0 1 {name=l228 sig_type=std_logic lab=vss}
T {4 fins: light load on the first stage, whose gain makes this offset minor} 745 2440 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1080 2400 0 0 {name=Xl2pp model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1100 2370 0 1 {name=l229 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1060 2400 0 0 {name=l230 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 1100 2430 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 2400 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1440 2400 0 0 {name=Xl2nn model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1460 2370 0 1 {name=l233 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l234 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 1460 2430 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 2400 0 1 {name=l236 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1800 2400 0 0 {name=Xl2np model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l237 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l238 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 0 2620 0 0 {name=Xk2pn model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l241 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} -20 2620 0 0 {name=l242 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 20 2650 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2620 0 1 {name=l244 sig_type=std_logic lab=vss}
T {2 fin cross pair, half the second stage: aligns ck and ckb} 25 2660 0 0 0.15 0.15 {}
C {devices/pfet.sym} 360 2620 0 0 {name=Xk2pp model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 2590 0 1 {name=l245 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 340 2620 0 0 {name=l246 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 380 2650 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2620 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 720 2620 0 0 {name=Xk2nn model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 2590 0 1 {name=l249 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 700 2620 0 0 {name=l250 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 740 2650 0 1 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2620 0 1 {name=l252 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1080 2620 0 0 {name=Xk2np model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 2590 0 1 {name=l253 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1060 2620 0 0 {name=l254 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1100 2650 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 2620 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1440 2620 0 0 {name=Xopn model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1460 2590 0 1 {name=l257 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1420 2620 0 0 {name=l258 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1460 2650 0 1 {name=l259 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 2620 0 1 {name=l260 sig_type=std_logic lab=vss}
T {4 fins: drives the clock buffer input} 1465 2660 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1800 2620 0 0 {name=Xopp model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1820 2590 0 1 {name=l261 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1780 2620 0 0 {name=l262 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1820 2650 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 2620 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 0 2840 0 0 {name=Xonn model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 2810 0 1 {name=l265 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -20 2840 0 0 {name=l266 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2840 0 1 {name=l268 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 360 2840 0 0 {name=Xonp model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 380 2810 0 1 {name=l269 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 340 2840 0 0 {name=l270 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 380 2870 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2840 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {devices/cap.sym} 0 3060 0 0 {name=Ccgi value=4f}
C {devices/lab_pin.sym} 0 3030 0 1 {name=l500 sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 0 3090 0 1 {name=l501 sig_type=std_logic lab=gi}
T {4f onto the pair gates: no dc offset of clk_quad reaches the pairs} 25 3100 0 0 0.15 0.15 {}
C {devices/cap.sym} 360 3060 0 0 {name=Csgi value=1.9f}
C {devices/lab_pin.sym} 360 3030 0 1 {name=l502 sig_type=std_logic lab=gi}
C {devices/lab_pin.sym} 360 3090 0 1 {name=l503 sig_type=std_logic lab=vss}
T {1.9f on i and ib against 1f on q and qb: the i-q and q-ib quadrants then step alike at ss} 385 3100 0 0 0.15 0.15 {}
C {devices/res.sym} 720 3060 0 0 {name=Rbgi value=15k}
C {devices/lab_pin.sym} 720 3030 0 1 {name=l504 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 720 3090 0 1 {name=l505 sig_type=std_logic lab=gi}
T {15k on i and ib against 30k on q and qb: the extra lead on i brings both quadrant types to 62.5 ps at ss} 745 3100 0 0 0.15 0.15 {}
C {devices/cap.sym} 1080 3060 0 0 {name=Ccgib value=4f}
C {devices/lab_pin.sym} 1080 3030 0 1 {name=l506 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1080 3090 0 1 {name=l507 sig_type=std_logic lab=gib}
C {devices/cap.sym} 1440 3060 0 0 {name=Csgib value=1.9f}
C {devices/lab_pin.sym} 1440 3030 0 1 {name=l508 sig_type=std_logic lab=gib}
C {devices/lab_pin.sym} 1440 3090 0 1 {name=l509 sig_type=std_logic lab=vss}
C {devices/res.sym} 1800 3060 0 0 {name=Rbgib value=15k}
C {devices/lab_pin.sym} 1800 3030 0 1 {name=l510 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1800 3090 0 1 {name=l511 sig_type=std_logic lab=gib}
C {devices/cap.sym} 0 3280 0 0 {name=Ccgq value=4f}
C {devices/lab_pin.sym} 0 3250 0 1 {name=l512 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 0 3310 0 1 {name=l513 sig_type=std_logic lab=gq}
C {devices/cap.sym} 360 3280 0 0 {name=Csgq value=1f}
C {devices/lab_pin.sym} 360 3250 0 1 {name=l514 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 360 3310 0 1 {name=l515 sig_type=std_logic lab=vss}
C {devices/res.sym} 720 3280 0 0 {name=Rbgq value=30k}
C {devices/lab_pin.sym} 720 3250 0 1 {name=l516 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 720 3310 0 1 {name=l517 sig_type=std_logic lab=gq}
C {devices/cap.sym} 1080 3280 0 0 {name=Ccgqb value=4f}
C {devices/lab_pin.sym} 1080 3250 0 1 {name=l518 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1080 3310 0 1 {name=l519 sig_type=std_logic lab=gqb}
C {devices/cap.sym} 1440 3280 0 0 {name=Csgqb value=1f}
C {devices/lab_pin.sym} 1440 3250 0 1 {name=l520 sig_type=std_logic lab=gqb}
C {devices/lab_pin.sym} 1440 3310 0 1 {name=l521 sig_type=std_logic lab=vss}
C {devices/res.sym} 1800 3280 0 0 {name=Rbgqb value=30k}
C {devices/lab_pin.sym} 1800 3250 0 1 {name=l522 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1800 3310 0 1 {name=l523 sig_type=std_logic lab=gqb}
C {devices/res.sym} 0 3500 0 0 {name=Rcmt value=20k}
C {devices/lab_pin.sym} 0 3470 0 1 {name=l524 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 3530 0 1 {name=l525 sig_type=std_logic lab=vcm}
T {two thirds of vdd, the pairs' input common mode} 25 3540 0 0 0.15 0.15 {}
C {devices/res.sym} 360 3500 0 0 {name=Rcmb value=40k}
C {devices/lab_pin.sym} 360 3470 0 1 {name=l526 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 360 3530 0 1 {name=l527 sig_type=std_logic lab=vss}
