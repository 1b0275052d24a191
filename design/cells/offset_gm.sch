v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OFFSET TRANSCONDUCTOR: PMOS STEERING PAIR WITH COMMON-MODE SERVO} -500 -700 0 0 0.4 0.4 {}
T {ctrl steers the tail between the TIA inputs; the servo sets the tail so the replica VGA1 source sits at vref} -500 -660 0 0 0.25 0.25 {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=ctrl}
C {iopin.sym} -500 -570 0 0 {name=p2 lab=sig}
C {iopin.sym} -500 -540 0 0 {name=p3 lab=ref}
C {iopin.sym} -500 -510 0 0 {name=p4 lab=cms}
C {iopin.sym} -500 -480 0 0 {name=p5 lab=cmo}
C {iopin.sym} -500 -450 0 0 {name=p6 lab=cmi}
C {iopin.sym} -500 -420 0 0 {name=p7 lab=vref}
C {iopin.sym} -500 -390 0 0 {name=p8 lab=ib}
C {iopin.sym} -500 -360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -500 -330 0 0 {name=p10 lab=vss}
T {STEERING PAIR} 0 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -420 0 0 {name=Mt l=0.26u w=800u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -450 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 280 -420 0 0 {name=l44 lab=tg}
C {lab_pin.sym} 320 -390 0 1 {name=l45 lab=t}
C {lab_pin.sym} 320 -420 0 1 {name=l46 lab=vdd}
T {tail up to 1.6 mA with 0.1 V Vsd at ss_cold; not degenerated} 360 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -250 0 0 {name=Rs w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -280 0 1 {name=l47 lab=t}
C {lab_pin.sym} 150 -220 0 1 {name=l48 lab=ss}
T {295 Ohm: signal-side noise ~6.5 pA/rtHz, 0.23 V at 0.78 mA (ss_cold)} 210 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -100 0 0 {name=Ms l=0.13u w=260u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -130 0 1 {name=l49 lab=ss}
C {lab_pin.sym} 130 -100 0 0 {name=l50 lab=ctrl}
C {lab_pin.sym} 170 -70 0 1 {name=l51 lab=sig}
C {lab_pin.sym} 170 -100 0 1 {name=l52 lab=ss}
T {3 uA/um, own n-well; wide for Vsg, since ctrl cannot go below 0.1 V at ss_cold} 210 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 -250 0 0 {name=Rr w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -280 0 1 {name=l53 lab=t}
C {lab_pin.sym} 450 -220 0 1 {name=l54 lab=rs}
T {same as Rs: the replica side carries the same current as the dark signal side} 510 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -100 0 0 {name=Mr l=0.13u w=260u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -130 0 1 {name=l55 lab=rs}
C {lab_pin.sym} 430 -100 0 0 {name=l56 lab=crf}
C {lab_pin.sym} 470 -70 0 1 {name=l57 lab=ref}
C {lab_pin.sym} 470 -100 0 1 {name=l58 lab=rs}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -100 0 0 {name=Mk l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -130 0 1 {name=l59 lab=sig}
C {lab_pin.sym} 730 -100 0 0 {name=l60 lab=ctrl}
C {lab_pin.sym} 770 -70 0 1 {name=l61 lab=sk}
C {lab_pin.sym} 770 -100 0 1 {name=l62 lab=vss}
T {takes current out of sig at full light when the PMOS side runs dry (fast, hot); off in the dark} 810 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 770 100 0 0 {name=Rk w=2e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 770 70 0 1 {name=l63 lab=sk}
C {lab_pin.sym} 770 130 0 1 {name=l64 lab=vss}
T {270 Ohm: soft turn-on, and up to 0.8 mA at ff, 85 C, 1.08 V with high resistors, where the minimum gain needs the most light} 830 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 -420 0 0 {name=Ct model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 650 -450 0 1 {name=l65 lab=t}
C {lab_pin.sym} 650 -390 0 1 {name=l66 lab=vdd}
T {10 pF as two cells, shunts the tail noise above a few MHz, where the replica side no longer cancels it} 710 -470 0 0 0.2 0.2 {}
T {TAIL MIRROR FROM THE SERVO} 1000 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=Mx l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l67 lab=pg}
C {lab_pin.sym} 1080 -100 0 0 {name=l68 lab=cmi}
C {lab_pin.sym} 1120 -70 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1120 -100 0 1 {name=l70 lab=vss}
T {servo output to current, ~65 uA} 1160 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -420 0 0 {name=Mpg l=0.26u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -450 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1080 -420 0 0 {name=l72 lab=pg}
C {lab_pin.sym} 1120 -390 0 1 {name=l73 lab=pg}
C {lab_pin.sym} 1120 -420 0 1 {name=l74 lab=vdd}
T {1:27 to the tail} 1160 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1450 -380 0 0 {name=Rf w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 -410 0 1 {name=l75 lab=pg}
C {lab_pin.sym} 1450 -350 0 1 {name=l76 lab=tg}
T {55 kOhm with 9.6 pF: tail gate filtered above 300 kHz} 1510 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 -230 0 0 {name=Cf model=cap_cmim w=56.6e-6 l=56.6e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1450 -260 0 1 {name=l77 lab=tg}
C {lab_pin.sym} 1450 -200 0 1 {name=l78 lab=vdd}
T {LOCAL BIAS} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mn0 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l79 lab=ib}
C {lab_pin.sym} -20 300 0 0 {name=l80 lab=ib}
C {lab_pin.sym} 20 330 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l82 lab=vss}
T {diode for the 50 uA into ib} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=Mn1 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l83 lab=rc}
C {lab_pin.sym} 280 300 0 0 {name=l84 lab=ib}
C {lab_pin.sym} 320 330 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l86 lab=vss}
T {25 uA for the ctrl reference} 360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=Mn2 l=2u w=1.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l87 lab=pd}
C {lab_pin.sym} 580 300 0 0 {name=l88 lab=ib}
C {lab_pin.sym} 620 330 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l90 lab=vss}
T {2 uA for the servo} 660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 550 0 0 {name=Mp0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 580 550 0 0 {name=l92 lab=pd}
C {lab_pin.sym} 620 580 0 1 {name=l93 lab=pd}
C {lab_pin.sym} 620 550 0 1 {name=l94 lab=vdd}
T {CTRL REFERENCE} 0 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=Mc l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} -20 550 0 0 {name=l96 lab=rc}
C {lab_pin.sym} 20 580 0 1 {name=l97 lab=rc}
C {lab_pin.sym} 20 550 0 1 {name=l100 lab=vdd}
T {diode for the 25 uA of Mn1} 60 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=Mco l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=l99 lab=rc}
C {lab_pin.sym} 20 780 0 1 {name=l105a lab=cref}
C {lab_pin.sym} 20 750 0 1 {name=l106a lab=vdd}
T {L = 2 um: low gm, so little mirror noise on cref} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 900 0 0 {name=Rc w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 870 0 1 {name=l107a lab=cref}
C {lab_pin.sym} -200 930 0 1 {name=l108a lab=vss}
T {7.8 kOhm x 25 uA: ctrl near 0.2 V in the dark at every corner. Referred to vss, not vdd, so ctrl does not climb with vdd and Mk stays off in the dark} -140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 750 0 0 {name=Rcf w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 720 0 1 {name=l101 lab=cref}
C {lab_pin.sym} 300 780 0 1 {name=l102 lab=crf}
T {55 kOhm with 5 pF: reference noise cut above 600 kHz} 360 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 950 0 0 {name=Ccf model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 920 0 1 {name=l103 lab=crf}
C {lab_pin.sym} 300 980 0 1 {name=l104 lab=vss}
T {COMMON-MODE SERVO OTA} 1000 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=Mpt l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1080 300 0 0 {name=l106 lab=pd}
C {lab_pin.sym} 1120 330 0 1 {name=l107 lab=ct}
C {lab_pin.sym} 1120 300 0 1 {name=l108 lab=vdd}
T {~50 nA tail: servo crossover near 10 kHz, below the offset loop} 1160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 550 0 0 {name=Mi1 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 520 0 1 {name=l109 lab=ct}
C {lab_pin.sym} 980 550 0 0 {name=l110 lab=cms}
C {lab_pin.sym} 1020 580 0 1 {name=l111 lab=d1}
C {lab_pin.sym} 1020 550 0 1 {name=l112 lab=vdd}
T {cms on the diode side, so a high cms raises the tail} 1060 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 550 0 0 {name=Mi2 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 520 0 1 {name=l113 lab=ct}
C {lab_pin.sym} 1280 550 0 0 {name=l114 lab=vref}
C {lab_pin.sym} 1320 580 0 1 {name=l115 lab=cmo}
C {lab_pin.sym} 1320 550 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=Ml1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l117 lab=d1}
C {lab_pin.sym} 980 800 0 0 {name=l118 lab=d1}
C {lab_pin.sym} 1020 830 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=Ml2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l121 lab=cmo}
C {lab_pin.sym} 1280 800 0 0 {name=l122 lab=d1}
C {lab_pin.sym} 1320 830 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l124 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=Ccm model=cap_cmim w=70.7e-6 l=70.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 1 {name=l125 lab=cmo}
C {lab_pin.sym} 1600 830 0 1 {name=l126 lab=vss}
T {15 pF integrator as two cells} 1660 750 0 0 0.2 0.2 {}
T {SETPOINT RELIEF AT LOW TAIL CURRENT} 1900 180 0 0 0.3 0.3 {}
T {At ff, 85 C, 1.08 V with high resistors sref sits below vref with no steering current, so a plain servo rails. Below a tail of about 0.1 mA the excess of Mpf over Mxb flows through Mxc into cmo and lowers the setpoint until the servo holds again. Above it Mxb pulls sh to vss and Mxc is off} 1900 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 350 0 0 {name=Mpf l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 320 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1980 350 0 0 {name=l128 lab=pd}
C {lab_pin.sym} 2020 380 0 1 {name=l129 lab=sh}
C {lab_pin.sym} 2020 350 0 1 {name=l130 lab=vdd}
T {~50 nA from the servo bias} 2060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=Mxb l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l131 lab=sh}
C {lab_pin.sym} 1980 600 0 0 {name=l132 lab=cmi}
C {lab_pin.sym} 2020 630 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l134 lab=vss}
T {copies Mx at a small fraction: beats Mpf while the tail carries more than about 0.1 mA} 2060 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 600 0 0 {name=Mxc l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l135 lab=sh}
C {lab_pin.sym} 2280 600 0 0 {name=l136 lab=cmo}
C {lab_pin.sym} 2320 630 0 1 {name=l137 lab=cmo}
C {lab_pin.sym} 2320 600 0 1 {name=l138 lab=sh}
T {diode from sh to cmo: passes only the excess, below 1 nA at every locked corner} 2360 550 0 0 0.2 0.2 {}
T {sig, ref ~0.52 V (0.41 to 0.6); t ~0.45 to 0.93 V (vdd - 0.15 V at ss_cold); ss, rs ~t - 0.1 V} -500 1000 0 0 0.25 0.25 {}
T {ctrl ~0.2 V dark (0.19 to 0.23), up to 0.6 V at full light; cref, crf alike} -500 1030 0 0 0.25 0.25 {}
T {cms ~0.23 to 0.26 V (0.256 at ff, 85 C, high resistors); sh ~0 V, ~0.3 V while Mxc conducts; cmo, cmi ~0.15 (ff, 85 C, high resistors) to 0.52 V; tg ~vdd - 0.55 V} -500 1060 0 0 0.25 0.25 {}
