v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=w dir=inout}
L 4 -80 0 -60 0 {}
T {w} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ta dir=inout}
L 4 -80 20 -60 20 {}
T {ta} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=tb dir=inout}
L 4 -80 40 -60 40 {}
T {tb} -55 34 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=u dir=inout}
L 4 80 0 60 0 {}
T {u} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
L 4 80 20 60 20 {}
T {vdd} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 4 80 40 60 40 {}
T {vss} 55 34 0 1 0.15 0.15 {}
T {clk_pi_slice} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 -60 0 0 0.2 0.2 {}
