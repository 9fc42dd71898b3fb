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
C {devices/pfet.sym} 0 0 0 0 {name=Mfirst_d model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=first_stack}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=toggle}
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
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=toggle}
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
T {3 fins: second falls fast, which keeps the toggle dip short} 1770 20 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2100 0 0 0 {name=Meval_ck model=nmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=second_stack}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
C {devices/pfet.sym} 0 220 0 0 {name=Mout_p model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 lab=toggle}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=second}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 lab=vdd}
T {1 fin: output stage, floats while ck is low} 90 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 420 220 0 0 {name=Mout_ck model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 190 0 1 {name=l29 lab=toggle}
C {devices/lab_pin.sym} 400 220 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 440 250 0 1 {name=l31 lab=out_stack}
C {devices/lab_pin.sym} 440 220 0 1 {name=l32 lab=vss}
T {ck next to toggle to avoid charge sharing} 510 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 220 0 0 {name=Mout_n model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 190 0 1 {name=l33 lab=out_stack}
C {devices/lab_pin.sym} 820 220 0 0 {name=l34 lab=second}
C {devices/lab_pin.sym} 860 250 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 860 220 0 1 {name=l36 lab=vss}
C {devices/nfet.sym} 1260 220 0 0 {name=Mdelay1_n model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l37 lab=delay1}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l38 lab=toggle}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l40 lab=vss}
T {delay chain, see timing note} 1350 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1680 220 0 0 {name=Mdelay1_p model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l41 lab=delay1}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l42 lab=toggle}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l44 lab=vdd}
C {devices/nfet.sym} 2100 220 0 0 {name=Mdelay2_n model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l45 lab=delay2}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l46 lab=delay1}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l48 lab=vss}
C {devices/pfet.sym} 0 440 0 0 {name=Mdelay2_p model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 410 0 1 {name=l49 lab=delay2}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=delay1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 440 0 1 {name=l52 lab=vdd}
C {devices/nfet.sym} 420 440 0 0 {name=Mdelay3_n model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 440 410 0 1 {name=l53 lab=qb}
C {devices/lab_pin.sym} 400 440 0 0 {name=l54 lab=delay2}
C {devices/lab_pin.sym} 440 470 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 440 440 0 1 {name=l56 lab=vss}
T {2 fins: drives qb and the q stage} 510 460 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 440 0 0 {name=Mdelay3_p model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 860 410 0 1 {name=l57 lab=qb}
C {devices/lab_pin.sym} 820 440 0 0 {name=l58 lab=delay2}
C {devices/lab_pin.sym} 860 470 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 860 440 0 1 {name=l60 lab=vdd}
C {devices/nfet.sym} 1260 440 0 0 {name=Mdelay4_n model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l61 lab=q}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l62 lab=qb}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l64 lab=vss}
T {4 fins: drives the flip-flop clocks of a lane} 1350 460 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1680 440 0 0 {name=Mdelay4_p model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l65 lab=q}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l66 lab=qb}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l68 lab=vdd}
T {Timing note: q follows the rising edge of ck by about 76 ps at tt (110 at ss, 55 at ff) on purpose. The demultiplexer samples de and do on the edges of ck2, so each ck2 edge must land between the even and the odd sampler transitions, which are half a UI apart. No reset is needed because every node is driven or precharged once a clock period.} -400 -260 0 0 0.3 0.3 {}
C {devices/cap.sym} 0 760 0 0 {name=Cdelay1 value=1.5f}
C {devices/lab_pin.sym} 0 730 0 1 {name=lc0p lab=delay1}
C {devices/lab_pin.sym} 0 790 0 1 {name=lc0m lab=vss}
T {1.5f: sets the ck to q delay} 30 770 0 0 0.15 0.15 {}
