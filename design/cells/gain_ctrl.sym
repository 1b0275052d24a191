v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
T {gain_ctrl} -70 -45 0 0 0.25 0.25 {}
T {@name} -70 -65 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vgain dir=inout}
L 7 -100 0 -80 0 {}
T {vgain} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ictl1 dir=inout}
L 7 -100 20 -80 20 {}
T {ictl1} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ictl2 dir=inout}
L 7 -100 40 -80 40 {}
T {ictl2} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ib dir=inout}
L 7 -100 60 -80 60 {}
T {ib} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vdd dir=inout}
L 7 -100 80 -80 80 {}
T {vdd} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vss dir=inout}
L 7 -100 100 -80 100 {}
T {vss} -75 94 0 0 0.15 0.15 {}
