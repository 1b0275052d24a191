v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -900 -680 0 0 0.25 0.25 {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=vgain}
C {iopin.sym} -900 -570 0 0 {name=p2 lab=ictl1}
C {iopin.sym} -900 -540 0 0 {name=p3 lab=ictl2}
C {iopin.sym} -900 -510 0 0 {name=p4 lab=ib}
C {iopin.sym} -900 -480 0 0 {name=p5 lab=vdd}
C {iopin.sym} -900 -450 0 0 {name=p6 lab=vss}
T {PIN DIVIDER AND THRESHOLDS} -400 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -300 -600 0 0 {name=RA1 w=0.5e-6 l=360e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -630 0 1 {name=l1001 sig_type=std_logic lab=vgain}
C {lab_pin.sym} -300 -570 0 1 {name=l1002 sig_type=std_logic lab=a}
T {RA1 rhigh, about 1.2 MOhm at tt
With RA2, a = vgain/3 and the pin
draws vgain/1.8 MOhm (2.4 at ss_cold)} -260 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 -450 0 0 {name=RA2 w=0.5e-6 l=180e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -480 0 1 {name=l1003 sig_type=std_logic lab=a}
C {lab_pin.sym} -300 -420 0 1 {name=l1004 sig_type=std_logic lab=vss}
T {RA2 rhigh, about 0.6 MOhm} -260 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 -650 0 0 {name=RT1 w=0.5e-6 l=50.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -680 0 1 {name=l1005 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -620 0 1 {name=l1006 sig_type=std_logic lab=t1}
C {sg13g2_pr/rhigh.sym} 200 -530 0 0 {name=RT2 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -560 0 1 {name=l1007 sig_type=std_logic lab=t1}
C {lab_pin.sym} 200 -500 0 1 {name=l1008 sig_type=std_logic lab=t2}
C {sg13g2_pr/rhigh.sym} 200 -410 0 0 {name=RT3 w=0.5e-6 l=12.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -440 0 1 {name=l1009 sig_type=std_logic lab=t2}
C {lab_pin.sym} 200 -380 0 1 {name=l1010 sig_type=std_logic lab=vss}
T {t1 = 0.28 vdd and t2 = 0.18 vdd, so stage 1's current
is half its full value at a pin of 0.85 vdd and stage 2's
at 0.55 vdd. About 5 uA through the ladder} 300 -560 0 0 0.2 0.2 {}
T {BIAS} 700 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MPB l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l1011 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -600 0 0 {name=l1012 sig_type=std_logic lab=ib}
C {lab_pin.sym} 820 -570 0 1 {name=l1013 sig_type=std_logic lab=ib}
C {lab_pin.sym} 820 -600 0 1 {name=l1014 sig_type=std_logic lab=vdd}
T {MPB diode for the 50 uA
that bias sinks} 860 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MPZ l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l1015 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -600 0 0 {name=l1016 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 -570 0 1 {name=l1017 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1220 -600 0 1 {name=l1018 sig_type=std_logic lab=vdd}
T {MPZ 1/20 of MPB} 1260 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MNZ l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l1019 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1180 -400 0 0 {name=l1020 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1220 -370 0 1 {name=l1021 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -400 0 1 {name=l1022 sig_type=std_logic lab=vss}
T {MNZ diode for the
dead-zone sinks} 1260 -420 0 0 0.2 0.2 {}
T {STAGE 1 CONTROL} -400 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=MT1 l=1u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l1023 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -100 0 0 {name=l1024 sig_type=std_logic lab=ib}
C {lab_pin.sym} -280 -70 0 1 {name=l1025 sig_type=std_logic lab=tail1}
C {lab_pin.sym} -280 -100 0 1 {name=l1026 sig_type=std_logic lab=vdd}
T {MT1 0.6 x MPB, 30 uA,
the full Ictl} -240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 100 0 0 {name=MA1 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l1027 sig_type=std_logic lab=tail1}
C {lab_pin.sym} -320 100 0 0 {name=l1028 sig_type=std_logic lab=a}
C {lab_pin.sym} -280 130 0 1 {name=l1029 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 100 0 1 {name=l1030 sig_type=std_logic lab=vdd}
T {MA1 pin side. Weak inversion,
so the other side's current is
exponential in the pin below t1} -240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MB1 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1031 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 80 100 0 0 {name=l1032 sig_type=std_logic lab=t1}
C {lab_pin.sym} 120 130 0 1 {name=l1033 sig_type=std_logic lab=d1}
C {lab_pin.sym} 120 100 0 1 {name=l1034 sig_type=std_logic lab=vdd}
T {MB1 threshold side} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MZ1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l1035 sig_type=std_logic lab=ictl1}
C {lab_pin.sym} 1280 100 0 0 {name=l1036 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1320 130 0 1 {name=l1037 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l1038 sig_type=std_logic lab=vss}
T {MZ1 about 0.4 uA, takes the
off-state leakage of the mirrors
at 85 C} 1360 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MND1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l1039 sig_type=std_logic lab=d1}
C {lab_pin.sym} 480 100 0 0 {name=l1040 sig_type=std_logic lab=d1}
C {lab_pin.sym} 520 130 0 1 {name=l1041 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l1042 sig_type=std_logic lab=vss}
T {MND1 diode} 560 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNO1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l1043 sig_type=std_logic lab=e1}
C {lab_pin.sym} 880 100 0 0 {name=l1044 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 130 0 1 {name=l1045 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l1046 sig_type=std_logic lab=vss}
T {MNO1 1:1} 960 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MPD1 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l1047 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -100 0 0 {name=l1048 sig_type=std_logic lab=e1}
C {lab_pin.sym} 920 -70 0 1 {name=l1049 sig_type=std_logic lab=e1}
C {lab_pin.sym} 920 -100 0 1 {name=l1050 sig_type=std_logic lab=vdd}
T {MPD1 diode} 960 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MPO1 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l1051 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -100 0 0 {name=l1052 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1320 -70 0 1 {name=l1053 sig_type=std_logic lab=ictl1}
C {lab_pin.sym} 1320 -100 0 1 {name=l1054 sig_type=std_logic lab=vdd}
T {MPO1 weak inversion for
0.15 V of Vsd at 1.08 V} 1360 -120 0 0 0.2 0.2 {}
T {STAGE 2 CONTROL} -400 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 600 0 0 {name=MT2 l=1u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 1 {name=l1055 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 600 0 0 {name=l1056 sig_type=std_logic lab=ib}
C {lab_pin.sym} -280 630 0 1 {name=l1057 sig_type=std_logic lab=tail2}
C {lab_pin.sym} -280 600 0 1 {name=l1058 sig_type=std_logic lab=vdd}
T {MT2 0.6 x MPB, 30 uA,
the full Ictl} -240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 800 0 0 {name=MA2 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 770 0 1 {name=l1059 sig_type=std_logic lab=tail2}
C {lab_pin.sym} -320 800 0 0 {name=l1060 sig_type=std_logic lab=a}
C {lab_pin.sym} -280 830 0 1 {name=l1061 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 800 0 1 {name=l1062 sig_type=std_logic lab=vdd}
T {MA2 pin side. Weak inversion,
so the other side's current is
exponential in the pin below t2} -240 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=MB2 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l1063 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 80 800 0 0 {name=l1064 sig_type=std_logic lab=t2}
C {lab_pin.sym} 120 830 0 1 {name=l1065 sig_type=std_logic lab=d2}
C {lab_pin.sym} 120 800 0 1 {name=l1066 sig_type=std_logic lab=vdd}
T {MB2 threshold side} 160 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MZ2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l1067 sig_type=std_logic lab=ictl2}
C {lab_pin.sym} 1280 800 0 0 {name=l1068 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1320 830 0 1 {name=l1069 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l1070 sig_type=std_logic lab=vss}
T {MZ2 about 0.4 uA, takes the
off-state leakage of the mirrors
at 85 C} 1360 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MND2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l1071 sig_type=std_logic lab=d2}
C {lab_pin.sym} 480 800 0 0 {name=l1072 sig_type=std_logic lab=d2}
C {lab_pin.sym} 520 830 0 1 {name=l1073 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 800 0 1 {name=l1074 sig_type=std_logic lab=vss}
T {MND2 diode} 560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MNO2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l1075 sig_type=std_logic lab=e2}
C {lab_pin.sym} 880 800 0 0 {name=l1076 sig_type=std_logic lab=d2}
C {lab_pin.sym} 920 830 0 1 {name=l1077 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l1078 sig_type=std_logic lab=vss}
T {MNO2 1:1} 960 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPD2 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l1079 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l1080 sig_type=std_logic lab=e2}
C {lab_pin.sym} 920 630 0 1 {name=l1081 sig_type=std_logic lab=e2}
C {lab_pin.sym} 920 600 0 1 {name=l1082 sig_type=std_logic lab=vdd}
T {MPD2 diode} 960 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=MPO2 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l1083 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 600 0 0 {name=l1084 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1320 630 0 1 {name=l1085 sig_type=std_logic lab=ictl2}
C {lab_pin.sym} 1320 600 0 1 {name=l1086 sig_type=std_logic lab=vdd}
T {MPO2 weak inversion for
0.15 V of Vsd at 1.08 V} 1360 580 0 0 0.2 0.2 {}
T {STAGE 2 FLOOR} -400 1180 0 0 0.25 0.25 {}
T {A copy of stage 2's pair with its pin side at vss carries the current that the pair
leaks at a pin of 0 V. One and a half times that is taken from d2, so Ictl2 starts from
nil at the pin's low end at every temperature and still rises exponentially above it} -400 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1400 0 0 {name=MTR l=1u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1370 0 1 {name=l1087 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 1400 0 0 {name=l1088 sig_type=std_logic lab=ib}
C {lab_pin.sym} -280 1430 0 1 {name=l1089 sig_type=std_logic lab=tailr}
C {lab_pin.sym} -280 1400 0 1 {name=l1090 sig_type=std_logic lab=vdd}
T {MTR matches MT2} -240 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1600 0 0 {name=MAR l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1570 0 1 {name=l1091 sig_type=std_logic lab=tailr}
C {lab_pin.sym} -320 1600 0 0 {name=l1092 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 1630 0 1 {name=l1093 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 1600 0 1 {name=l1094 sig_type=std_logic lab=vdd}
T {MAR matches MA2} -240 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1600 0 0 {name=MBR l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1570 0 1 {name=l1095 sig_type=std_logic lab=tailr}
C {lab_pin.sym} 80 1600 0 0 {name=l1096 sig_type=std_logic lab=t2}
C {lab_pin.sym} 120 1630 0 1 {name=l1097 sig_type=std_logic lab=r}
C {lab_pin.sym} 120 1600 0 1 {name=l1098 sig_type=std_logic lab=vdd}
T {MBR matches MB2} 160 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=MRD l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l1099 sig_type=std_logic lab=r}
C {lab_pin.sym} 480 1600 0 0 {name=l1100 sig_type=std_logic lab=r}
C {lab_pin.sym} 520 1630 0 1 {name=l1101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1600 0 1 {name=l1102 sig_type=std_logic lab=vss}
T {MRD diode} 560 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MRS l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l1103 sig_type=std_logic lab=d2}
C {lab_pin.sym} 880 1600 0 0 {name=l1104 sig_type=std_logic lab=r}
C {lab_pin.sym} 920 1630 0 1 {name=l1105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1600 0 1 {name=l1106 sig_type=std_logic lab=vss}
T {MRS 1.5 x MRD} 960 1580 0 0 0.2 0.2 {}
