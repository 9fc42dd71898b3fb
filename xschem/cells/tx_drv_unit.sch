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
C {devices/pfet.sym} 420 0 0 0 {name=Mpgate_off_d model=pmos_slvt l=20n nfin="'14*weight'"}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l14 lab=pgate}
C {devices/lab_pin.sym} 400 0 0 0 {name=l15 lab=d}
C {devices/lab_pin.sym} 440 30 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l17 lab=vdd}
T {14 fins per weight: fast PMOS turn-off, ahead of the NMOS turn-on} 510 20 0 0 0.15 0.15 {}
C {devices/pfet.sym} 420 120 0 0 {name=Mpgate_off_e model=pmos_slvt l=20n nfin="'14*weight'"}
C {devices/lab_pin.sym} 440 90 0 1 {name=l18 lab=pgate}
C {devices/lab_pin.sym} 400 120 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} 440 150 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 440 120 0 1 {name=l21 lab=vdd}
T {holds the PMOS off while disabled} 510 140 0 0 0.15 0.15 {}
C {devices/nfet.sym} 420 240 0 0 {name=Mpgate_on_d model=nmos_slvt l=20n nfin="'20*weight'"}
C {devices/lab_pin.sym} 440 210 0 1 {name=l22 lab=pgate}
C {devices/lab_pin.sym} 400 240 0 0 {name=l23 lab=d}
C {devices/lab_pin.sym} 440 270 0 1 {name=l24 lab=pstack}
C {devices/lab_pin.sym} 440 240 0 1 {name=l25 lab=vss}
T {20 fins per weight, stacked: PMOS turns on slower than the NMOS turns off, to keep crowbar current small} 510 260 0 0 0.15 0.15 {}
C {devices/nfet.sym} 420 360 0 0 {name=Mpgate_on_e model=nmos_slvt l=20n nfin="'20*weight'"}
C {devices/lab_pin.sym} 440 330 0 1 {name=l26 lab=pstack}
C {devices/lab_pin.sym} 400 360 0 0 {name=l27 lab=en}
C {devices/lab_pin.sym} 440 390 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 440 360 0 1 {name=l29 lab=vss}
C {devices/pfet.sym} 420 600 0 0 {name=Mngate_on_d model=pmos_slvt l=20n nfin="'20*weight'"}
C {devices/lab_pin.sym} 440 570 0 1 {name=l30 lab=ngate}
C {devices/lab_pin.sym} 400 600 0 0 {name=l31 lab=d}
C {devices/lab_pin.sym} 440 630 0 1 {name=l32 lab=nstack}
C {devices/lab_pin.sym} 440 600 0 1 {name=l33 lab=vdd}
T {20 fins per weight, stacked: NMOS turn-on matched to the PMOS one} 510 620 0 0 0.15 0.15 {}
C {devices/pfet.sym} 420 720 0 0 {name=Mngate_on_e model=pmos_slvt l=20n nfin="'20*weight'"}
C {devices/lab_pin.sym} 440 690 0 1 {name=l34 lab=nstack}
C {devices/lab_pin.sym} 400 720 0 0 {name=l35 lab=enable_b}
C {devices/lab_pin.sym} 440 750 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 440 720 0 1 {name=l37 lab=vdd}
C {devices/nfet.sym} 420 840 0 0 {name=Mngate_off_d model=nmos_slvt l=20n nfin="'14*weight'"}
C {devices/lab_pin.sym} 440 810 0 1 {name=l38 lab=ngate}
C {devices/lab_pin.sym} 400 840 0 0 {name=l39 lab=d}
C {devices/lab_pin.sym} 440 870 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 440 840 0 1 {name=l41 lab=vss}
T {14 fins per weight: fast NMOS turn-off, ahead of the PMOS turn-on} 510 860 0 0 0.15 0.15 {}
C {devices/nfet.sym} 420 960 0 0 {name=Mngate_off_e model=nmos_slvt l=20n nfin="'14*weight'"}
C {devices/lab_pin.sym} 440 930 0 1 {name=l42 lab=ngate}
C {devices/lab_pin.sym} 400 960 0 0 {name=l43 lab=enable_b}
C {devices/lab_pin.sym} 440 990 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 440 960 0 1 {name=l45 lab=vss}
T {holds the NMOS off while disabled} 510 980 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 300 0 0 {name=Mout_p model=pmos_slvt l=20n nfin="'80*weight'"}
C {devices/lab_pin.sym} 860 270 0 1 {name=l46 lab=drive}
C {devices/lab_pin.sym} 820 300 0 0 {name=l47 lab=pgate}
C {devices/lab_pin.sym} 860 330 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 860 300 0 1 {name=l49 lab=vdd}
T {80 fins per weight: carries 0.11 A at weight 63 on the slow corner with the coil voltage near VDD} 930 320 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 420 0 0 {name=Mout_n model=nmos_slvt l=20n nfin="'64*weight'"}
C {devices/lab_pin.sym} 860 390 0 1 {name=l50 lab=drive}
C {devices/lab_pin.sym} 820 420 0 0 {name=l51 lab=ngate}
C {devices/lab_pin.sym} 860 450 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 860 420 0 1 {name=l53 lab=vss}
T {64 fins per weight: fewer than the PMOS, whose fins are weaker} 930 440 0 0 0.15 0.15 {}
C {devices/res.sym} 1260 300 0 0 {name=Rseries value=120/weight}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l54 lab=drive}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l55 lab=series}
T {120 ohm / weight: 1.9 ohm at weight 63 damps the coil against Cseries, so that the second lobe is one low slope with no undershoot} 1350 320 0 0 0.15 0.15 {}
C {devices/cap.sym} 1260 420 0 0 {name=Cseries value=350f*weight}
C {devices/lab_pin.sym} 1260 390 0 1 {name=l56 lab=series}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l57 lab=coil}
T {350 fF x weight: 22 pF at weight 63, so that the damped current decays slowly and its second lobe stays low} 1350 440 0 0 0.15 0.15 {}
C {devices/cap.sym} 1900 300 0 0 {name=Cspeed value=50f*weight}
C {devices/lab_pin.sym} 1900 270 0 1 {name=l58 lab=drive}
C {devices/lab_pin.sym} 1900 330 0 1 {name=l59 lab=series}
T {50 fF x weight across Rseries (6 ps): passes the edge, so the first lobe keeps its peak and its area} 1990 320 0 0 0.15 0.15 {}
T {The NAND and NOR drive the output gates directly, so d carries 68 fins per weight and the shared buffer in tx_drv is sized for it} 420 1100 0 0 0.15 0.15 {}
