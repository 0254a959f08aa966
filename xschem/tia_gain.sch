v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=o1}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=o1r}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=fast}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=gp}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=gn}
T {PAIR} 0 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=p8 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=p9 lab=gn}
C {lab_pin.sym} -20 -60 0 0 {name=p10 lab=o1}
C {lab_pin.sym} 20 -60 0 1 {name=p11 lab=vdd}
T {3 x M5 (16u/0.13u): the 3:1 mirror holds power at ff_hot} -60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M2 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=p12 lab=vdd}
C {lab_pin.sym} 420 -30 0 1 {name=p13 lab=gp}
C {lab_pin.sym} 380 -60 0 0 {name=p14 lab=o1f}
C {lab_pin.sym} 420 -60 0 1 {name=p15 lab=vdd}
T {same as M1, gate on filtered o1r} 340 -10 0 0 0.2 0.2 {}
T {LOADS} 0 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=R1 w=2e-6 l=2.93e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 170 0 0 {name=p16 lab=gn}
C {lab_pin.sym} 20 230 0 0 {name=p17 lab=vss}
T {410 ohm: with the 3:1 pair, 60 dBohm overall and gn 0.34 V at tt} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=R2 w=2e-6 l=2.93e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 0 {name=p18 lab=gp}
C {lab_pin.sym} 420 230 0 0 {name=p19 lab=vss}
T {same as R1} 360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 200 0 0 {name=C2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=p20 lab=gn}
C {lab_pin.sym} 200 230 0 0 {name=p21 lab=vss}
T {wire to tia_buf} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=p22 lab=gp}
C {lab_pin.sym} 600 230 0 0 {name=p23 lab=vss}
T {wire to tia_buf} 540 250 0 0 0.2 0.2 {}
T {REPLICA FILTER} 800 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 -60 0 0 {name=R3 w=0.5e-6 l=4.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -90 0 0 {name=p24 lab=o1r}
C {lab_pin.sym} 820 -30 0 0 {name=p25 lab=o1f}
T {2.5 kohm, 32 MHz corner with C1} 760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -60 0 0 {name=C1 model=cap_cmim w=36.8e-6 l=36.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -90 0 0 {name=p26 lab=o1f}
C {lab_pin.sym} 1000 -30 0 0 {name=p27 lab=vdd}
T {2 pF to vdd for its kT/C; the replica charges it during the count} 940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 -60 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1160 -90 0 0 {name=p28 lab=o1f}
C {lab_pin.sym} 1160 -30 0 0 {name=p29 lab=vss}
T {wire} 1100 -10 0 0 0.2 0.2 {}
T {WAKE SWITCH} 800 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 200 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=p30 lab=o1r}
C {lab_pin.sym} 840 230 0 1 {name=p31 lab=o1f}
C {lab_pin.sym} 800 200 0 0 {name=p32 lab=fast}
C {lab_pin.sym} 840 200 0 1 {name=p33 lab=vss}
T {4u: o1f follows o1r within the 32 ns of fast at ss_cold} 760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=p34 lab=o1r}
C {lab_pin.sym} 1120 230 0 1 {name=p35 lab=o1f}
C {lab_pin.sym} 1080 200 0 0 {name=p36 lab=fastb}
C {lab_pin.sym} 1120 200 0 1 {name=p37 lab=vdd}
T {4u: passes o1f near vdd at wake, cancels part of M3 charge} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 420 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 390 0 1 {name=p38 lab=fastb}
C {lab_pin.sym} 840 450 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 800 420 0 0 {name=p40 lab=fast}
C {lab_pin.sym} 840 420 0 1 {name=p41 lab=vss}
T {inverter for M4} 760 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 420 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 390 0 1 {name=p42 lab=vdd}
C {lab_pin.sym} 1120 450 0 1 {name=p43 lab=fastb}
C {lab_pin.sym} 1080 420 0 0 {name=p44 lab=fast}
C {lab_pin.sym} 1120 420 0 1 {name=p45 lab=vdd}
T {inverter for M4} 1040 470 0 0 0.2 0.2 {}
