v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 200 -80 200 -80 -20 {}
T {vga_stage2} -70 -45 0 0 0.25 0.25 {}
T {@name} -70 -65 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=inout}
L 7 -100 0 -80 0 {}
T {inp} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=inout}
L 7 -100 20 -80 20 {}
T {inn} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=outp dir=inout}
L 7 -100 40 -80 40 {}
T {outp} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=outn dir=inout}
L 7 -100 60 -80 60 {}
T {outn} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=sref dir=inout}
L 7 -100 80 -80 80 {}
T {sref} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ictl dir=inout}
L 7 -100 100 -80 100 {}
T {ictl} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ib dir=inout}
L 7 -100 120 -80 120 {}
T {ib} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vdd dir=inout}
L 7 -100 140 -80 140 {}
T {vdd} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vss dir=inout}
L 7 -100 160 -80 160 {}
T {vss} -75 154 0 0 0.15 0.15 {}
