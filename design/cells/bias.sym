v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=ibias dir=inout}
L 7 -100 -70 -80 -70 {}
T {ibias} -75 -77 0 0 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=ib_gm dir=inout}
L 7 80 -70 100 -70 {}
T {ib_gm} 75 -77 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=ib_vga1 dir=inout}
L 7 80 -50 100 -50 {}
T {ib_vga1} 75 -57 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=ib_vga2 dir=inout}
L 7 80 -30 100 -30 {}
T {ib_vga2} 75 -37 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=ib_buf dir=inout}
L 7 80 -10 100 -10 {}
T {ib_buf} 75 -17 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=ib_fol1 dir=inout}
L 7 80 10 100 10 {}
T {ib_fol1} 75 3 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=ib_fol2 dir=inout}
L 7 80 30 100 30 {}
T {ib_fol2} 75 23 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=ib_err dir=inout}
L 7 80 50 100 50 {}
T {ib_err} 75 43 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=vref dir=inout}
L 7 80 70 100 70 {}
T {vref} 75 63 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=ib_ctl dir=inout}
L 7 80 90 100 90 {}
T {ib_ctl} 75 83 0 1 0.2 0.2 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vdd dir=inout}
L 7 -40 -120 -40 -100 {}
T {vdd} -35 -95 0 0 0.2 0.2 {}
B 5 -42.5 117.5 -37.5 122.5 {name=vss dir=inout}
L 7 -40 100 -40 120 {}
T {vss} -35 80 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} -80 -140 0 0 0.2 0.2 {}
