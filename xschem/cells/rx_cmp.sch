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
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=track}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vcm}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=nbias}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=out}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {devices/res.sym} 0 600 0 0 {name=Rbias_p value=200}
C {devices/lab_pin.sym} 0 570 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 630 0 0 {name=l2 sig_type=std_logic lab=vcm}
T {200 ohm each: damps the coil, first lobe kept} 25 640 0 0 0.15 0.15 {}
C {devices/res.sym} 260 600 0 0 {name=Rbias_n value=200}
C {devices/lab_pin.sym} 260 570 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 260 630 0 0 {name=l4 sig_type=std_logic lab=vcm}
C {devices/nfet.sym} 520 600 0 0 {name=Mlin_p model=nmos_slvt l=20n nfin=192}
C {devices/lab_pin.sym} 540 570 0 0 {name=l5 sig_type=std_logic lab=lin_n}
C {devices/lab_pin.sym} 500 600 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 540 630 0 0 {name=l7 sig_type=std_logic lab=deg_p}
C {devices/lab_pin.sym} 540 600 0 0 {name=l8 sig_type=std_logic lab=vss}
T {192 fins: 1.8 mV of input offset a sigma, and gm for the first stage's gain} 545 640 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 600 0 0 {name=Mlin_n model=nmos_slvt l=20n nfin=192}
C {devices/lab_pin.sym} 800 570 0 0 {name=l9 sig_type=std_logic lab=lin_p}
C {devices/lab_pin.sym} 760 600 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 800 630 0 0 {name=l11 sig_type=std_logic lab=deg_n}
C {devices/lab_pin.sym} 800 600 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1040 600 0 0 {name=Mlin_tail_p model=nmos_lvt l=20n nfin=800}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l13 sig_type=std_logic lab=deg_p}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l15 sig_type=std_logic lab=lin_src_p}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l16 sig_type=std_logic lab=vss}
T {800 fins behind 150 ohm: a tail's threshold mismatch moves the offset by about 1 mV a sigma} 1065 640 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 600 0 0 {name=Mlin_tail_n model=nmos_lvt l=20n nfin=800}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l17 sig_type=std_logic lab=deg_n}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l19 sig_type=std_logic lab=lin_src_n}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/res.sym} 0 760 0 0 {name=Rlin_src_p value=150}
C {devices/lab_pin.sym} 0 730 0 0 {name=l21 sig_type=std_logic lab=lin_src_p}
C {devices/lab_pin.sym} 0 790 0 0 {name=l22 sig_type=std_logic lab=vss}
T {source degeneration of the tail} 25 800 0 0 0.15 0.15 {}
C {devices/res.sym} 260 760 0 0 {name=Rlin_src_n value=150}
C {devices/lab_pin.sym} 260 730 0 0 {name=l23 sig_type=std_logic lab=lin_src_n}
C {devices/lab_pin.sym} 260 790 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/res.sym} 520 760 0 0 {name=Rdeg value=700}
C {devices/lab_pin.sym} 520 730 0 0 {name=l25 sig_type=std_logic lab=deg_p}
C {devices/lab_pin.sym} 520 790 0 0 {name=l26 sig_type=std_logic lab=deg_n}
T {sets the static gain, the peaking and, with the trim currents, the trim step} 545 800 0 0 0.15 0.15 {}
C {devices/cap.sym} 780 760 0 0 {name=Cdeg value=70f}
C {devices/lab_pin.sym} 780 730 0 0 {name=l27 sig_type=std_logic lab=deg_p}
C {devices/lab_pin.sym} 780 790 0 0 {name=l28 sig_type=std_logic lab=deg_n}
T {zero at 3.2 GHz: the 27 ps lobe meets the full gain, the static input about a third of it} 805 800 0 0 0.15 0.15 {}
C {devices/res.sym} 1040 760 0 0 {name=Rlin_p value=480}
C {devices/lab_pin.sym} 1040 730 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 790 0 0 {name=l30 sig_type=std_logic lab=lin_p}
T {480 ohm: the first stage's tail keeps its headroom at ss} 1065 800 0 0 0.15 0.15 {}
C {devices/res.sym} 1300 760 0 0 {name=Rlin_n value=480}
C {devices/lab_pin.sym} 1300 730 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 790 0 0 {name=l32 sig_type=std_logic lab=lin_n}
C {devices/pfet.sym} 0 920 0 0 {name=Mtrim_inv0p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 890 0 0 {name=l33 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} -20 920 0 0 {name=l34 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 20 950 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 920 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 260 920 0 0 {name=Mtrim_inv0n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 890 0 0 {name=l37 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 240 920 0 0 {name=l38 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 280 950 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 920 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/res.sym} 520 920 0 0 {name=Rtrim0 value=91k}
C {devices/lab_pin.sym} 520 890 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 950 0 0 {name=l42 sig_type=std_logic lab=trim_x0}
T {91 kohm: the unit current times Rdeg is the step, so it needs no matching and holds over the corners} 545 960 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 920 0 0 {name=Mtrim_p0 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 890 0 0 {name=l43 sig_type=std_logic lab=trim_x0}
C {devices/lab_pin.sym} 760 920 0 0 {name=l44 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 800 950 0 0 {name=l45 sig_type=std_logic lab=deg_p}
C {devices/lab_pin.sym} 800 920 0 0 {name=l46 sig_type=std_logic lab=vss}
T {4 fins a unit: the switch is a twentieth of its resistor at ss} 805 960 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 920 0 0 {name=Mtrim_n0 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 890 0 0 {name=l47 sig_type=std_logic lab=trim_x0}
C {devices/lab_pin.sym} 1020 920 0 0 {name=l48 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l49 sig_type=std_logic lab=deg_n}
C {devices/lab_pin.sym} 1060 920 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1300 920 0 0 {name=Mtrim_inv1p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 890 0 0 {name=l51 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 1280 920 0 0 {name=l52 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1320 950 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 920 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 0 1080 0 0 {name=Mtrim_inv1n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l55 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l56 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/res.sym} 260 1080 0 0 {name=Rtrim1 value=45.5k}
C {devices/lab_pin.sym} 260 1050 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 1110 0 0 {name=l60 sig_type=std_logic lab=trim_x1}
T {weight 2} 285 1120 0 0 0.15 0.15 {}
C {devices/nfet.sym} 520 1080 0 0 {name=Mtrim_p1 model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 540 1050 0 0 {name=l61 sig_type=std_logic lab=trim_x1}
C {devices/lab_pin.sym} 500 1080 0 0 {name=l62 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 540 1110 0 0 {name=l63 sig_type=std_logic lab=deg_p}
C {devices/lab_pin.sym} 540 1080 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 780 1080 0 0 {name=Mtrim_n1 model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 800 1050 0 0 {name=l65 sig_type=std_logic lab=trim_x1}
C {devices/lab_pin.sym} 760 1080 0 0 {name=l66 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 800 1110 0 0 {name=l67 sig_type=std_logic lab=deg_n}
C {devices/lab_pin.sym} 800 1080 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1040 1080 0 0 {name=Mtrim_inv2p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 1050 0 0 {name=l69 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 1020 1080 0 0 {name=l70 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1060 1110 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 1080 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1300 1080 0 0 {name=Mtrim_inv2n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 1050 0 0 {name=l73 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 1280 1080 0 0 {name=l74 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1320 1110 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1080 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/res.sym} 0 1240 0 0 {name=Rtrim2 value=22.75k}
C {devices/lab_pin.sym} 0 1210 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l78 sig_type=std_logic lab=trim_x2}
T {weight 4} 25 1280 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 1240 0 0 {name=Mtrim_p2 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 280 1210 0 0 {name=l79 sig_type=std_logic lab=trim_x2}
C {devices/lab_pin.sym} 240 1240 0 0 {name=l80 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 280 1270 0 0 {name=l81 sig_type=std_logic lab=deg_p}
C {devices/lab_pin.sym} 280 1240 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 520 1240 0 0 {name=Mtrim_n2 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 540 1210 0 0 {name=l83 sig_type=std_logic lab=trim_x2}
C {devices/lab_pin.sym} 500 1240 0 0 {name=l84 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 540 1270 0 0 {name=l85 sig_type=std_logic lab=deg_n}
C {devices/lab_pin.sym} 540 1240 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 780 1240 0 0 {name=Mtrim_inv3p model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 1210 0 0 {name=l87 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 760 1240 0 0 {name=l88 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 800 1270 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1240 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1040 1240 0 0 {name=Mtrim_inv3n model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 1210 0 0 {name=l91 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 1020 1240 0 0 {name=l92 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1060 1270 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1240 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/res.sym} 1300 1240 0 0 {name=Rtrim3 value=11.375k}
C {devices/lab_pin.sym} 1300 1210 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 1270 0 0 {name=l96 sig_type=std_logic lab=trim_x3}
T {weight 8} 1325 1280 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1400 0 0 {name=Mtrim_p3 model=nmos_slvt l=20n nfin=32}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l97 sig_type=std_logic lab=trim_x3}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l98 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l99 sig_type=std_logic lab=deg_p}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 260 1400 0 0 {name=Mtrim_n3 model=nmos_slvt l=20n nfin=32}
C {devices/lab_pin.sym} 280 1370 0 0 {name=l101 sig_type=std_logic lab=trim_x3}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l102 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 280 1430 0 0 {name=l103 sig_type=std_logic lab=deg_n}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 520 1400 0 0 {name=Mtrim_inv4p model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 540 1370 0 0 {name=l105 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l106 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 540 1430 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1400 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {inverter sized to its switch gate} 545 1440 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 1400 0 0 {name=Mtrim_inv4n model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l109 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} 760 1400 0 0 {name=l110 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1400 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/res.sym} 1040 1400 0 0 {name=Rtrim4 value=5.6875k}
C {devices/lab_pin.sym} 1040 1370 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 1430 0 0 {name=l114 sig_type=std_logic lab=trim_x4}
T {weight 16} 1065 1440 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 1400 0 0 {name=Mtrim_p4 model=nmos_slvt l=20n nfin=64}
C {devices/lab_pin.sym} 1320 1370 0 0 {name=l115 sig_type=std_logic lab=trim_x4}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l116 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1320 1430 0 0 {name=l117 sig_type=std_logic lab=deg_p}
C {devices/lab_pin.sym} 1320 1400 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 0 1560 0 0 {name=Mtrim_n4 model=nmos_slvt l=20n nfin=64}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l119 sig_type=std_logic lab=trim_x4}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l120 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l121 sig_type=std_logic lab=deg_n}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 260 1560 0 0 {name=Min_p model=nmos_slvt l=20n nfin=96}
C {devices/lab_pin.sym} 280 1530 0 0 {name=l123 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 240 1560 0 0 {name=l124 sig_type=std_logic lab=lin_p}
C {devices/lab_pin.sym} 280 1590 0 0 {name=l125 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l126 sig_type=std_logic lab=vss}
T {96 fins: 2.7 mV of offset a sigma, referred to the input} 285 1600 0 0 0.15 0.15 {}
C {devices/nfet.sym} 520 1560 0 0 {name=Min_n model=nmos_slvt l=20n nfin=96}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l127 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 500 1560 0 0 {name=l128 sig_type=std_logic lab=lin_n}
C {devices/lab_pin.sym} 540 1590 0 0 {name=l129 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 540 1560 0 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 780 1560 0 0 {name=Mtail1 model=nmos_lvt l=20n nfin=172}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l131 sig_type=std_logic lab=tail_src}
C {devices/lab_pin.sym} 760 1560 0 0 {name=l132 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 800 1590 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1560 0 0 {name=l134 sig_type=std_logic lab=vss}
T {172 fins: 0.5 mA, saturated at ss with the switch above it} 805 1600 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 1560 0 0 {name=Msteer_in model=nmos_slvt l=20n nfin=152}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l135 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 1020 1560 0 0 {name=l136 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1060 1590 0 0 {name=l137 sig_type=std_logic lab=tail_src}
C {devices/lab_pin.sym} 1060 1560 0 0 {name=l138 sig_type=std_logic lab=vss}
T {152 fins: the tail below stays saturated at ss, and track carries about 7 fF a comparator} 1065 1600 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 1560 0 0 {name=Mdump model=nmos_slvt l=20n nfin=48}
C {devices/lab_pin.sym} 1320 1530 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1560 0 0 {name=l140 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} 1320 1590 0 0 {name=l141 sig_type=std_logic lab=tail_src}
C {devices/lab_pin.sym} 1320 1560 0 0 {name=l142 sig_type=std_logic lab=vss}
T {track low: the first-stage current goes to vdd, so nothing loads the latch unequally} 1325 1600 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 1720 0 0 {name=Mtrack_bp model=pmos_slvt l=20n nfin=6}
C {devices/lab_pin.sym} 20 1690 0 0 {name=l143 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} -20 1720 0 0 {name=l144 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {6 fins: the dump turns on within the fall of track} 25 1760 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 1720 0 0 {name=Mtrack_bn model=nmos_slvt l=20n nfin=6}
C {devices/lab_pin.sym} 280 1690 0 0 {name=l147 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} 240 1720 0 0 {name=l148 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 280 1750 0 0 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1720 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/res.sym} 520 1720 0 0 {name=Rload1_p value=480}
C {devices/lab_pin.sym} 520 1690 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 1750 0 0 {name=l152 sig_type=std_logic lab=pre_p}
T {480 ohm: keeps the latch and the next stage above saturation at ss} 545 1760 0 0 0.15 0.15 {}
C {devices/res.sym} 780 1720 0 0 {name=Rload1_n value=480}
C {devices/lab_pin.sym} 780 1690 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1750 0 0 {name=l154 sig_type=std_logic lab=pre_n}
C {devices/nfet.sym} 1040 1720 0 0 {name=Mlatch_p model=nmos_slvt l=20n nfin=73}
C {devices/lab_pin.sym} 1060 1690 0 0 {name=l155 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1020 1720 0 0 {name=l156 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1060 1750 0 0 {name=l157 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} 1060 1720 0 0 {name=l158 sig_type=std_logic lab=vss}
T {73 fins on 160: with the linear stage's gain this sets the static hysteresis} 1065 1760 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 1720 0 0 {name=Mlatch_n model=nmos_slvt l=20n nfin=73}
C {devices/lab_pin.sym} 1320 1690 0 0 {name=l159 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1280 1720 0 0 {name=l160 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1320 1750 0 0 {name=l161 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} 1320 1720 0 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 0 1880 0 0 {name=Mlatch_tail model=nmos_lvt l=20n nfin=160}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l163 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} -20 1880 0 0 {name=l164 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 1910 0 0 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1880 0 0 {name=l166 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 260 1880 0 0 {name=Mhold_up_on model=nmos_slvt l=20n nfin=48}
C {devices/lab_pin.sym} 280 1850 0 0 {name=l167 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 240 1880 0 0 {name=l168 sig_type=std_logic lab=drv_p}
C {devices/lab_pin.sym} 280 1910 0 0 {name=l169 sig_type=std_logic lab=hold_up}
C {devices/lab_pin.sym} 280 1880 0 0 {name=l170 sig_type=std_logic lab=vss}
T {after a rising trip: pulls pre_n down as soon as the second stage has crossed} 285 1920 0 0 0.15 0.15 {}
C {devices/nfet.sym} 520 1880 0 0 {name=Mhold_up_off model=nmos_slvt l=20n nfin=48}
C {devices/lab_pin.sym} 540 1850 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1880 0 0 {name=l172 sig_type=std_logic lab=drv_n}
C {devices/lab_pin.sym} 540 1910 0 0 {name=l173 sig_type=std_logic lab=hold_up}
C {devices/lab_pin.sym} 540 1880 0 0 {name=l174 sig_type=std_logic lab=vss}
T {at rest the armed pair's current goes to vdd} 545 1920 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 1880 0 0 {name=Mhold_up_en model=nmos_slvt l=20n nfin=48}
C {devices/lab_pin.sym} 800 1850 0 0 {name=l175 sig_type=std_logic lab=hold_up}
C {devices/lab_pin.sym} 760 1880 0 0 {name=l176 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 800 1910 0 0 {name=l177 sig_type=std_logic lab=hold_src}
C {devices/lab_pin.sym} 800 1880 0 0 {name=l178 sig_type=std_logic lab=vss}
T {late low: the rising hold is armed} 805 1920 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 1880 0 0 {name=Mhold_dn_on model=nmos_slvt l=20n nfin=48}
C {devices/lab_pin.sym} 1060 1850 0 0 {name=l179 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1020 1880 0 0 {name=l180 sig_type=std_logic lab=drv_n}
C {devices/lab_pin.sym} 1060 1910 0 0 {name=l181 sig_type=std_logic lab=hold_dn}
C {devices/lab_pin.sym} 1060 1880 0 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1300 1880 0 0 {name=Mhold_dn_off model=nmos_slvt l=20n nfin=48}
C {devices/lab_pin.sym} 1320 1850 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1880 0 0 {name=l184 sig_type=std_logic lab=drv_p}
C {devices/lab_pin.sym} 1320 1910 0 0 {name=l185 sig_type=std_logic lab=hold_dn}
C {devices/lab_pin.sym} 1320 1880 0 0 {name=l186 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 0 2040 0 0 {name=Mhold_dn_en model=nmos_slvt l=20n nfin=48}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l187 sig_type=std_logic lab=hold_dn}
C {devices/lab_pin.sym} -20 2040 0 0 {name=l188 sig_type=std_logic lab=late_d}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l189 sig_type=std_logic lab=hold_src}
C {devices/lab_pin.sym} 20 2040 0 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 260 2040 0 0 {name=Mhold_tail model=nmos_lvt l=20n nfin=176}
C {devices/lab_pin.sym} 280 2010 0 0 {name=l191 sig_type=std_logic lab=hold_src}
C {devices/lab_pin.sym} 240 2040 0 0 {name=l192 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 280 2070 0 0 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 2040 0 0 {name=l194 sig_type=std_logic lab=vss}
T {176 fins: with the latch, more than the first stage can pull, so no second lobe undoes a trip while late lags} 285 2080 0 0 0.15 0.15 {}
C {devices/nfet.sym} 520 2040 0 0 {name=Mamp_p model=nmos_slvt l=20n nfin=48}
C {devices/lab_pin.sym} 540 2010 0 0 {name=l195 sig_type=std_logic lab=amp_n}
C {devices/lab_pin.sym} 500 2040 0 0 {name=l196 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 540 2070 0 0 {name=l197 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 540 2040 0 0 {name=l198 sig_type=std_logic lab=vss}
T {48 fins: low Vgs leaves the tail its headroom at ss} 545 2080 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 2040 0 0 {name=Mamp_n model=nmos_slvt l=20n nfin=48}
C {devices/lab_pin.sym} 800 2010 0 0 {name=l199 sig_type=std_logic lab=amp_p}
C {devices/lab_pin.sym} 760 2040 0 0 {name=l200 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l201 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 800 2040 0 0 {name=l202 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1040 2040 0 0 {name=Mtail2 model=nmos_lvt l=20n nfin=96}
C {devices/lab_pin.sym} 1060 2010 0 0 {name=l203 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1020 2040 0 0 {name=l204 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1060 2070 0 0 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 2040 0 0 {name=l206 sig_type=std_logic lab=vss}
T {0.3 mA for bandwidth, saturated at ss} 1065 2080 0 0 0.15 0.15 {}
C {devices/res.sym} 1300 2040 0 0 {name=Rload2_p value=1.3k}
C {devices/lab_pin.sym} 1300 2010 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 2070 0 0 {name=l208 sig_type=std_logic lab=amp_p}
T {1.3 kohm: lifts the next stage so that its tail stays saturated} 1325 2080 0 0 0.15 0.15 {}
C {devices/res.sym} 0 2200 0 0 {name=Rload2_n value=1.3k}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l210 sig_type=std_logic lab=amp_n}
C {devices/nfet.sym} 260 2200 0 0 {name=Mdrv_p model=nmos_slvt l=20n nfin=48}
C {devices/lab_pin.sym} 280 2170 0 0 {name=l211 sig_type=std_logic lab=drv_n}
C {devices/lab_pin.sym} 240 2200 0 0 {name=l212 sig_type=std_logic lab=amp_p}
C {devices/lab_pin.sym} 280 2230 0 0 {name=l213 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l214 sig_type=std_logic lab=vss}
T {second gain stage, 48 fins for the same reason as the first} 285 2240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 520 2200 0 0 {name=Mdrv_n model=nmos_slvt l=20n nfin=48}
C {devices/lab_pin.sym} 540 2170 0 0 {name=l215 sig_type=std_logic lab=drv_p}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l216 sig_type=std_logic lab=amp_n}
C {devices/lab_pin.sym} 540 2230 0 0 {name=l217 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 540 2200 0 0 {name=l218 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 780 2200 0 0 {name=Mtail3 model=nmos_lvt l=20n nfin=96}
C {devices/lab_pin.sym} 800 2170 0 0 {name=l219 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 760 2200 0 0 {name=l220 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 800 2230 0 0 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 2200 0 0 {name=l222 sig_type=std_logic lab=vss}
C {devices/res.sym} 1040 2200 0 0 {name=Rload3_p value=1.3k}
C {devices/lab_pin.sym} 1040 2170 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 2230 0 0 {name=l224 sig_type=std_logic lab=drv_p}
T {1.3 kohm: the low output stays above the tail, which keeps its headroom} 1065 2240 0 0 0.15 0.15 {}
C {devices/res.sym} 1300 2200 0 0 {name=Rload3_n value=1.3k}
C {devices/lab_pin.sym} 1300 2170 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 2230 0 0 {name=l226 sig_type=std_logic lab=drv_n}
C {devices/nfet.sym} 0 2360 0 0 {name=Mcmos_p model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 20 2330 0 0 {name=l227 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} -20 2360 0 0 {name=l228 sig_type=std_logic lab=drv_p}
C {devices/lab_pin.sym} 20 2390 0 0 {name=l229 sig_type=std_logic lab=tail4}
C {devices/lab_pin.sym} 20 2360 0 0 {name=l230 sig_type=std_logic lab=vss}
T {converter pair} 25 2400 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 2360 0 0 {name=Mcmos_n model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 280 2330 0 0 {name=l231 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 240 2360 0 0 {name=l232 sig_type=std_logic lab=drv_n}
C {devices/lab_pin.sym} 280 2390 0 0 {name=l233 sig_type=std_logic lab=tail4}
C {devices/lab_pin.sym} 280 2360 0 0 {name=l234 sig_type=std_logic lab=vss}
C {devices/res.sym} 520 2360 0 0 {name=Rtail4 value=800}
C {devices/lab_pin.sym} 520 2330 0 0 {name=l235 sig_type=std_logic lab=tail4}
C {devices/lab_pin.sym} 520 2390 0 0 {name=l236 sig_type=std_logic lab=vss}
T {800 ohm: the converter pair sits too near ground for a source and only has to switch fully} 545 2400 0 0 0.15 0.15 {}
C {devices/pfet.sym} 780 2360 0 0 {name=Mmirror_d model=pmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 800 2330 0 0 {name=l237 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 760 2360 0 0 {name=l238 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 800 2390 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 2360 0 0 {name=l240 sig_type=std_logic lab=vdd}
T {mirror: pull-up slew into the inverters} 805 2400 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 2360 0 0 {name=Mmirror_o model=pmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 1060 2330 0 0 {name=l241 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 1020 2360 0 0 {name=l242 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1060 2390 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 2360 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1300 2360 0 0 {name=Moutp model=pmos_slvt l=20n nfin=6}
C {devices/lab_pin.sym} 1320 2330 0 0 {name=l245 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 2360 0 0 {name=l246 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 1320 2390 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 2360 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {6 fins: two sampler inputs plus wire} 1325 2400 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 2520 0 0 {name=Moutn model=nmos_slvt l=20n nfin=6}
C {devices/lab_pin.sym} 20 2490 0 0 {name=l249 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 2520 0 0 {name=l250 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 20 2550 0 0 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2520 0 0 {name=l252 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 260 2520 0 0 {name=Mstatep model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 2490 0 0 {name=l253 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 240 2520 0 0 {name=l254 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 280 2550 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 2520 0 0 {name=l256 sig_type=std_logic lab=vdd}
T {local copy keeps the port load off the loop} 285 2560 0 0 0.15 0.15 {}
C {devices/nfet.sym} 520 2520 0 0 {name=Mstaten model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 2490 0 0 {name=l257 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 500 2520 0 0 {name=l258 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 540 2550 0 0 {name=l259 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 2520 0 0 {name=l260 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 780 2520 0 0 {name=Mstate_bp model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 2490 0 0 {name=l261 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 760 2520 0 0 {name=l262 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 800 2550 0 0 {name=l263 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 2520 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1040 2520 0 0 {name=Mstate_bn model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 2490 0 0 {name=l265 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 1020 2520 0 0 {name=l266 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1060 2550 0 0 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 2520 0 0 {name=l268 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1300 2520 0 0 {name=Mdelay_p model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 2490 0 0 {name=l269 sig_type=std_logic lab=delay_pu}
C {devices/lab_pin.sym} 1280 2520 0 0 {name=l270 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1320 2550 0 0 {name=l271 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 2520 0 0 {name=l272 sig_type=std_logic lab=vdd}
T {1 fin into Cdelay: late follows state after the blanking time} 1325 2560 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 2680 0 0 {name=Mdelay_ep model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2650 0 0 {name=l273 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} -20 2680 0 0 {name=l274 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} 20 2710 0 0 {name=l275 sig_type=std_logic lab=delay_pu}
C {devices/lab_pin.sym} 20 2680 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 260 2680 0 0 {name=Mdelay_en model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 2650 0 0 {name=l277 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 240 2680 0 0 {name=l278 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 280 2710 0 0 {name=l279 sig_type=std_logic lab=delay_pd}
C {devices/lab_pin.sym} 280 2680 0 0 {name=l280 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 520 2680 0 0 {name=Mdelay_n model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 2650 0 0 {name=l281 sig_type=std_logic lab=delay_pd}
C {devices/lab_pin.sym} 500 2680 0 0 {name=l282 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 540 2710 0 0 {name=l283 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 2680 0 0 {name=l284 sig_type=std_logic lab=vss}
C {devices/cap.sym} 780 2680 0 0 {name=Cdelay value=2f}
C {devices/lab_pin.sym} 780 2650 0 0 {name=l285 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 780 2710 0 0 {name=l286 sig_type=std_logic lab=vss}
T {sets the self-timed blanking with track held high} 805 2720 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 2680 0 0 {name=Mforce_n model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 2650 0 0 {name=l287 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 1020 2680 0 0 {name=l288 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} 1060 2710 0 0 {name=l289 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 1060 2680 0 0 {name=l290 sig_type=std_logic lab=vss}
T {track low: late follows state, so blanking ends before the next window} 1065 2720 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1300 2680 0 0 {name=Mforce_p model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 2650 0 0 {name=l291 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 1280 2680 0 0 {name=l292 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1320 2710 0 0 {name=l293 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 1320 2680 0 0 {name=l294 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 0 2840 0 0 {name=Mlate_p model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2810 0 0 {name=l295 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} -20 2840 0 0 {name=l296 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 20 2870 0 0 {name=l297 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2840 0 0 {name=l298 sig_type=std_logic lab=vdd}
T {2 fins: a light load on slow keeps the blanking time} 25 2880 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 2840 0 0 {name=Mlate_n model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 2810 0 0 {name=l299 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 240 2840 0 0 {name=l300 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 280 2870 0 0 {name=l301 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 2840 0 0 {name=l302 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 520 2840 0 0 {name=Mlate_bp model=pmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 540 2810 0 0 {name=l303 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 500 2840 0 0 {name=l304 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 540 2870 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 2840 0 0 {name=l306 sig_type=std_logic lab=vdd}
T {8 fins: drive the hold tail's switches} 545 2880 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 2840 0 0 {name=Mlate_bn model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 800 2810 0 0 {name=l307 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 760 2840 0 0 {name=l308 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 800 2870 0 0 {name=l309 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 2840 0 0 {name=l310 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1040 2840 0 0 {name=Mlate_dp model=pmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 1060 2810 0 0 {name=l311 sig_type=std_logic lab=late_d}
C {devices/lab_pin.sym} 1020 2840 0 0 {name=l312 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 1060 2870 0 0 {name=l313 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 2840 0 0 {name=l314 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1300 2840 0 0 {name=Mlate_dn model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 1320 2810 0 0 {name=l315 sig_type=std_logic lab=late_d}
C {devices/lab_pin.sym} 1280 2840 0 0 {name=l316 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 1320 2870 0 0 {name=l317 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 2840 0 0 {name=l318 sig_type=std_logic lab=vss}
