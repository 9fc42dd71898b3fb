v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=trim0}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=trim1}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=trim2}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=trim3}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=trim4}
C {devices/iopin.sym} -400 260 0 0 {name=p13 lab=track}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vcm}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=nbias}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=out}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {devices/res.sym} 0 600 0 0 {name=Rbias_p value=200}
C {devices/lab_pin.sym} 0 570 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 630 0 0 {name=l2 sig_type=std_logic lab=vcm}
T {200 ohm each: damps the coil, first lobe kept} 25 640 0 0 0.15 0.15 {}
C {devices/res.sym} 260 600 0 0 {name=Rbias_n value=200}
C {devices/lab_pin.sym} 260 570 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 260 630 0 0 {name=l4 sig_type=std_logic lab=vcm}
C {devices/nfet.sym} 520 600 0 0 {name=Min_p model=nmos_slvt l=20n nfin=38}
C {devices/lab_pin.sym} 540 570 0 0 {name=l5 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 500 600 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 540 630 0 0 {name=l7 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 540 600 0 0 {name=l8 sig_type=std_logic lab=vss}
T {38 fins: offset sigma 6 mV} 545 640 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 600 0 0 {name=Min_n model=nmos_slvt l=20n nfin=38}
C {devices/lab_pin.sym} 800 570 0 0 {name=l9 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 760 600 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 800 630 0 0 {name=l11 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 800 600 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1040 600 0 0 {name=Mtail1 model=nmos_lvt l=20n nfin=172}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l13 sig_type=std_logic lab=tail_src}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l16 sig_type=std_logic lab=vss}
T {172 fins at 2.5 uA a fin: 0.43 mA, saturated at ss with the switch below the pair} 1065 640 0 0 0.15 0.15 {}
C {devices/res.sym} 1300 600 0 0 {name=Rload1_p value=600}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l18 sig_type=std_logic lab=pre_p}
T {600 ohm: a 13 ps lobe must flip the latch, so the time constant is kept short} 1325 640 0 0 0.15 0.15 {}
C {devices/res.sym} 1560 600 0 0 {name=Rload1_n value=600}
C {devices/lab_pin.sym} 1560 570 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 630 0 0 {name=l20 sig_type=std_logic lab=pre_n}
C {devices/pfet.sym} 260 760 0 0 {name=Mhys_p model=pmos_slvt l=20n nfin=7}
C {devices/lab_pin.sym} 280 730 0 0 {name=l29 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 240 760 0 0 {name=l30 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 280 790 0 0 {name=l31 sig_type=std_logic lab=hys_src}
C {devices/lab_pin.sym} 280 760 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {push toward state; 7 fins against 5 set the static hysteresis} 285 800 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 760 0 0 {name=Mhys_n model=pmos_slvt l=20n nfin=7}
C {devices/lab_pin.sym} 540 730 0 0 {name=l33 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 500 760 0 0 {name=l34 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 540 790 0 0 {name=l35 sig_type=std_logic lab=hys_src}
C {devices/lab_pin.sym} 540 760 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/res.sym} 780 760 0 0 {name=Rpush value=640}
C {devices/lab_pin.sym} 780 730 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 790 0 0 {name=l39 sig_type=std_logic lab=hys_src}
T {640 ohm feeds every push: 0.1 V above the first-stage outputs at ss is too little for a source, and one node keeps source mismatch out of the hysteresis} 805 800 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 760 0 0 {name=Mblank_p model=pmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 1060 730 0 0 {name=l41 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1020 760 0 0 {name=l42 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 1060 790 0 0 {name=l43 sig_type=std_logic lab=hys_src}
C {devices/lab_pin.sym} 1060 760 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {push against state once late settles} 1065 800 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1300 760 0 0 {name=Mblank_n model=pmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l45 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1280 760 0 0 {name=l46 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1320 790 0 0 {name=l47 sig_type=std_logic lab=hys_src}
C {devices/lab_pin.sym} 1320 760 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1820 760 0 0 {name=Mtrim_inv0p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1840 730 0 0 {name=l53 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 1800 760 0 0 {name=l54 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1840 790 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 760 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {static level} 1845 800 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 920 0 0 {name=Mtrim_inv0n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 890 0 0 {name=l57 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} -20 920 0 0 {name=l58 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 20 950 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 920 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 260 920 0 0 {name=Mtrim_p0 model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 890 0 0 {name=l61 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 240 920 0 0 {name=l62 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 280 950 0 0 {name=l63 sig_type=std_logic lab=trim_tail0}
C {devices/lab_pin.sym} 280 920 0 0 {name=l64 sig_type=std_logic lab=vss}
T {switches sized to their current} 285 960 0 0 0.15 0.15 {}
C {devices/nfet.sym} 520 920 0 0 {name=Mtrim_n0 model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 890 0 0 {name=l65 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 500 920 0 0 {name=l66 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 540 950 0 0 {name=l67 sig_type=std_logic lab=trim_tail0}
C {devices/lab_pin.sym} 540 920 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 780 920 0 0 {name=Mtrim_top0 model=nmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 800 890 0 0 {name=l69 sig_type=std_logic lab=trim_tail0}
C {devices/lab_pin.sym} 760 920 0 0 {name=l70 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 800 950 0 0 {name=l71 sig_type=std_logic lab=trim_mid0}
C {devices/lab_pin.sym} 800 920 0 0 {name=l72 sig_type=std_logic lab=vss}
T {lvt stack of 6 over 5 fins: weight 1, step below 4.2 mV at ss, range covers offset plus hysteresis at ff} 805 960 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 920 0 0 {name=Mtrim_bot0 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1060 890 0 0 {name=l73 sig_type=std_logic lab=trim_mid0}
C {devices/lab_pin.sym} 1020 920 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l75 sig_type=std_logic lab=trim_gnd}
C {devices/lab_pin.sym} 1060 920 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1300 920 0 0 {name=Mtrim_inv1p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 890 0 0 {name=l77 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 1280 920 0 0 {name=l78 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1320 950 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 920 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1560 920 0 0 {name=Mtrim_inv1n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1580 890 0 0 {name=l81 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 1540 920 0 0 {name=l82 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 920 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1820 920 0 0 {name=Mtrim_p1 model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 1840 890 0 0 {name=l85 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1800 920 0 0 {name=l86 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1840 950 0 0 {name=l87 sig_type=std_logic lab=trim_tail1}
C {devices/lab_pin.sym} 1840 920 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 0 1080 0 0 {name=Mtrim_n1 model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l89 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l90 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l91 sig_type=std_logic lab=trim_tail1}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 260 1080 0 0 {name=Mtrim_top1 model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l93 sig_type=std_logic lab=trim_tail1}
C {devices/lab_pin.sym} 240 1080 0 0 {name=l94 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 280 1110 0 0 {name=l95 sig_type=std_logic lab=trim_mid1}
C {devices/lab_pin.sym} 280 1080 0 0 {name=l96 sig_type=std_logic lab=vss}
T {weight 2} 285 1120 0 0 0.15 0.15 {}
C {devices/nfet.sym} 520 1080 0 0 {name=Mtrim_bot1 model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 540 1050 0 0 {name=l97 sig_type=std_logic lab=trim_mid1}
C {devices/lab_pin.sym} 500 1080 0 0 {name=l98 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 1110 0 0 {name=l99 sig_type=std_logic lab=trim_gnd}
C {devices/lab_pin.sym} 540 1080 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 780 1080 0 0 {name=Mtrim_inv2p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 1050 0 0 {name=l101 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 760 1080 0 0 {name=l102 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 800 1110 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1080 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1040 1080 0 0 {name=Mtrim_inv2n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 1050 0 0 {name=l105 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 1020 1080 0 0 {name=l106 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1060 1110 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1080 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1300 1080 0 0 {name=Mtrim_p2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 1050 0 0 {name=l109 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1280 1080 0 0 {name=l110 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1320 1110 0 0 {name=l111 sig_type=std_logic lab=trim_tail2}
C {devices/lab_pin.sym} 1320 1080 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1560 1080 0 0 {name=Mtrim_n2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1580 1050 0 0 {name=l113 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1540 1080 0 0 {name=l114 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 1580 1110 0 0 {name=l115 sig_type=std_logic lab=trim_tail2}
C {devices/lab_pin.sym} 1580 1080 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1820 1080 0 0 {name=Mtrim_top2 model=nmos_lvt l=20n nfin=24}
C {devices/lab_pin.sym} 1840 1050 0 0 {name=l117 sig_type=std_logic lab=trim_tail2}
C {devices/lab_pin.sym} 1800 1080 0 0 {name=l118 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1840 1110 0 0 {name=l119 sig_type=std_logic lab=trim_mid2}
C {devices/lab_pin.sym} 1840 1080 0 0 {name=l120 sig_type=std_logic lab=vss}
T {weight 4} 1845 1120 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1240 0 0 {name=Mtrim_bot2 model=nmos_lvt l=20n nfin=20}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l121 sig_type=std_logic lab=trim_mid2}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l122 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l123 sig_type=std_logic lab=trim_gnd}
C {devices/lab_pin.sym} 20 1240 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 260 1240 0 0 {name=Mtrim_inv3p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 1210 0 0 {name=l125 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 240 1240 0 0 {name=l126 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 280 1270 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1240 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 520 1240 0 0 {name=Mtrim_inv3n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 1210 0 0 {name=l129 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 500 1240 0 0 {name=l130 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 540 1270 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1240 0 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 780 1240 0 0 {name=Mtrim_p3 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 1210 0 0 {name=l133 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 760 1240 0 0 {name=l134 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 800 1270 0 0 {name=l135 sig_type=std_logic lab=trim_tail3}
C {devices/lab_pin.sym} 800 1240 0 0 {name=l136 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1040 1240 0 0 {name=Mtrim_n3 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 1210 0 0 {name=l137 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1020 1240 0 0 {name=l138 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 1060 1270 0 0 {name=l139 sig_type=std_logic lab=trim_tail3}
C {devices/lab_pin.sym} 1060 1240 0 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1300 1240 0 0 {name=Mtrim_top3 model=nmos_lvt l=20n nfin=48}
C {devices/lab_pin.sym} 1320 1210 0 0 {name=l141 sig_type=std_logic lab=trim_tail3}
C {devices/lab_pin.sym} 1280 1240 0 0 {name=l142 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1320 1270 0 0 {name=l143 sig_type=std_logic lab=trim_mid3}
C {devices/lab_pin.sym} 1320 1240 0 0 {name=l144 sig_type=std_logic lab=vss}
T {weight 8} 1325 1280 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1560 1240 0 0 {name=Mtrim_bot3 model=nmos_lvt l=20n nfin=40}
C {devices/lab_pin.sym} 1580 1210 0 0 {name=l145 sig_type=std_logic lab=trim_mid3}
C {devices/lab_pin.sym} 1540 1240 0 0 {name=l146 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1580 1270 0 0 {name=l147 sig_type=std_logic lab=trim_gnd}
C {devices/lab_pin.sym} 1580 1240 0 0 {name=l148 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1820 1240 0 0 {name=Mtrim_inv4p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1840 1210 0 0 {name=l149 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} 1800 1240 0 0 {name=l150 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1840 1270 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 1240 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 0 1400 0 0 {name=Mtrim_inv4n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l153 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l154 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 260 1400 0 0 {name=Mtrim_p4 model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 280 1370 0 0 {name=l157 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l158 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 280 1430 0 0 {name=l159 sig_type=std_logic lab=trim_tail4}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 520 1400 0 0 {name=Mtrim_n4 model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 540 1370 0 0 {name=l161 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l162 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} 540 1430 0 0 {name=l163 sig_type=std_logic lab=trim_tail4}
C {devices/lab_pin.sym} 540 1400 0 0 {name=l164 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 780 1400 0 0 {name=Mtrim_top4 model=nmos_lvt l=20n nfin=96}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l165 sig_type=std_logic lab=trim_tail4}
C {devices/lab_pin.sym} 760 1400 0 0 {name=l166 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l167 sig_type=std_logic lab=trim_mid4}
C {devices/lab_pin.sym} 800 1400 0 0 {name=l168 sig_type=std_logic lab=vss}
T {weight 16} 805 1440 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 1400 0 0 {name=Mtrim_bot4 model=nmos_lvt l=20n nfin=80}
C {devices/lab_pin.sym} 1060 1370 0 0 {name=l169 sig_type=std_logic lab=trim_mid4}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l170 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1060 1430 0 0 {name=l171 sig_type=std_logic lab=trim_gnd}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l172 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1300 1400 0 0 {name=Mamp_p model=nmos_slvt l=20n nfin=48}
C {devices/lab_pin.sym} 1320 1370 0 0 {name=l173 sig_type=std_logic lab=amp_n}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l174 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1320 1430 0 0 {name=l175 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1320 1400 0 0 {name=l176 sig_type=std_logic lab=vss}
T {48 fins: low Vgs leaves the tail its headroom at ss} 1325 1440 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1560 1400 0 0 {name=Mamp_n model=nmos_slvt l=20n nfin=48}
C {devices/lab_pin.sym} 1580 1370 0 0 {name=l177 sig_type=std_logic lab=amp_p}
C {devices/lab_pin.sym} 1540 1400 0 0 {name=l178 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1580 1430 0 0 {name=l179 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l180 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1820 1400 0 0 {name=Mtail2 model=nmos_lvt l=20n nfin=96}
C {devices/lab_pin.sym} 1840 1370 0 0 {name=l181 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1800 1400 0 0 {name=l182 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1840 1430 0 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 1400 0 0 {name=l184 sig_type=std_logic lab=vss}
T {0.24 mA for bandwidth, saturated at ss} 1845 1440 0 0 0.15 0.15 {}
C {devices/res.sym} 0 1560 0 0 {name=Rload2_p value=1300}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l186 sig_type=std_logic lab=amp_p}
T {1.3 kohm: lifts the next stage so that its tail stays saturated} 25 1600 0 0 0.15 0.15 {}
C {devices/res.sym} 260 1560 0 0 {name=Rload2_n value=1300}
C {devices/lab_pin.sym} 260 1530 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 1590 0 0 {name=l188 sig_type=std_logic lab=amp_n}
C {devices/nfet.sym} 520 1560 0 0 {name=Mdrv_p model=nmos_slvt l=20n nfin=48}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l189 sig_type=std_logic lab=drv_n}
C {devices/lab_pin.sym} 500 1560 0 0 {name=l190 sig_type=std_logic lab=amp_p}
C {devices/lab_pin.sym} 540 1590 0 0 {name=l191 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 540 1560 0 0 {name=l192 sig_type=std_logic lab=vss}
T {second gain stage, 48 fins for the same reason as the first} 545 1600 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 1560 0 0 {name=Mdrv_n model=nmos_slvt l=20n nfin=48}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l193 sig_type=std_logic lab=drv_p}
C {devices/lab_pin.sym} 760 1560 0 0 {name=l194 sig_type=std_logic lab=amp_n}
C {devices/lab_pin.sym} 800 1590 0 0 {name=l195 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 800 1560 0 0 {name=l196 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1040 1560 0 0 {name=Mtail3 model=nmos_lvt l=20n nfin=96}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l197 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 1020 1560 0 0 {name=l198 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1060 1590 0 0 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1560 0 0 {name=l200 sig_type=std_logic lab=vss}
C {devices/res.sym} 1300 1560 0 0 {name=Rload3_p value=2000}
C {devices/lab_pin.sym} 1300 1530 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 1590 0 0 {name=l202 sig_type=std_logic lab=drv_p}
C {devices/res.sym} 1560 1560 0 0 {name=Rload3_n value=2000}
C {devices/lab_pin.sym} 1560 1530 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 1590 0 0 {name=l204 sig_type=std_logic lab=drv_n}
C {devices/nfet.sym} 1820 1560 0 0 {name=Mcmos_p model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 1840 1530 0 0 {name=l205 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 1800 1560 0 0 {name=l206 sig_type=std_logic lab=drv_p}
C {devices/lab_pin.sym} 1840 1590 0 0 {name=l207 sig_type=std_logic lab=tail4}
C {devices/lab_pin.sym} 1840 1560 0 0 {name=l208 sig_type=std_logic lab=vss}
T {converter pair} 1845 1600 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1720 0 0 {name=Mcmos_n model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 20 1690 0 0 {name=l209 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 1720 0 0 {name=l210 sig_type=std_logic lab=drv_n}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l211 sig_type=std_logic lab=tail4}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l212 sig_type=std_logic lab=vss}
C {devices/res.sym} 260 1720 0 0 {name=Rtail4 value=600}
C {devices/lab_pin.sym} 260 1690 0 0 {name=l213 sig_type=std_logic lab=tail4}
C {devices/lab_pin.sym} 260 1750 0 0 {name=l215 sig_type=std_logic lab=vss}
T {600 ohm: the converter pair sits 0.1 V above ground at ss, too little for a source, and only has to switch fully} 285 1760 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 1720 0 0 {name=Mmirror_d model=pmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 540 1690 0 0 {name=l217 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 500 1720 0 0 {name=l218 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 540 1750 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1720 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {mirror: pull-up slew into the inverters} 545 1760 0 0 0.15 0.15 {}
C {devices/pfet.sym} 780 1720 0 0 {name=Mmirror_o model=pmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 800 1690 0 0 {name=l221 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 760 1720 0 0 {name=l222 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 800 1750 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1720 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1040 1720 0 0 {name=Moutp model=pmos_slvt l=20n nfin=6}
C {devices/lab_pin.sym} 1060 1690 0 0 {name=l225 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 1720 0 0 {name=l226 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 1060 1750 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 1720 0 0 {name=l228 sig_type=std_logic lab=vdd}
T {6 fins: two sampler inputs plus wire} 1065 1760 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 1720 0 0 {name=Moutn model=nmos_slvt l=20n nfin=6}
C {devices/lab_pin.sym} 1320 1690 0 0 {name=l229 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 1720 0 0 {name=l230 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 1320 1750 0 0 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1720 0 0 {name=l232 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1560 1720 0 0 {name=Mstatep model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1580 1690 0 0 {name=l233 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1540 1720 0 0 {name=l234 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 1580 1750 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1720 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {local copy keeps the port load off the loop} 1585 1760 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1820 1720 0 0 {name=Mstaten model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1840 1690 0 0 {name=l237 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1800 1720 0 0 {name=l238 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 1840 1750 0 0 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 1720 0 0 {name=l240 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 0 1880 0 0 {name=Mstate_bp model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l241 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} -20 1880 0 0 {name=l242 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 20 1910 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1880 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 260 1880 0 0 {name=Mstate_bn model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 280 1850 0 0 {name=l245 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 240 1880 0 0 {name=l246 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 280 1910 0 0 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1880 0 0 {name=l248 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1040 2200 0 0 {name=Mlatch_p model=nmos_slvt l=20n nfin=52}
C {devices/lab_pin.sym} 1060 2170 0 0 {name=l287 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l288 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1060 2230 0 0 {name=l289 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} 1060 2200 0 0 {name=l290 sig_type=std_logic lab=vss}
T {52 fins: sets the static hysteresis, and its offset stays under the hold margin over the mismatch seeds} 1065 2240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 2200 0 0 {name=Mlatch_n model=nmos_slvt l=20n nfin=52}
C {devices/lab_pin.sym} 1320 2170 0 0 {name=l291 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=l292 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1320 2230 0 0 {name=l293 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} 1320 2200 0 0 {name=l294 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1560 2200 0 0 {name=Mlatch_tail model=nmos_lvt l=20n nfin=108}
C {devices/lab_pin.sym} 1580 2170 0 0 {name=l295 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} 1540 2200 0 0 {name=l296 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1580 2230 0 0 {name=l297 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l298 sig_type=std_logic lab=vss}
T {108 fins: 0.27 mA, latch gain above one with the 600 ohm loads} 1585 2240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 2360 0 0 {name=Mtrack_bp model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2330 0 0 {name=l299 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} -20 2360 0 0 {name=l300 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 20 2390 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2360 0 0 {name=l302 sig_type=std_logic lab=vdd}
T {track buffer} 25 2400 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 2360 0 0 {name=Mtrack_bn model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 2330 0 0 {name=l303 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} 240 2360 0 0 {name=l304 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 280 2390 0 0 {name=l305 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 2360 0 0 {name=l306 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 520 2360 0 0 {name=Msteer_in model=nmos_slvt l=20n nfin=144}
C {devices/lab_pin.sym} 540 2330 0 0 {name=l307 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 500 2360 0 0 {name=l308 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 540 2390 0 0 {name=l309 sig_type=std_logic lab=tail_src}
C {devices/lab_pin.sym} 540 2360 0 0 {name=l310 sig_type=std_logic lab=vss}
T {144 fins: 20 mV drop, so the tail below it stays saturated at ss} 545 2400 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 2360 0 0 {name=Mdump_p model=nmos_slvt l=20n nfin=24}
C {devices/lab_pin.sym} 800 2330 0 0 {name=l311 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 760 2360 0 0 {name=l312 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} 800 2390 0 0 {name=l313 sig_type=std_logic lab=tail_src}
C {devices/lab_pin.sym} 800 2360 0 0 {name=l314 sig_type=std_logic lab=vss}
T {track low: tail split equally, first-stage common mode kept} 805 2400 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 2360 0 0 {name=Mdump_n model=nmos_slvt l=20n nfin=24}
C {devices/lab_pin.sym} 1060 2330 0 0 {name=l315 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1020 2360 0 0 {name=l316 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} 1060 2390 0 0 {name=l317 sig_type=std_logic lab=tail_src}
C {devices/lab_pin.sym} 1060 2360 0 0 {name=l318 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 0 2520 0 0 {name=Mdelay_p model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2490 0 0 {name=l319 sig_type=std_logic lab=delay_pu}
C {devices/lab_pin.sym} -20 2520 0 0 {name=l320 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 20 2550 0 0 {name=l321 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2520 0 0 {name=l322 sig_type=std_logic lab=vdd}
T {1 fin into Cdelay: about 50 ps from state to late at tt} 25 2560 0 0 0.15 0.15 {}
C {devices/pfet.sym} 260 2520 0 0 {name=Mdelay_ep model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 2490 0 0 {name=l323 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 240 2520 0 0 {name=l324 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} 280 2550 0 0 {name=l325 sig_type=std_logic lab=delay_pu}
C {devices/lab_pin.sym} 280 2520 0 0 {name=l326 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 520 2520 0 0 {name=Mdelay_en model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 2490 0 0 {name=l327 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 500 2520 0 0 {name=l328 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 540 2550 0 0 {name=l329 sig_type=std_logic lab=delay_pd}
C {devices/lab_pin.sym} 540 2520 0 0 {name=l330 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 780 2520 0 0 {name=Mdelay_n model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 2490 0 0 {name=l331 sig_type=std_logic lab=delay_pd}
C {devices/lab_pin.sym} 760 2520 0 0 {name=l332 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 800 2550 0 0 {name=l333 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 2520 0 0 {name=l334 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1040 2520 0 0 {name=Cdelay value=2f}
C {devices/lab_pin.sym} 1040 2490 0 0 {name=l335 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 1040 2550 0 0 {name=l336 sig_type=std_logic lab=vss}
T {sets the self-timed blanking with track held high} 1065 2560 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 2520 0 0 {name=Mforce_n model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 2490 0 0 {name=l337 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 1280 2520 0 0 {name=l338 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} 1320 2550 0 0 {name=l339 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 1320 2520 0 0 {name=l340 sig_type=std_logic lab=vss}
T {track low: late follows state, so blanking ends before the next window} 1325 2560 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1560 2520 0 0 {name=Mforce_p model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1580 2490 0 0 {name=l341 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 1540 2520 0 0 {name=l342 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1580 2550 0 0 {name=l343 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 1580 2520 0 0 {name=l344 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 0 2680 0 0 {name=Mlate_p model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2650 0 0 {name=l345 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} -20 2680 0 0 {name=l346 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 20 2710 0 0 {name=l347 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2680 0 0 {name=l348 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 260 2680 0 0 {name=Mlate_n model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 2650 0 0 {name=l349 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 240 2680 0 0 {name=l350 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 280 2710 0 0 {name=l351 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 2680 0 0 {name=l352 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 520 2680 0 0 {name=Mlate_bp model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 2650 0 0 {name=l353 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 500 2680 0 0 {name=l354 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 540 2710 0 0 {name=l355 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 2680 0 0 {name=l356 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 780 2680 0 0 {name=Mlate_bn model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 800 2650 0 0 {name=l357 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 760 2680 0 0 {name=l358 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 800 2710 0 0 {name=l359 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 2680 0 0 {name=l360 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1300 2360 0 0 {name=Mtrim_on model=nmos_slvt l=20n nfin=24}
C {devices/lab_pin.sym} 1320 2330 0 0 {name=l361 sig_type=std_logic lab=trim_gnd}
C {devices/lab_pin.sym} 1280 2360 0 0 {name=l362 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1320 2390 0 0 {name=l363 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 2360 0 0 {name=l364 sig_type=std_logic lab=vss}
T {track low: trim off with the input pair, so its push cannot flip a held state; 24 fins keep the drop near 30 mV} 1325 2400 0 0 0.15 0.15 {}
