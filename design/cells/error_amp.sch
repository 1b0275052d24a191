v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ERROR AMPLIFIER: FAST PATH THROUGH C_C, PRECISE SLOW PATH INTO C_INT} -500 -760 0 0 0.4 0.4 {}
T {The fast pair alone sets the offset loop crossover and has no mirror in its path. Its DC current ends in the f diode, so only the slow OTA sets the DC offset.} -500 -720 0 0 0.25 0.25 {}
C {iopin.sym} -500 -640 0 0 {name=p1 lab=outp}
C {iopin.sym} -500 -610 0 0 {name=p2 lab=outn}
C {iopin.sym} -500 -580 0 0 {name=p3 lab=ctrl}
C {iopin.sym} -500 -550 0 0 {name=p4 lab=ib}
C {iopin.sym} -500 -520 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 -490 0 0 {name=p6 lab=vss}
T {BIAS} 0 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -540 0 0 {name=Md l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -540 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -510 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 -540 0 1 {name=l4 lab=vdd}
T {diode for the 1 uA pulled out of ib} 60 -590 0 0 0.2 0.2 {}
T {INPUT ISOLATION} 500 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 500 -540 0 0 {name=Rfp w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -570 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 500 -510 0 1 {name=l6 lab=gfp}
T {100 kOhm: 0.02 pF of fast gates, pole near 80 MHz} 560 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 -540 0 0 {name=Rfn w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {same as Rfp} 860 -590 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -570 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 800 -510 0 1 {name=l8 lab=gfn}
C {sg13g2_pr/rhigh.sym} 1100 -540 0 0 {name=Rsp w=0.5e-6 l=150e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -570 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 1100 -510 0 1 {name=l10 lab=gsp}
T {400 kOhm: hides the 0.4 pF of the slow pair from the outputs} 1160 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 -540 0 0 {name=Rsn w=0.5e-6 l=150e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {same as Rsp} 1460 -590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -570 0 1 {name=l11 lab=outn}
C {lab_pin.sym} 1400 -510 0 1 {name=l12 lab=gsn}
T {FAST PATH} 0 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=Mtf l=40u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -240 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 20 -210 0 1 {name=l15 lab=cf}
C {lab_pin.sym} 20 -240 0 1 {name=l16 lab=vdd}
T {tail ~15 nA: Gm ~0.1 uS, crossover 8 to 40 kHz at maximum gain} 60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=Mf1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l17 lab=cf}
C {lab_pin.sym} 280 -100 0 0 {name=l18 lab=gfp}
C {lab_pin.sym} 320 -70 0 1 {name=l19 lab=f}
C {lab_pin.sym} 320 -100 0 1 {name=l20 lab=cf}
T {small pair: its offset ends in the f diode} 360 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=Mf2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as Mf1; its drain current is not used} 660 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 1 {name=l21 lab=cf}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=gfn}
C {lab_pin.sym} 620 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -100 0 1 {name=l24 lab=cf}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=Mnf l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l25 lab=f}
C {lab_pin.sym} 280 150 0 0 {name=l26 lab=f}
C {lab_pin.sym} 320 180 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l28 lab=vss}
T {1/gm ~4 MOhm with Cc: fast path high-passed near 8 kHz} 360 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 150 0 0 {name=Cc model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 120 0 1 {name=l29 lab=f}
C {lab_pin.sym} 700 180 0 1 {name=l30 lab=ctrl}
T {Cc 5 pF} 760 100 0 0 0.2 0.2 {}
T {SLOW PRECISE OTA} 1100 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -240 0 0 {name=Mt l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1080 -240 0 0 {name=l32 lab=ib}
C {lab_pin.sym} 1120 -210 0 1 {name=l33 lab=ct}
C {lab_pin.sym} 1120 -240 0 1 {name=l34 lab=vdd}
T {tail ~0.2 uA: Gm ~0.15 uS at DC, near the fast path's} 1160 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=Mi1 l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l35 lab=ct}
C {lab_pin.sym} 1080 -100 0 0 {name=l36 lab=gsp}
C {lab_pin.sym} 1120 -70 0 1 {name=l37 lab=d1}
C {lab_pin.sym} 1120 -100 0 1 {name=l38 lab=ct}
T {160 um2 each: offset sigma well under 1 mV} 1160 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=Mi2 l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l39 lab=ct}
C {lab_pin.sym} 1380 -100 0 0 {name=l40 lab=gsn}
C {lab_pin.sym} 1420 -70 0 1 {name=l41 lab=d2}
C {lab_pin.sym} 1420 -100 0 1 {name=l42 lab=ct}
T {weak inversion} 1460 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=Mn1 l=64u w=3u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l43 lab=d1}
C {lab_pin.sym} 1080 150 0 0 {name=l44 lab=d1}
C {lab_pin.sym} 1120 180 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1120 150 0 1 {name=l46 lab=vss}
T {twenty 0.15 um x 64 um fingers against one 0.3 um x 128 um device: 1:20, and 5 nA a finger at this length keeps Vgs near 0.15 V at ff, 85 C} 1160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=Mn2 l=64u w=3u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as Mn1} 1460 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 120 0 1 {name=l47 lab=d2}
C {lab_pin.sym} 1380 150 0 0 {name=l48 lab=d2}
C {lab_pin.sym} 1420 180 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1420 150 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=Mn3 l=128u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 120 0 1 {name=l51 lab=y}
C {lab_pin.sym} 1680 150 0 0 {name=l52 lab=d2}
C {lab_pin.sym} 1720 180 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1720 150 0 1 {name=l54 lab=vss}
T {one-twentieth mirrors, two 0.15 um fingers (38 um2) for offset; the finger width matches the diodes, since a single 0.3 um finger ran 1:27} 1760 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 150 0 0 {name=Mn4 l=128u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as Mn3} 2060 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 120 0 1 {name=l55 lab=pm}
C {lab_pin.sym} 1980 150 0 0 {name=l56 lab=d1}
C {lab_pin.sym} 2020 180 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2020 150 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -240 0 0 {name=Mp1 l=64u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode of the output mirror, same as Mp2} 2060 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -270 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1980 -240 0 0 {name=l60 lab=pm}
C {lab_pin.sym} 2020 -210 0 1 {name=l61 lab=pm}
C {lab_pin.sym} 2020 -240 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -240 0 0 {name=Mp2 l=64u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -270 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1680 -240 0 0 {name=l64 lab=pm}
C {lab_pin.sym} 1720 -210 0 1 {name=l65 lab=y}
C {lab_pin.sym} 1720 -240 0 1 {name=l66 lab=vdd}
T {rail-to-rail y, 0.1 V to vdd - 0.15 V. Narrow: a larger pm at 5 nA put a pole near the minimum-gain crossover and lifted the response 0.1 dB at ff, 85 C} 1760 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 -100 0 0 {name=Ry w=0.5e-6 l=736e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -130 0 1 {name=l67 lab=y}
C {lab_pin.sym} 2300 -70 0 1 {name=l68 lab=ctrl}
T {2 MOhm with Cy: slow path rolled off above 8 kHz, where the fast path takes over, so the two sum flat and the mirror poles stay out of the crossover} 2360 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 150 0 0 {name=Cy model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2300 120 0 1 {name=l69 lab=y}
C {lab_pin.sym} 2300 180 0 1 {name=l70 lab=vss}
T {Cy 10 pF as two 5 pF cells} 2360 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 150 0 0 {name=Cint model=cap_cmim w=66.4e-6 l=66.4e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 2600 120 0 1 {name=l71 lab=ctrl}
C {lab_pin.sym} 2600 180 0 1 {name=l72 lab=vss}
T {C_int 20 pF as three 6.6 pF cells} 2660 100 0 0 0.2 0.2 {}
T {outp, outn ~0.2 to 0.5 V; gfp, gsp alike; cf ~0.45 to 0.75 V; f ~0.1 to 0.2 V} -500 400 0 0 0.25 0.25 {}
T {ct ~0.45 to 0.75 V; d1, d2 ~0.15 to 0.32 V; pm ~vdd - 0.45 to 0.6 V; y = ctrl at DC} -500 430 0 0 0.25 0.25 {}
T {ctrl ~0.2 V in the dark (crf), up to 0.6 V at full light} -500 460 0 0 0.25 0.25 {}
