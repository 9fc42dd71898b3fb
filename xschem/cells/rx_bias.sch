v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vcm}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=nbias}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {devices/nfet.sym} 0 600 0 0 {name=Mref model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 20 570 0 0 {name=l1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 600 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 630 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l4 sig_type=std_logic lab=vss}
T {16 fins at 40 uA: the comparator tails run at 2.5 uA a fin, so their Vdsat is low enough for ss} 25 640 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 600 0 0 {name=Mwide model=nmos_lvt l=20n nfin=128}
C {devices/lab_pin.sym} 280 570 0 0 {name=l5 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 240 600 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 280 630 0 0 {name=l7 sig_type=std_logic lab=ref_src}
C {devices/lab_pin.sym} 280 600 0 0 {name=l8 sig_type=std_logic lab=vss}
T {128 fins: beta-multiplier ratio of 8} 285 640 0 0 0.15 0.15 {}
C {devices/res.sym} 520 600 0 0 {name=Rref value=2.0k}
C {devices/lab_pin.sym} 520 570 0 0 {name=l9 sig_type=std_logic lab=ref_src}
C {devices/lab_pin.sym} 520 630 0 0 {name=l10 sig_type=std_logic lab=vss}
T {sets 40 uA in weak inversion, so nbias charges fast at power-up} 545 640 0 0 0.15 0.15 {}
C {devices/pfet.sym} 780 600 0 0 {name=Mload_d model=pmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 800 570 0 0 {name=l11 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 760 600 0 0 {name=l12 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 800 630 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 600 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {mirror, 16 fins: saturated at ss} 805 640 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 600 0 0 {name=Mload_o model=pmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l15 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l16 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/res.sym} 0 760 0 0 {name=Rstart value=100k}
C {devices/lab_pin.sym} 0 730 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 790 0 0 {name=l30 sig_type=std_logic lab=start}
T {weak pull-up, 6 uA} 25 800 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 760 0 0 {name=Mstart_sense model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 280 730 0 0 {name=l31 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 240 760 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 280 790 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 760 0 0 {name=l34 sig_type=std_logic lab=vss}
T {lvt, 4 fins: turns the kick off once nbias is near its point, which sits low at 2.5 uA a fin} 285 800 0 0 0.15 0.15 {}
C {devices/nfet.sym} 520 760 0 0 {name=Mstart_kick model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 730 0 0 {name=l35 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 500 760 0 0 {name=l36 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 540 790 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 760 0 0 {name=l38 sig_type=std_logic lab=vss}
T {turns the mirror on from zero current} 545 800 0 0 0.15 0.15 {}
C {devices/cap.sym} 780 760 0 0 {name=Cnbias value=50f}
C {devices/lab_pin.sym} 780 730 0 0 {name=l39 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 780 790 0 0 {name=l40 sig_type=std_logic lab=vss}
T {holds nbias against tail kick} 805 800 0 0 0.15 0.15 {}
C {devices/res.sym} 1300 600 0 0 {name=Rcm_up value=2.7k}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l20 sig_type=std_logic lab=vcm}
T {divider: 57 uA, 2.1 kohm source} 1325 640 0 0 0.15 0.15 {}
C {devices/res.sym} 1560 600 0 0 {name=Rcm_down value=9k}
C {devices/lab_pin.sym} 1560 570 0 0 {name=l23 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1560 630 0 0 {name=l24 sig_type=std_logic lab=vss}
T {vcm at 0.77 vdd: lifts the input tail out of triode at ss} 1585 640 0 0 0.15 0.15 {}
C {devices/cap.sym} 1040 760 0 0 {name=Cvcm value=260f}
C {devices/lab_pin.sym} 1040 730 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 790 0 0 {name=l42 sig_type=std_logic lab=vcm}
T {to vdd: with the coil and input capacitance to vss it matches the divider ratio, so vcm follows the supply ramp} 1065 800 0 0 0.15 0.15 {}
