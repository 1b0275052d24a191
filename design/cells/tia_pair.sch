v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=iin}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=fbin}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=iref}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=fbref}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=out_sig}
C {iopin.sym} -400 0 0 0 {name=p6 lab=out_ref}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}
T {SIGNAL TIA} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 20 0 0 0 {name=RD1 w=4e-6 l=5.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=out_sig}
T {RD ~390 Ohm, 4 um wide for 2.3 mA} 80 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 160 0 0 {name=RF1 w=4e-6 l=8.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 130 0 0 {name=l3 lab=out_sig}
C {lab_pin.sym} 300 190 0 1 {name=l4 lab=fbin}
T {Rf ~560 Ohm sets Zt, fbin opens the loop. 1.4x the first cut: less Rf noise and level-shift current} 360 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1A l=0.13u w=10u ng=2 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=out_sig}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=iin}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {direct half 150 um, ~9 uA/um (tt), keeps Cgd across Rf small} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1B l=0.13u w=10u ng=2 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=out_sig}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=drive_sig}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {driven half 150 um, gate from the peaking path} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M2 l=0.13u w=10u ng=2 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l13 lab=peak_sig}
C {lab_pin.sym} 680 200 0 0 {name=l14 lab=iin}
C {lab_pin.sym} 720 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l16 lab=vss}
T {120 um, ~1.2 mA (tt), gm ~16 mS. Path noise falls with it, input grows ~60 fF} 760 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M3 l=0.13u w=10u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=gate_sig}
C {lab_pin.sym} 720 30 0 1 {name=l19 lab=peak_sig}
C {lab_pin.sym} 720 0 0 1 {name=l20 lab=vss}
T {active inductor 20 um, scaled with M2 so the stage gain stays ~1.9} 760 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 -60 0 0 {name=R3 w=6e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -90 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 620 -30 0 1 {name=l22 lab=gate_sig}
T {~185 Ohm, 4 um long for more inductive rise at peak once Rf grew, C3 holds the zero} 680 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M4 l=0.13u w=10u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l24 lab=peak_sig}
C {lab_pin.sym} 1120 30 0 1 {name=l25 lab=invert_sig}
C {lab_pin.sym} 1120 0 0 1 {name=l26 lab=vdd}
T {second inversion 160 um, ~5.4 mA (tt), Vsg tracks the inductor Vgs. Widened from 140 um for path gain once Rf grew. The path current goes here, where its noise is least divided} 1160 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M5 l=0.13u w=10u ng=2 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l27 lab=invert_sig}
C {lab_pin.sym} 1080 200 0 0 {name=l28 lab=load_sig}
C {lab_pin.sym} 1120 230 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l30 lab=vss}
T {active-inductor load to vss 90 um, level ~Vgs, not vdd. Wide so gm5 is high and the load noise low} 1160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 320 0 0 {name=R5 w=9e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 290 0 0 {name=l31 lab=invert_sig}
C {lab_pin.sym} 1020 350 0 1 {name=l32 lab=load_sig}
T {~125 Ohm gate resistor, 9 um wide, lengthened to 4 um for more rise at invert once Rf grew. Its noise reaches invert unfiltered and adds about 0.003 uA at ss_hot} 1080 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CC1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l33 lab=drive_sig}
C {lab_pin.sym} 1400 230 0 1 {name=l34 lab=invert_sig}
T {2.4 pF AC coupling, corner ~1 MHz with RB, keeps RB noise low} 1460 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 420 0 0 {name=RB1 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 390 0 0 {name=l35 lab=iin}
C {lab_pin.sym} 1400 450 0 1 {name=l36 lab=drive_sig}
T {~65 kOhm, biases the driven half from the input} 1460 380 0 0 0.2 0.2 {}
T {iin ~0.52 V (0.51 to 0.61)} 0 560 0 0 0.25 0.25 {}
T {out_sig ~0.31 V, held by the servo (0.28 to 0.34)} 0 590 0 0 0.25 0.25 {}
T {peak_sig ~0.46 V (0.30 to 0.58), follows vdd} 0 620 0 0 0.25 0.25 {}
T {invert_sig ~0.70 V (0.66 to 0.73)} 0 650 0 0 0.25 0.25 {}
T {drive_sig = iin at DC, load_sig = invert_sig, gate_sig = vdd} 0 680 0 0 0.25 0.25 {}
T {REPLICA TIA} 0 780 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 20 900 0 0 {name=RD2 w=4e-6 l=5.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 870 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l38 lab=out_ref}
T {RD ~390 Ohm, 4 um wide for 2.3 mA} 80 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1060 0 0 {name=RF2 w=4e-6 l=8.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1030 0 0 {name=l39 lab=out_ref}
C {lab_pin.sym} 300 1090 0 1 {name=l40 lab=fbref}
T {Rf ~560 Ohm sets Zt, fbin opens the loop. 1.4x the first cut: less Rf noise and level-shift current} 360 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M6A l=0.13u w=10u ng=2 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l41 lab=out_ref}
C {lab_pin.sym} -20 1100 0 0 {name=l42 lab=iref}
C {lab_pin.sym} 20 1130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l44 lab=vss}
T {direct half 150 um, ~9 uA/um (tt), keeps Cgd across Rf small} 60 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M6B l=0.13u w=10u ng=2 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l45 lab=out_ref}
C {lab_pin.sym} -20 1300 0 0 {name=l46 lab=drive_ref}
C {lab_pin.sym} 20 1330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l48 lab=vss}
T {driven half 150 um, gate from the peaking path} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1100 0 0 {name=M7 l=0.13u w=10u ng=2 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1070 0 1 {name=l49 lab=peak_ref}
C {lab_pin.sym} 680 1100 0 0 {name=l50 lab=iref}
C {lab_pin.sym} 720 1130 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 1100 0 1 {name=l52 lab=vss}
T {120 um, ~1.2 mA (tt), gm ~16 mS. Path noise falls with it, input grows ~60 fF} 760 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=M8 l=0.13u w=10u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 680 900 0 0 {name=l54 lab=gate_ref}
C {lab_pin.sym} 720 930 0 1 {name=l55 lab=peak_ref}
C {lab_pin.sym} 720 900 0 1 {name=l56 lab=vss}
T {active inductor 20 um, scaled with M2 so the stage gain stays ~1.9} 760 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 840 0 0 {name=R8 w=6e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 810 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 620 870 0 1 {name=l58 lab=gate_ref}
T {~185 Ohm, 4 um long for more inductive rise at peak once Rf grew, C8 holds the zero} 680 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=M9 l=0.13u w=10u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1080 900 0 0 {name=l60 lab=peak_ref}
C {lab_pin.sym} 1120 930 0 1 {name=l61 lab=invert_ref}
C {lab_pin.sym} 1120 900 0 1 {name=l62 lab=vdd}
T {second inversion 160 um, ~5.4 mA (tt), Vsg tracks the inductor Vgs. Widened from 140 um for path gain once Rf grew. The path current goes here, where its noise is least divided} 1160 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=M10 l=0.13u w=10u ng=2 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 1 {name=l63 lab=invert_ref}
C {lab_pin.sym} 1080 1100 0 0 {name=l64 lab=load_ref}
C {lab_pin.sym} 1120 1130 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1120 1100 0 1 {name=l66 lab=vss}
T {active-inductor load to vss 90 um, level ~Vgs, not vdd. Wide so gm10 is high and the load noise low} 1160 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 1220 0 0 {name=R10 w=9e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1190 0 0 {name=l67 lab=invert_ref}
C {lab_pin.sym} 1020 1250 0 1 {name=l68 lab=load_ref}
T {~125 Ohm gate resistor, 9 um wide, lengthened to 4 um for more rise at invert once Rf grew. Its noise reaches invert unfiltered and adds about 0.003 uA at ss_hot} 1080 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1100 0 0 {name=CC2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 0 {name=l69 lab=drive_ref}
C {lab_pin.sym} 1400 1130 0 1 {name=l70 lab=invert_ref}
T {2.4 pF AC coupling, corner ~1 MHz with RB, keeps RB noise low} 1460 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 1320 0 0 {name=RB2 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1290 0 0 {name=l71 lab=iref}
C {lab_pin.sym} 1400 1350 0 1 {name=l72 lab=drive_ref}
T {~65 kOhm, biases the driven half from the input} 1460 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1320 0 0 {name=CD model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1290 0 0 {name=l73 lab=iref}
C {lab_pin.sym} 300 1350 0 1 {name=l74 lab=vss}
T {0.40 pF dummy photodiode} 360 1280 0 0 0.2 0.2 {}
T {iref ~0.52 V (0.51 to 0.61)} 0 1460 0 0 0.25 0.25 {}
T {out_ref ~0.31 V, held by the servo (0.28 to 0.34)} 0 1490 0 0 0.25 0.25 {}
T {peak_ref ~0.46 V (0.30 to 0.58), follows vdd} 0 1520 0 0 0.25 0.25 {}
T {invert_ref ~0.70 V (0.66 to 0.73)} 0 1550 0 0 0.25 0.25 {}
T {drive_ref = iref at DC, load_ref = invert_ref, gate_ref = vdd} 0 1580 0 0 0.25 0.25 {}
T {Peaking path: M2 inverts into the active inductor M3, M4 inverts again, so the driven half adds in phase.} -400 1700 0 0 0.3 0.3 {}
T {Transconductance peaking after Linear Analog Front-End Circuits for Fiber-Optic Communication Systems, section 2.2.} -400 1740 0 0 0.3 0.3 {}
T {Current per side ~9.1 mA at tt: 2.5 mA in M1A and M1B, ~6.6 mA in the peaking path.} -400 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 860 -60 0 0 {name=C3 model=cap_cmim w=12.7e-6 l=12.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 -90 0 0 {name=l75 lab=gate_sig}
C {lab_pin.sym} 860 -30 0 1 {name=l76 lab=peak_sig}
T {240 fF beside Cgs, zero near 2 GHz with the halved R3} 900 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 320 0 0 {name=C5 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 290 0 0 {name=l77 lab=load_sig}
C {lab_pin.sym} 1260 350 0 1 {name=l78 lab=vss}
T {~0.98 pF beside Cgs. Sets the zero with R5, trimmed from 1.14 pF as R5 grew so that the stage stays flat at ss_cold (0.06 dB)} 1300 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 840 0 0 {name=C8 model=cap_cmim w=12.7e-6 l=12.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 810 0 0 {name=l79 lab=gate_ref}
C {lab_pin.sym} 860 870 0 1 {name=l80 lab=peak_ref}
T {matches C3} 900 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1220 0 0 {name=C10 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1190 0 0 {name=l81 lab=load_ref}
C {lab_pin.sym} 1260 1250 0 1 {name=l82 lab=vss}
T {matches C5} 1300 1180 0 0 0.2 0.2 {}
T {Both active inductors keep low gate resistors, with their zeros held by C3, C5, C8 and C10, because the resistor noise reaches the driven half directly. The path is scaled up in current for the same reason.} -400 1820 0 0 0.3 0.3 {}
