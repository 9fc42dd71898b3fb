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
C {devices/nfet.sym} 0 600 0 0 {name=Mcore_ref model=nmos_lvt l=20n nfin=64}
C {devices/lab_pin.sym} 20 570 0 0 {name=l1 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} -20 600 0 0 {name=l2 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 20 630 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l4 sig_type=std_logic lab=vss}
T {beta-multiplier core: its current follows temperature over resistance, which keeps every latch gain over the corners} 25 640 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 600 0 0 {name=Mcore_wide model=nmos_lvt l=20n nfin=512}
C {devices/lab_pin.sym} 280 570 0 0 {name=l5 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 240 600 0 0 {name=l6 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 280 630 0 0 {name=l7 sig_type=std_logic lab=ref_src}
C {devices/lab_pin.sym} 280 600 0 0 {name=l8 sig_type=std_logic lab=vss}
T {512 fins: ratio of 8} 285 640 0 0 0.15 0.15 {}
C {devices/res.sym} 520 600 0 0 {name=Rref value=1.95k}
C {devices/lab_pin.sym} 520 570 0 0 {name=l9 sig_type=std_logic lab=ref_src}
C {devices/lab_pin.sym} 520 630 0 0 {name=l10 sig_type=std_logic lab=vss}
T {sets the core current, mirrored four times into nbias} 545 640 0 0 0.15 0.15 {}
C {devices/pfet.sym} 780 600 0 0 {name=Mload_d model=pmos_rvt l=20n nfin=1024}
C {devices/lab_pin.sym} 800 570 0 0 {name=l11 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 760 600 0 0 {name=l12 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 800 630 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 600 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {1024 fins rvt: small mismatch in weak inversion, and its Vds still clears Vdsat at ss} 805 640 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 600 0 0 {name=Mload_o model=pmos_rvt l=20n nfin=1024}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l15 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l16 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1300 600 0 0 {name=Mcopy model=pmos_rvt l=20n nfin=4096}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l19 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l20 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {four times the core current into the reference diode} 1325 640 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 760 0 0 {name=Mref model=nmos_lvt l=20n nfin=64}
C {devices/lab_pin.sym} 20 730 0 0 {name=l23 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 760 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 790 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 760 0 0 {name=l26 sig_type=std_logic lab=vss}
T {64 fins at about 3 uA a fin: the tails mirror it, and its mismatch moves them by about 5 % a sigma} 25 800 0 0 0.15 0.15 {}
C {devices/res.sym} 260 760 0 0 {name=Rstart value=300k}
C {devices/lab_pin.sym} 260 730 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 790 0 0 {name=l28 sig_type=std_logic lab=start}
T {weak pull-up} 285 800 0 0 0.15 0.15 {}
C {devices/nfet.sym} 520 760 0 0 {name=Mstart_sense model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 540 730 0 0 {name=l29 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 500 760 0 0 {name=l30 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 540 790 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 760 0 0 {name=l32 sig_type=std_logic lab=vss}
T {16 fins: turns the kick fully off once the core runs} 545 800 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 760 0 0 {name=Mstart_kick model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 800 730 0 0 {name=l33 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 760 760 0 0 {name=l34 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 800 790 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 760 0 0 {name=l36 sig_type=std_logic lab=vss}
T {turns the mirror on from zero current} 805 800 0 0 0.15 0.15 {}
C {devices/cap.sym} 1040 760 0 0 {name=Cnbias value=50f}
C {devices/lab_pin.sym} 1040 730 0 0 {name=l37 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1040 790 0 0 {name=l38 sig_type=std_logic lab=vss}
T {holds nbias against tail kick} 1065 800 0 0 0.15 0.15 {}
C {devices/res.sym} 1300 760 0 0 {name=Rcm_up value=2.7k}
C {devices/lab_pin.sym} 1300 730 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 790 0 0 {name=l40 sig_type=std_logic lab=vcm}
T {divider: 57 uA, 2.1 kohm source} 1325 800 0 0 0.15 0.15 {}
C {devices/res.sym} 0 920 0 0 {name=Rcm_down value=9k}
C {devices/lab_pin.sym} 0 890 0 0 {name=l41 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 950 0 0 {name=l42 sig_type=std_logic lab=vss}
T {vcm at 0.77 vdd: the linear stage's tails keep their headroom at ss} 25 960 0 0 0.15 0.15 {}
C {devices/cap.sym} 260 920 0 0 {name=Cvcm value=260f}
C {devices/lab_pin.sym} 260 890 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 950 0 0 {name=l44 sig_type=std_logic lab=vcm}
T {to vdd: with the coil and input capacitance to vss it matches the divider ratio, so vcm follows the supply ramp} 285 960 0 0 0.15 0.15 {}
