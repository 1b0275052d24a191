v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -900 -680 0 0 0.25 0.25 {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=inp}
C {iopin.sym} -900 -570 0 0 {name=p2 lab=inn}
C {iopin.sym} -900 -540 0 0 {name=p3 lab=outp}
C {iopin.sym} -900 -510 0 0 {name=p4 lab=outn}
C {iopin.sym} -900 -480 0 0 {name=p5 lab=sref}
C {iopin.sym} -900 -450 0 0 {name=p6 lab=ictl}
C {iopin.sym} -900 -420 0 0 {name=p7 lab=ib}
C {iopin.sym} -900 -390 0 0 {name=p8 lab=vdd}
C {iopin.sym} -900 -360 0 0 {name=p9 lab=vss}
T {LOADS AND BLEEDERS} -400 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -300 -560 0 0 {name=RL1 w=4e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -590 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 -530 0 1 {name=l2 sig_type=std_logic lab=outp}
T {RL1 rppd 4e-6/10e-6
about 670 Ohm (600 to 730). Sets the gain
with gm. Its drop is Vsg(MB1) - Vgs(MF)} -260 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -560 0 0 {name=RL2 w=4e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -590 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -530 0 1 {name=l4 sig_type=std_logic lab=outn}
T {RL2 rppd 4e-6/10e-6
matches RL1} 140 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -560 0 0 {name=MB1 l=0.3u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -590 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -560 0 0 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 -530 0 1 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 -560 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {MB1 100u/0.3u ng=10
bleeder, 0.5 to 1.2 mA, so RL can be
large. Narrow for less drain capacitance:
at 106 um the upper corner at maximum
gain was 0.8 to 0.9% lower at every
corner run} 560 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -560 0 0 {name=MB2 l=0.3u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -590 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -560 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 920 -530 0 1 {name=l11 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 -560 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {MB2 100u/0.3u ng=10
matches MB1} 960 -580 0 0 0.2 0.2 {}
T {COMMON-MODE BIAS OF THE BLEEDERS} -400 -460 0 0 0.25 0.25 {}
T {RC1 and RC2 average the outputs on cm and carry no DC current. MF shifts cm down by its own Vgs onto pb,
so each bleeder is a current source for the difference and a diode for the common mode, and its
Vsd is Vsg(MB) - Vgs(MF). Both move with threshold over process and temperature. A shift set by a
sink current through rhigh followed the absolute rhigh value instead and put the bleeders in triode
at ff, -20 C with high resistors.} -400 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 -300 0 0 {name=RC1 w=0.5e-6 l=7.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -330 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} -300 -270 0 1 {name=l14 sig_type=std_logic lab=cm}
T {RC1 rhigh 0.5e-6/7.5e-6
about 25 kOhm, 4% of the load} -260 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 -300 0 0 {name=RC2 w=0.5e-6 l=7.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -330 0 1 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 -270 0 1 {name=l16 sig_type=std_logic lab=cm}
T {RC2 rhigh 0.5e-6/7.5e-6
matches RC1} 140 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MF l=0.5u w=150u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -300 0 0 {name=l70 sig_type=std_logic lab=cm}
C {lab_pin.sym} 520 -270 0 1 {name=l71 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 -300 0 1 {name=l72 sig_type=std_logic lab=vss}
T {MF 150u/0.5u ng=15
about 20 uA, under threshold. L = 0.5 um has a lower
threshold than 0.13 um. The bleeders' room is Vth(MB)
less Vgs(MF), so MF is wide: at 100 um the bleeders
reached triode on the tone at ff_cold (HD3 -28.7 dBc
at 500 mVpp), at 200 um the minimum gain at ss_hot
rose to 58.1 dBOhm} 560 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MS l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 -300 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 -270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MS 8u/0.5u ng=1
MR x 0.4, about 20 uA for MF. Less current
raises Vsd of the bleeders and lowers the
buffer output and the Vds of its sinks} 960 -320 0 0 0.2 0.2 {}
T {CROSS-COUPLED PEAKING BLEEDERS} -400 -160 0 0 0.25 0.25 {}
T {Each gate follows the opposite output above about 1 GHz, so the pair adds a negative
conductance there and acts as shunt peaking. At DC the gates sit on pb.} -400 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -40 0 0 {name=MX1 l=0.2u w=54u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -70 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -40 0 0 {name=l22 sig_type=std_logic lab=gx1}
C {lab_pin.sym} -280 -10 0 1 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} -280 -40 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {MX1 54u/0.2u ng=6
0.3 to 0.58 mA at maximum gain. L = 0.2 um
keeps its output resistance near 5 kOhm.
At 60 um the chain peaked 1.08 dB at ss_cold
at 0.33 vdd (1.00 dB at 54 um), and up to
0.91 dB at maximum gain at 1.32 V with
high passives} -240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -40 0 0 {name=MX2 l=0.2u w=54u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -40 0 0 {name=l26 sig_type=std_logic lab=gx2}
C {lab_pin.sym} 120 -10 0 1 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 -40 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {MX2 54u/0.2u ng=6
matches MX1} 160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -40 0 0 {name=CC1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -70 0 1 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 -10 0 1 {name=l30 sig_type=std_logic lab=gx1}
T {CC1 cap_cmim 8e-6x8e-6
96 fF couples each gate to the opposite output.
10 um plates peaked past 1 dB at ss_cold} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -40 0 0 {name=CC2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -70 0 1 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 -10 0 1 {name=l32 sig_type=std_logic lab=gx2}
T {CC2 cap_cmim 8e-6x8e-6
matches CC1} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -40 0 0 {name=RG1 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -70 0 1 {name=l33 sig_type=std_logic lab=gx1}
C {lab_pin.sym} 1100 -10 0 1 {name=l34 sig_type=std_logic lab=gy1}
T {RG1 rppd 1e-6/0.5e-6
about 200 Ohm, the fixed part of the
gate resistor} 1140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -40 0 0 {name=RG2 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -70 0 1 {name=l35 sig_type=std_logic lab=gx2}
C {lab_pin.sym} 1400 -10 0 1 {name=l36 sig_type=std_logic lab=gy2}
T {RG2 rppd 1e-6/0.5e-6
matches RG1} 1440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1700 -40 0 0 {name=RT1 w=0.5e-6 l=22.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -70 0 1 {name=l75 sig_type=std_logic lab=gy1}
C {lab_pin.sym} 1700 -10 0 1 {name=l76 sig_type=std_logic lab=px}
T {RT1 rsil 0.5e-6/22.5e-6
about 330 Ohm at 27 C, +3100 ppm/K. With RG1
the gate resistor is 530 Ohm at -20 C and 650 Ohm
at 85 C (high resistors), so the peaking grows as
the pair slows with heat and falls where ff at -20 C
peaked most. 0.85 um of rppd with 17 um of rsil
(550 Ohm at -20 C) peaked ff, -20 C with high
resistors 0.3 dB more} 1740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2000 -40 0 0 {name=RT2 w=0.5e-6 l=22.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -70 0 1 {name=l77 sig_type=std_logic lab=gy2}
C {lab_pin.sym} 2000 -10 0 1 {name=l78 sig_type=std_logic lab=px}
T {RT2 rsil 0.5e-6/22.5e-6
matches RT1} 2040 -60 0 0 0.2 0.2 {}
T {INPUT PAIR AND NEUTRALIZATION} -400 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 220 0 0 {name=M1 l=0.13u w=104u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 190 0 1 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} -320 220 0 0 {name=l38 sig_type=std_logic lab=inp}
C {lab_pin.sym} -280 250 0 1 {name=l39 sig_type=std_logic lab=sp}
C {lab_pin.sym} -280 220 0 1 {name=l40 sig_type=std_logic lab=vss}
T {M1 104u/0.13u ng=11
signal side, 12 to 19 uA/um. Narrower than in
stage 1 for less load on stage 1, which sets the
chain's upper corner at maximum gain: 110 um
gave 3 to 4% less at 1.08 to 1.2 V. Narrower
raises the minimum gain at ss_hot (57.49 dBOhm
at 110 um, 57.75 at 104 um): the tails' Vds
falls 4 mV, deeper in triode} -240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=M2 l=0.13u w=104u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 220 0 0 {name=l42 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 250 0 1 {name=l43 sig_type=std_logic lab=sref}
C {lab_pin.sym} 120 220 0 1 {name=l44 sig_type=std_logic lab=vss}
T {M2 104u/0.13u ng=11
reference side, matches M1} 160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 220 0 0 {name=CN1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 190 0 1 {name=l45 sig_type=std_logic lab=inp}
C {lab_pin.sym} 500 250 0 1 {name=l46 sig_type=std_logic lab=outp}
T {CN1 cap_cmim 7e-6x7e-6
74 fF, scaled with M1. It cancels the Miller
load of M1 on stage 1 and a little more. 8 um
squares peak 1.5 dB at ss_cold} 540 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 220 0 0 {name=CN2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l47 sig_type=std_logic lab=inn}
C {lab_pin.sym} 800 250 0 1 {name=l48 sig_type=std_logic lab=outn}
T {CN2 cap_cmim 7e-6x7e-6
matches CN1} 840 200 0 0 0.2 0.2 {}
T {DEGENERATION} -400 380 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -300 480 0 0 {name=RSA w=2e-6 l=3.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 450 0 1 {name=l1017 sig_type=std_logic lab=sp}
C {lab_pin.sym} -300 510 0 1 {name=l1018 sig_type=std_logic lab=m}
C {sg13g2_pr/rppd.sym} -300 600 0 0 {name=RSB w=2e-6 l=3.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 570 0 1 {name=l1019 sig_type=std_logic lab=m}
C {lab_pin.sym} -300 630 0 1 {name=l1020 sig_type=std_logic lab=sref}
T {RSA, RSB rppd 2e-6/3.45e-6, in series
about 930 Ohm. Longer than in stage 1,
since the narrower pair has the higher
gm per um and would raise the minimum
gain at ss_hot past 57 dBOhm} -260 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 480 0 0 {name=MV l=0.13u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l53 sig_type=std_logic lab=sp}
C {lab_pin.sym} 480 480 0 0 {name=l54 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 520 510 0 1 {name=l55 sig_type=std_logic lab=sref}
C {lab_pin.sym} 520 480 0 1 {name=l56 sig_type=std_logic lab=vss}
T {MV 240u/0.13u ng=24
about 20 Ohm at the full Ictl (22 to 41 uA).
Wider than at 160 um, since its gate now
stops near vdd - 0.15 V at 1.08 V} 560 460 0 0 0.2 0.2 {}
T {SPLIT TAILS AND BIAS} -400 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 740 0 0 {name=MT1 l=0.5u w=600u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 710 0 1 {name=l57 sig_type=std_logic lab=sp}
C {lab_pin.sym} -320 740 0 0 {name=l58 sig_type=std_logic lab=ib}
C {lab_pin.sym} -280 770 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 740 0 1 {name=l60 sig_type=std_logic lab=vss}
T {MT1 600u/0.5u ng=30
30 x MR, 1.5 mA. L = 0.5 um for
output resistance, 2.5 uA/um for Vds} -240 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 740 0 0 {name=MT2 l=0.5u w=600u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 710 0 1 {name=l61 sig_type=std_logic lab=sref}
C {lab_pin.sym} 80 740 0 0 {name=l62 sig_type=std_logic lab=ib}
C {lab_pin.sym} 120 770 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 740 0 1 {name=l64 sig_type=std_logic lab=vss}
T {MT2 600u/0.5u ng=30
matches MT1} 160 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 740 0 0 {name=MR l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 710 0 1 {name=l65 sig_type=std_logic lab=ib}
C {lab_pin.sym} 480 740 0 0 {name=l66 sig_type=std_logic lab=ib}
C {lab_pin.sym} 520 770 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 740 0 1 {name=l68 sig_type=std_logic lab=vss}
T {MR 20u/0.5u ng=1
diode for the 50 uA from ib} 560 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 740 0 0 {name=CB model=cap_cmim w=73e-6 l=73e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 900 710 0 1 {name=l73 sig_type=std_logic lab=ib}
C {lab_pin.sym} 900 770 0 1 {name=l74 sig_type=std_logic lab=vss}
T {CB cap_cmim 73e-6x73e-6, m = 2
16 pF on the tail gates, as two caps because the kit's
cap_cmim cell stops at 8 pF. At minimum gain the signal-side
source follows its gate and drives ib through Cgd of MT1,
which moves both tails alike. The common mode this puts on
the outputs took 0.1 V of headroom from the bleeders of
stage 2: HD3 -30.7 dBc at ff_cold without CB} 940 720 0 0 0.2 0.2 {}
T {DC LEVELS (1.08 V at ss_cold and ss_hot, 1.2 V at tt, 1.32 V at ff_cold; operating points of the closing run's ac decks, both gain extremes)
outp, outn  0.76 V at ss_cold, 0.71 V at ss_hot, 0.84 V at tt, 0.98 V at ff_cold at maximum gain, 0.03 to 0.05 V lower at minimum gain
cm          equal to the output common mode (no DC current in RC1, RC2)
pb          0.45 V at ss_cold, 0.49 V at ss_hot, 0.60 V at tt, 0.72 V at ff_cold at maximum gain, up to 0.04 V lower at minimum gain
px          equal to pb at maximum gain, 59 mV above it at ss_cold, 101 mV at ss_hot, 125 mV at tt and 135 mV at ff_cold at minimum gain
gx1, gx2    equal to px, and so are gy1, gy2
sp, sref    0.14 V at ss_cold, 0.13 V at ss_hot, 0.28 V at tt, 0.44 V at ff_cold (not held)
inp, inn    stage 1 outputs
ib          0.30 to 0.38 V
ictl        m + 0.64 to 0.69 V at maximum gain, 30 to 41 uA from gain_ctrl; pulled below m when Ictl is nil
m           sp and sref plus up to 15 mV (Ictl and MW's copy of it through RSA and RSB)
Bleeder Vsd 0.32 to 0.41 V. MF 12 to 22 uA.
Tails 1.26 mA at ss_cold, 1.32 mA at ss_hot, 1.65 mA at tt, 2.02 mA at ff_cold. At 1.08 V the tails
sit near their Vdsat; the hd3 bench prints their margin over the tone (30 to 92 mV into triode at ss_hot).
Output polarity: outp - outn follows inp - inn.} -900 920 0 0 0.3 0.3 {}
T {SOURCE-REFERRED GAIN CONTROL} 1000 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 480 0 0 {name=MD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 450 0 1 {name=l1021 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 1080 480 0 0 {name=l1022 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 1120 510 0 1 {name=l1023 sig_type=std_logic lab=m}
C {lab_pin.sym} 1120 480 0 1 {name=l1024 sig_type=std_logic lab=vss}
T {MD 1.5u/0.13u
replica of MV at 1/160 of its width.
Ictl sets its Vgs, so MV's overdrive
follows Ictl and not the threshold} 1160 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 480 0 0 {name=CG model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 450 0 1 {name=l1027 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 1900 510 0 1 {name=l1028 sig_type=std_logic lab=m}
T {CG cap_cmim 18e-6x18e-6
holds g on the source common mode m
at signal frequencies} 1940 460 0 0 0.2 0.2 {}
T {GAIN-TRACKING SOURCE CAPACITANCE} 1000 700 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1100 820 0 0 {name=CXA model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 790 0 1 {name=l1013 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1100 850 0 1 {name=l1014 sig_type=std_logic lab=p}
T {CXA cap_cmim 17e-6x17e-6, 0.43 pF} 1140 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 820 0 0 {name=CXB model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 790 0 1 {name=l1015 sig_type=std_logic lab=sref}
C {lab_pin.sym} 1500 850 0 1 {name=l1016 sig_type=std_logic lab=q}
T {CXB matches CXA} 1540 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 820 0 0 {name=MSW l=0.13u w=90u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 790 0 1 {name=l1017 sig_type=std_logic lab=p}
C {lab_pin.sym} 1880 820 0 0 {name=l1018 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 1920 850 0 1 {name=l1019 sig_type=std_logic lab=q}
C {lab_pin.sym} 1920 820 0 1 {name=l1020 sig_type=std_logic lab=vss}
T {MSW 90u/0.13u, gate with MV's, so CXA and
CXB join the sources as MV turns on.
Their zero then keeps pace with the
degeneration between the gain extremes} 1960 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 820 0 0 {name=RXA w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 790 0 1 {name=l1021 sig_type=std_logic lab=p}
C {lab_pin.sym} 2300 850 0 1 {name=l1022 sig_type=std_logic lab=m}
T {RXA rhigh, DC level of p} 2340 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2700 820 0 0 {name=RXB w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 790 0 1 {name=l1023 sig_type=std_logic lab=q}
C {lab_pin.sym} 2700 850 0 1 {name=l1024 sig_type=std_logic lab=m}
T {RXB matches RXA} 2740 800 0 0 0.2 0.2 {}
T {CROSS PAIR BIAS AT LOW GAIN} 2300 -200 0 0 0.25 0.25 {}
T {The cross pair's gates sit on px, which RPX joins to pb. Near minimum gain MPU pulls px up by 60 to 140 mV and
the cross pair runs at 40 to 60% of its current, since the source degeneration gives the band there. MW is a copy
of MD, so its current follows Ictl, and MPW2 lifts w as MV begins to conduct. MPU then opens and the cross pair
runs at full current between the gain extremes and at maximum gain. MPT puts MPU's source one Vsg below vdd, so
MPU opens at less Ictl at 1.08 V, where the band needs the shunt peaking, than at 1.32 V.} 2300 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 -40 0 0 {name=RPX w=0.5e-6 l=7.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -70 0 1 {name=l1025 sig_type=std_logic lab=px}
C {lab_pin.sym} 2300 -10 0 1 {name=l1026 sig_type=std_logic lab=pb}
T {RPX rhigh 0.5e-6/7.4e-6
about 24 kOhm} 2340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2700 -40 0 0 {name=RPU w=0.5e-6 l=2.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -70 0 1 {name=l1029 sig_type=std_logic lab=u}
C {lab_pin.sym} 2700 -10 0 1 {name=l1030 sig_type=std_logic lab=px}
T {RPU rhigh 0.5e-6/2.5e-6
about 8.4 kOhm, sets the rise of px
with RPX. At 3.7 um sf, 85 C, 1.32 V
with high passives peaked 1.02 dB} 2740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -40 0 0 {name=MPU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -70 0 1 {name=l1031 sig_type=std_logic lab=t}
C {lab_pin.sym} 3080 -40 0 0 {name=l1032 sig_type=std_logic lab=w}
C {lab_pin.sym} 3120 -10 0 1 {name=l1033 sig_type=std_logic lab=u}
C {lab_pin.sym} 3120 -40 0 1 {name=l1034 sig_type=std_logic lab=vdd}
T {MPU 2u/0.13u
switch, on while w is low} 3160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -40 0 0 {name=MPT l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -70 0 1 {name=l1035 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 -40 0 0 {name=l1036 sig_type=std_logic lab=t}
C {lab_pin.sym} 3520 -10 0 1 {name=l1037 sig_type=std_logic lab=t}
C {lab_pin.sym} 3520 -40 0 1 {name=l1038 sig_type=std_logic lab=vdd}
T {MPT 4u/0.3u
diode. With MPU's source on vdd the
pull-up held well into the pin range
at 1.08 V, 0.896 GHz at 0.25 vdd (ss_hot)} 3560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 220 0 0 {name=MW l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 190 0 1 {name=l1039 sig_type=std_logic lab=wd}
C {lab_pin.sym} 2280 220 0 0 {name=l1040 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 2320 250 0 1 {name=l1041 sig_type=std_logic lab=m}
C {lab_pin.sym} 2320 220 0 1 {name=l1042 sig_type=std_logic lab=vss}
T {MW 1.5u/0.13u
copy of MD, carries Ictl. A switch on
ictl itself opened at 0.1 uA, before
MV conducts, and the gain fell 0.3 dB
as the pin left 0 V} 2360 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 220 0 0 {name=MPW1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 190 0 1 {name=l1043 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 220 0 0 {name=l1044 sig_type=std_logic lab=wd}
C {lab_pin.sym} 2720 250 0 1 {name=l1045 sig_type=std_logic lab=wd}
C {lab_pin.sym} 2720 220 0 1 {name=l1046 sig_type=std_logic lab=vdd}
T {MPW1 2u/0.5u
diode} 2760 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 220 0 0 {name=MPW2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 190 0 1 {name=l1047 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 220 0 0 {name=l1048 sig_type=std_logic lab=wd}
C {lab_pin.sym} 3120 250 0 1 {name=l1049 sig_type=std_logic lab=w}
C {lab_pin.sym} 3120 220 0 1 {name=l1050 sig_type=std_logic lab=vdd}
T {MPW2 2u/0.5u
mirrors Ictl into RW} 3160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3500 220 0 0 {name=RW w=0.5e-6 l=56e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 190 0 1 {name=l1051 sig_type=std_logic lab=w}
C {lab_pin.sym} 3500 250 0 1 {name=l1052 sig_type=std_logic lab=vss}
T {RW rhigh 0.5e-6/56e-6
about 180 kOhm. MPU opens within
the first 1 uA of Ictl at 1.08 V and
at a few uA at 1.32 V. At 14 um it
held longer and cost 4% of band at
0.25 vdd (ss_hot)} 3540 200 0 0 0.2 0.2 {}
