v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -700 -370 0 0 {name=p2 lab=inn}
C {iopin.sym} -700 -340 0 0 {name=p3 lab=outp}
C {iopin.sym} -700 -310 0 0 {name=p4 lab=outn}
C {iopin.sym} -700 -280 0 0 {name=p5 lab=ib}
C {iopin.sym} -700 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -220 0 0 {name=p7 lab=vss}
T {PORTS} -700 -480 0 0 0.25 0.25 {}
T {FOLLOWERS} -300 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=MF1 l=0.13u w=220u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -300 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 -270 0 1 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} -180 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {MF1 220u/0.13u ng=22
about 5.5 uA/um. Its gate is most of the
load on VGA stage 2. 200 um gave the chain
1% more bandwidth at maximum gain but left
the sinks 0.09 V at ss_cold} -140 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MF2 l=0.13u w=220u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -270 0 1 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {MF2 220u/0.13u ng=22
matches MF1} 360 -320 0 0 0.25 0.25 {}
T {SINKS AND BIAS} -300 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MS1 l=0.5u w=640u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} -220 0 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} -180 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {MS1 640u/0.5u ng=32
about 1 mA. L = 0.5 um for output
resistance, 1.6 uA/um for Vds at the peak} -140 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MS2 l=0.5u w=640u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MS2 640u/0.5u ng=32
matches MS1} 360 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MR l=0.5u w=27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=ib}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MR 27u/0.5u ng=1
diode for the 50 uA from ib. Sinks at
24 x MR, about 1.2 mA, for the output pole
into 200 fF. More current lowers the
output and the Vds of MS1 at 1.08 V} 860 -20 0 0 0.25 0.25 {}
T {DC LEVELS (1.08 V at ss_cold and ss_hot, 1.2 V at tt, 1.32 V at ff_cold)
inp, inn    0.72 to 0.77 V at 1.08 V, 0.85 V at tt, 0.99 V at ff_cold (VGA stage 2 outputs)
outp, outn  0.23 V at ss_cold, 0.24 V at ss_hot, 0.37 V at tt, 0.51 V at ff_cold
ib          0.27 to 0.35 V
Sink current 0.93 mA at ss_cold, 1.06 mA at ss_hot, 1.25 mA at tt, 1.50 mA at ff_cold} -700 200 0 0 0.3 0.3 {}
