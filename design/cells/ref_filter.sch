v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE-SIDE LOW-PASS} -380 -300 0 0 0.4 0.4 {}
T {keeps the replica TIA and follower noise out of the band} -380 -260 0 0 0.25 0.25 {}
C {iopin.sym} -340 -180 0 0 {name=p1 lab=in}
C {iopin.sym} -340 -150 0 0 {name=p2 lab=out}
C {iopin.sym} -340 -120 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -120 1 0 {name=R1 w=1e-6 l=31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -30 -120 0 0 {name=l1 lab=in}
C {lab_pin.sym} 30 -120 0 1 {name=l2 lab=out}
T {8.1 kOhm with 10 pF puts the corner near 2 MHz} -60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 -60 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l3 lab=out}
C {lab_pin.sym} 120 -30 0 1 {name=l4 lab=vss}
T {10 pF as two cells, kT/C 20 uV rms} 150 -40 0 0 0.2 0.2 {}
T {in, out ~0.8 V (0.72 to 0.86), no DC current} -380 40 0 0 0.25 0.25 {}
