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
C {devices/nfet.sym} 0 0 0 0 {name=Mdin model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=db}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {2 fins: complement of d for the input pair} 90 20 0 0 0.15 0.15 {}
C {devices/pfet.sym} 420 0 0 0 {name=Mdip model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=db}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=d}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
C {devices/nfet.sym} 840 0 0 0 {name=Mtail model=nmos_rvt l=20n nfin=6}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=ck}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {6 fins: tail sets decision speed and ck load} 930 20 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1260 0 0 0 {name=Min1 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=x1}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {4 fins: input pair, matched} 1350 20 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1680 0 0 0 {name=Min2 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=x2}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=db}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
C {devices/nfet.sym} 2100 0 0 0 {name=Mlat1 model=nmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=sa}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=sb}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=x1}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
T {3 fins: cross-coupled pair} 2190 20 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 220 0 0 {name=Mlat2 model=nmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 lab=sb}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=sa}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=x2}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 lab=vss}
C {devices/pfet.sym} 420 220 0 0 {name=Mlat3 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 440 190 0 1 {name=l29 lab=sa}
C {devices/lab_pin.sym} 400 220 0 0 {name=l30 lab=sb}
C {devices/lab_pin.sym} 440 250 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 440 220 0 1 {name=l32 lab=vdd}
T {2 fins: regeneration pull-up} 510 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 220 0 0 {name=Mlat4 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 860 190 0 1 {name=l33 lab=sb}
C {devices/lab_pin.sym} 820 220 0 0 {name=l34 lab=sa}
C {devices/lab_pin.sym} 860 250 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 860 220 0 1 {name=l36 lab=vdd}
C {devices/pfet.sym} 1260 220 0 0 {name=Mpre1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l37 lab=sa}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l38 lab=ck}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l40 lab=vdd}
T {2 fins: precharge in 125 ps} 1350 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1680 220 0 0 {name=Mpre2 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l41 lab=sb}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l42 lab=ck}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l44 lab=vdd}
C {devices/pfet.sym} 2100 220 0 0 {name=Mpre3 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l45 lab=x1}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l46 lab=ck}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l48 lab=vdd}
T {1 fin: clears x1 x2 to avoid memory} 2190 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 440 0 0 {name=Mpre4 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 410 0 1 {name=l49 lab=x2}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=ck}
C {devices/lab_pin.sym} 20 470 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 440 0 1 {name=l52 lab=vdd}
C {devices/pfet.sym} 420 440 0 0 {name=Mqp model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 440 410 0 1 {name=l53 lab=q}
C {devices/lab_pin.sym} 400 440 0 0 {name=l54 lab=sa}
C {devices/lab_pin.sym} 440 470 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 440 440 0 1 {name=l56 lab=vdd}
T {2 fins: q pulled up straight from sa} 510 460 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 440 0 0 {name=Mqn model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 860 410 0 1 {name=l57 lab=q}
C {devices/lab_pin.sym} 820 440 0 0 {name=l58 lab=rb}
C {devices/lab_pin.sym} 860 470 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 860 440 0 1 {name=l60 lab=vss}
C {devices/pfet.sym} 1260 440 0 0 {name=Mqbp model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l61 lab=qb}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l62 lab=sb}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l64 lab=vdd}
C {devices/nfet.sym} 1680 440 0 0 {name=Mqbn model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l65 lab=qb}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l66 lab=ra}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l68 lab=vss}
C {devices/nfet.sym} 2100 440 0 0 {name=Mran model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l69 lab=ra}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l70 lab=sa}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2120 440 0 1 {name=l72 lab=vss}
T {1 fin: pull-down drive for qb} 2190 460 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 660 0 0 {name=Mrap model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l73 lab=ra}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 lab=sa}
C {devices/lab_pin.sym} 20 690 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 20 660 0 1 {name=l76 lab=vdd}
C {devices/nfet.sym} 420 660 0 0 {name=Mrbn model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 630 0 1 {name=l77 lab=rb}
C {devices/lab_pin.sym} 400 660 0 0 {name=l78 lab=sb}
C {devices/lab_pin.sym} 440 690 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 440 660 0 1 {name=l80 lab=vss}
C {devices/pfet.sym} 840 660 0 0 {name=Mrbp model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 630 0 1 {name=l81 lab=rb}
C {devices/lab_pin.sym} 820 660 0 0 {name=l82 lab=sb}
C {devices/lab_pin.sym} 860 690 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 860 660 0 1 {name=l84 lab=vdd}
C {devices/nfet.sym} 1260 660 0 0 {name=Mkqn model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l85 lab=q}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l86 lab=qb}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l88 lab=vss}
T {1 fin keepers: hold q while sa and sb precharge} 1350 680 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1680 660 0 0 {name=Mkqp model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l89 lab=q}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l92 lab=vdd}
C {devices/nfet.sym} 2100 660 0 0 {name=Mkqbn model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l93 lab=qb}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l94 lab=q}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2120 660 0 1 {name=l96 lab=vss}
C {devices/pfet.sym} 0 880 0 0 {name=Mkqbp model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 850 0 1 {name=l97 lab=qb}
C {devices/lab_pin.sym} -20 880 0 0 {name=l98 lab=q}
C {devices/lab_pin.sym} 20 910 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 880 0 1 {name=l100 lab=vdd}
T {StrongARM sense amplifier on the rising edge of ck, precharged while ck is low. The set-reset stage drives q straight from sa and through rb from sb, and its keepers hold q for the whole period.} -400 -200 0 0 0.3 0.3 {}
