v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=ck}
C {devices/lab_pin.sym} -400 0 0 1 {name=lp1 lab=ck}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=q}
C {devices/lab_pin.sym} -400 40 0 1 {name=lp2 lab=q}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=qb}
C {devices/lab_pin.sym} -400 80 0 1 {name=lp3 lab=qb}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/lab_pin.sym} -400 120 0 1 {name=lp4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {devices/lab_pin.sym} -400 160 0 1 {name=lp5 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=Mckn_p model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ckn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {local clock phases, so that both transmission gates switch on matched edges} 90 20 0 0 0.15 0.15 {}
C {devices/nfet.sym} 420 0 0 0 {name=Mckn_n model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=ckn}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
C {devices/pfet.sym} 840 0 0 0 {name=Mckp_p model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=ckp}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=ckn}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
C {devices/nfet.sym} 1260 0 0 0 {name=Mckp_n model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=ckp}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=ckn}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
C {devices/nfet.sym} 1680 0 0 0 {name=Mmaster_in_n model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=master}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=ckn}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=slave}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {master, transparent while ck is low} 1770 20 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2100 0 0 0 {name=Mmaster_in_p model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=master}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=ckp}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=slave}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdd}
C {devices/pfet.sym} 0 220 0 0 {name=Mmaster_inv_p model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 lab=master_b}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=master}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 lab=vdd}
C {devices/nfet.sym} 420 220 0 0 {name=Mmaster_inv_n model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 190 0 1 {name=l29 lab=master_b}
C {devices/lab_pin.sym} 400 220 0 0 {name=l30 lab=master}
C {devices/lab_pin.sym} 440 250 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 440 220 0 1 {name=l32 lab=vss}
C {devices/pfet.sym} 840 220 0 0 {name=Mmaster_fb_p model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 190 0 1 {name=l33 lab=master_fp}
C {devices/lab_pin.sym} 820 220 0 0 {name=l34 lab=master_b}
C {devices/lab_pin.sym} 860 250 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 860 220 0 1 {name=l36 lab=vdd}
T {keeper, on while ck is high} 930 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1260 220 0 0 {name=Mmaster_hold_p model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l37 lab=master}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l38 lab=ckn}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l39 lab=master_fp}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l40 lab=vdd}
C {devices/nfet.sym} 1680 220 0 0 {name=Mmaster_hold_n model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l41 lab=master}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l42 lab=ckp}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l43 lab=master_fn}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l44 lab=vss}
C {devices/nfet.sym} 2100 220 0 0 {name=Mmaster_fb_n model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l45 lab=master_fn}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l46 lab=master_b}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l48 lab=vss}
C {devices/nfet.sym} 0 440 0 0 {name=Mslave_in_n model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 410 0 1 {name=l49 lab=slave}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=ckp}
C {devices/lab_pin.sym} 20 470 0 1 {name=l51 lab=master_b}
C {devices/lab_pin.sym} 20 440 0 1 {name=l52 lab=vss}
T {slave, transparent while ck is high} 90 460 0 0 0.15 0.15 {}
C {devices/pfet.sym} 420 440 0 0 {name=Mslave_in_p model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 410 0 1 {name=l53 lab=slave}
C {devices/lab_pin.sym} 400 440 0 0 {name=l54 lab=ckn}
C {devices/lab_pin.sym} 440 470 0 1 {name=l55 lab=master_b}
C {devices/lab_pin.sym} 440 440 0 1 {name=l56 lab=vdd}
C {devices/pfet.sym} 840 440 0 0 {name=Mslave_inv_p model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 410 0 1 {name=l57 lab=slave_b}
C {devices/lab_pin.sym} 820 440 0 0 {name=l58 lab=slave}
C {devices/lab_pin.sym} 860 470 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 860 440 0 1 {name=l60 lab=vdd}
C {devices/nfet.sym} 1260 440 0 0 {name=Mslave_inv_n model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l61 lab=slave_b}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l62 lab=slave}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l64 lab=vss}
C {devices/pfet.sym} 1680 440 0 0 {name=Mslave_fb_p model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l65 lab=slave_fp}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l66 lab=slave_b}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l68 lab=vdd}
T {keeper, on while ck is low} 1770 460 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2100 440 0 0 {name=Mslave_hold_p model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l69 lab=slave}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l70 lab=ckp}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l71 lab=slave_fp}
C {devices/lab_pin.sym} 2120 440 0 1 {name=l72 lab=vdd}
C {devices/nfet.sym} 0 660 0 0 {name=Mslave_hold_n model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l73 lab=slave}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 lab=ckn}
C {devices/lab_pin.sym} 20 690 0 1 {name=l75 lab=slave_fn}
C {devices/lab_pin.sym} 20 660 0 1 {name=l76 lab=vss}
C {devices/nfet.sym} 420 660 0 0 {name=Mslave_fb_n model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 630 0 1 {name=l77 lab=slave_fn}
C {devices/lab_pin.sym} 400 660 0 0 {name=l78 lab=slave_b}
C {devices/lab_pin.sym} 440 690 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 440 660 0 1 {name=l80 lab=vss}
C {devices/pfet.sym} 840 660 0 0 {name=Mdelay1_p model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 630 0 1 {name=l81 lab=delay1}
C {devices/lab_pin.sym} 820 660 0 0 {name=l82 lab=slave_b}
C {devices/lab_pin.sym} 860 690 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 860 660 0 1 {name=l84 lab=vdd}
T {delay chain, see timing note} 930 680 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1260 660 0 0 {name=Mdelay1_n model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l85 lab=delay1}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l86 lab=slave_b}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l88 lab=vss}
C {devices/pfet.sym} 1680 660 0 0 {name=Mdelay2_p model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l89 lab=delay2}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l90 lab=delay1}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l92 lab=vdd}
C {devices/nfet.sym} 2100 660 0 0 {name=Mdelay2_n model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l93 lab=delay2}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l94 lab=delay1}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2120 660 0 1 {name=l96 lab=vss}
C {devices/pfet.sym} 0 880 0 0 {name=Mdelay3_p model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 850 0 1 {name=l97 lab=qb}
C {devices/lab_pin.sym} -20 880 0 0 {name=l98 lab=delay2}
C {devices/lab_pin.sym} 20 910 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 880 0 1 {name=l100 lab=vdd}
T {2 fins: drives qb and the q stage} 90 900 0 0 0.15 0.15 {}
C {devices/nfet.sym} 420 880 0 0 {name=Mdelay3_n model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 440 850 0 1 {name=l101 lab=qb}
C {devices/lab_pin.sym} 400 880 0 0 {name=l102 lab=delay2}
C {devices/lab_pin.sym} 440 910 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 440 880 0 1 {name=l104 lab=vss}
C {devices/pfet.sym} 840 880 0 0 {name=Mdelay4_p model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 860 850 0 1 {name=l105 lab=q}
C {devices/lab_pin.sym} 820 880 0 0 {name=l106 lab=qb}
C {devices/lab_pin.sym} 860 910 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 860 880 0 1 {name=l108 lab=vdd}
T {4 fins: drives the flip-flop clocks of a lane} 930 900 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1260 880 0 0 {name=Mdelay4_n model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l109 lab=q}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l110 lab=qb}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l112 lab=vss}
T {Timing note: q follows the rising edge of ck by about 68 ps at tt (97 at ss, 51 at ff, with the lane's loads) on purpose. The demultiplexer samples de and do on the edges of ck2, so each ck2 edge must land between the even and the odd sampler transitions, which are half a UI apart. Every node is driven, or held by its keeper, in both phases of ck, so the divider keeps counting with wire loads doubled. No reset is needed, because either starting state divides.} -400 -260 0 0 0.3 0.3 {}
C {devices/cap.sym} 0 1100 0 0 {name=Cdelay1 value=0.8f}
C {devices/lab_pin.sym} 0 1070 0 1 {name=lc0p lab=delay1}
C {devices/lab_pin.sym} 0 1130 0 1 {name=lc0m lab=vss}
T {0.8f: sets the ck to q delay} 30 1110 0 0 0.15 0.15 {}
