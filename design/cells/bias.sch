v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS: ONE DIODE FROM IBIAS, MIRRORS TO EVERY BLOCK} -500 -520 0 0 0.4 0.4 {}
T {no self-biased loop, so no start-up state} -500 -480 0 0 0.25 0.25 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=ibias}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=ib_gm}
C {iopin.sym} -500 -340 0 0 {name=p3 lab=ib_vga1}
C {iopin.sym} -500 -310 0 0 {name=p4 lab=ib_vga2}
C {iopin.sym} -500 -280 0 0 {name=p5 lab=ib_buf}
C {iopin.sym} -500 -250 0 0 {name=p6 lab=ib_fol1}
C {iopin.sym} -500 -220 0 0 {name=p7 lab=ib_fol2}
C {iopin.sym} -500 -190 0 0 {name=p8 lab=ib_err}
C {iopin.sym} -500 -160 0 0 {name=p9 lab=vref}
C {iopin.sym} -500 -70 0 0 {name=p12 lab=ib_ctl}
C {iopin.sym} -500 -130 0 0 {name=p10 lab=vdd}
C {iopin.sym} -500 -100 0 0 {name=p11 lab=vss}
T {NMOS MIRRORS, 1.6 uA/um, L = 2 um for output resistance} -100 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Mn0 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 250 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 280 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l4 lab=vss}
T {reference diode, 50 uA from the pin} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=Mnf1 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l5 lab=ib_fol1}
C {lab_pin.sym} 280 250 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 280 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 250 0 1 {name=l8 lab=vss}
T {50 uA out of the signal follower} 360 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=Mnf2 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l9 lab=ib_fol2}
C {lab_pin.sym} 580 250 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 280 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l12 lab=vss}
T {50 uA out of the replica follower} 660 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=Mne l=2u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l13 lab=ib_err}
C {lab_pin.sym} 880 250 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 920 280 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l16 lab=vss}
T {1/50: 1 uA out of the error amplifier} 960 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=Mnp l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l17 lab=pref}
C {lab_pin.sym} 1180 250 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1220 280 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 250 0 1 {name=l20 lab=vss}
T {feeds the PMOS reference} 1260 200 0 0 0.2 0.2 {}
T {PMOS MIRRORS, 0.8 uA/um} -100 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mp0 l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=pref}
C {lab_pin.sym} 20 -170 0 1 {name=l23 lab=pref}
C {lab_pin.sym} 20 -200 0 1 {name=l24 lab=vdd}
T {PMOS reference diode} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=Mpg l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l26 lab=pref}
C {lab_pin.sym} 320 -170 0 1 {name=l27 lab=ib_gm}
C {lab_pin.sym} 320 -200 0 1 {name=l28 lab=vdd}
T {50 uA into the offset transconductor} 360 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=Mpv1 l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=pref}
C {lab_pin.sym} 620 -170 0 1 {name=l31 lab=ib_vga1}
C {lab_pin.sym} 620 -200 0 1 {name=l32 lab=vdd}
T {50 uA into VGA stage 1} 660 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=Mpv2 l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l34 lab=pref}
C {lab_pin.sym} 920 -170 0 1 {name=l35 lab=ib_vga2}
C {lab_pin.sym} 920 -200 0 1 {name=l36 lab=vdd}
T {50 uA into VGA stage 2} 960 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=Mpb l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 lab=pref}
C {lab_pin.sym} 1220 -170 0 1 {name=l39 lab=ib_buf}
C {lab_pin.sym} 1220 -200 0 1 {name=l40 lab=vdd}
T {50 uA into the output buffer} 1260 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=Mpr l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l42 lab=pref}
C {lab_pin.sym} 1520 -170 0 1 {name=l43 lab=vref}
C {lab_pin.sym} 1520 -200 0 1 {name=l44 lab=vdd}
T {50 uA into the setpoint resistor} 1560 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 50 0 0 {name=Rr w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 20 0 1 {name=l45 lab=vref}
C {lab_pin.sym} 1500 80 0 1 {name=l46 lab=vss}
T {4.2 kOhm: servo setpoint ~0.24 V} 1560 0 0 0 0.2 0.2 {}
T {ibias ~0.33 V (0.31 to 0.39)} -500 450 0 0 0.25 0.25 {}
T {pref ~vdd - 0.45 V} -500 480 0 0 0.25 0.25 {}
T {vref ~0.24 V (0.23 to 0.25)} -500 510 0 0 0.25 0.25 {}
T {ib_* pins: PMOS outputs see 0.3 to 0.5 V, NMOS outputs vdd - 0.5 to vdd - 0.65 V} -500 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=Mnc l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l1001 sig_type=std_logic lab=ib_ctl}
C {lab_pin.sym} 1480 250 0 0 {name=l1002 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 280 0 1 {name=l1003 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 250 0 1 {name=l1004 sig_type=std_logic lab=vss}
T {50 uA out of the gain controller} 1560 230 0 0 0.2 0.2 {}
