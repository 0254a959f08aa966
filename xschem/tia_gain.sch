v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -180 -520 -120 -520 {lab=vdd}
N -180 700 220 700 {lab=vss}
N -120 -520 -120 120 {lab=vdd}
N -120 -520 220 -520 {lab=vdd}
N -120 120 220 120 {lab=vdd}
N 0 -400 180 -400 {lab=o1}
N 0 420 140 420 {lab=fast}
N 140 300 140 420 {lab=fast}
N 140 300 180 300 {lab=fast}
N 140 420 140 540 {lab=fast}
N 140 540 180 540 {lab=fast}
N 220 -520 220 -430 {lab=vdd}
N 220 -520 920 -520 {lab=vdd}
N 220 -430 220 -400 {lab=vdd}
N 220 -370 220 -260 {lab=gn}
N 220 -260 220 -160 {lab=gn}
N 220 -260 560 -260 {lab=gn}
N 220 -100 220 0 {lab=vss}
N 220 0 560 0 {lab=vss}
N 220 120 220 270 {lab=vdd}
N 220 120 680 120 {lab=vdd}
N 220 270 220 300 {lab=vdd}
N 220 330 220 420 {lab=fastb}
N 220 420 220 510 {lab=fastb}
N 220 420 340 420 {lab=fastb}
N 220 540 220 570 {lab=vss}
N 220 570 220 700 {lab=vss}
N 220 700 960 700 {lab=vss}
N 340 420 500 420 {lab=fastb}
N 420 240 580 240 {lab=o1r}
N 500 340 500 420 {lab=fastb}
N 500 340 540 340 {lab=fastb}
N 560 -260 560 -160 {lab=gn}
N 560 -260 700 -260 {lab=gn}
N 560 -100 560 0 {lab=vss}
N 560 0 920 0 {lab=vss}
N 580 240 580 310 {lab=o1r}
N 580 240 820 240 {lab=o1r}
N 580 340 590 340 {lab=vdd}
N 580 370 580 440 {lab=o1f}
N 580 440 820 440 {lab=o1f}
N 590 285 590 340 {lab=vdd}
N 590 285 680 285 {lab=vdd}
N 680 120 680 285 {lab=vdd}
N 680 120 1260 120 {lab=vdd}
N 820 -400 880 -400 {lab=o1f}
N 820 240 820 310 {lab=o1r}
N 820 240 1040 240 {lab=o1r}
N 820 370 820 440 {lab=o1f}
N 820 440 1040 440 {lab=o1f}
N 920 -520 920 -430 {lab=vdd}
N 920 -430 920 -400 {lab=vdd}
N 920 -370 920 -260 {lab=gp}
N 920 -260 920 -160 {lab=gp}
N 920 -260 1260 -260 {lab=gp}
N 920 -100 920 0 {lab=vss}
N 920 0 1260 0 {lab=vss}
N 960 395 960 700 {lab=vss}
N 960 395 1030 395 {lab=vss}
N 960 700 1360 700 {lab=vss}
N 1030 340 1030 395 {lab=vss}
N 1030 340 1040 340 {lab=vss}
N 1040 240 1040 310 {lab=o1r}
N 1040 370 1040 440 {lab=o1f}
N 1040 440 1260 440 {lab=o1f}
N 1080 340 1120 340 {lab=fast}
N 1260 -260 1260 -160 {lab=gp}
N 1260 -260 1400 -260 {lab=gp}
N 1260 -100 1260 0 {lab=vss}
N 1260 0 1560 0 {lab=vss}
N 1260 120 1260 310 {lab=vdd}
N 1260 370 1260 440 {lab=o1f}
N 1260 440 1360 440 {lab=o1f}
N 1360 440 1360 530 {lab=o1f}
N 1360 440 1460 440 {lab=o1f}
N 1360 590 1360 700 {lab=vss}
N 1360 700 1560 700 {lab=vss}
N 1560 0 1560 700 {lab=vss}
C {iopin.sym} -180 -520 0 1 {name=p1 lab=vdd}
C {iopin.sym} -180 700 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 -400 0 1 {name=p3 lab=o1}
C {iopin.sym} 420 240 0 1 {name=p4 lab=o1r}
C {iopin.sym} 0 420 0 1 {name=p5 lab=fast}
C {iopin.sym} 1400 -260 0 0 {name=p6 lab=gp}
C {iopin.sym} 700 -260 0 0 {name=p7 lab=gn}
T {PAIR} 100 -490 0 0 0.3 0.3 {}
T {LOADS} 100 -210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M1 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3 x M5 (16u/0.13u): the 3:1 mirror
holds power at ff_hot} 310 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 -130 0 0 {name=R1 w=2e-6 l=2.93e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {410 ohm: with the 3:1 pair, 60 dBohm
overall and gn 0.34 V at tt} 235 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 -130 0 0 {name=C2 model=cparasitic C=6f spiceprefix=X}
T {wire to tia_buf} 575 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M2 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M1, gate
on filtered o1r} 1010 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -130 0 0 {name=R2 w=2e-6 l=2.93e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same as R1} 935 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 -130 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
T {wire to tia_buf} 1275 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -400 0 0 {name=l1 lab=o1f}
T {WAKE SWITCH} 100 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter for M4} 240 340 0 0 0.2 0.2 {}
T {inverter for M4} 240 580 0 0 0.2 0.2 {}
T {REPLICA FILTER} 480 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 340 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 820 340 0 0 {name=R3 w=0.5e-6 l=4.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 340 0 1 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 340 420 0 0 {name=l2 lab=fastb}
C {lab_pin.sym} 1120 340 0 1 {name=l3 lab=fast}
T {4u: passes o1f near vdd at wake,
cancels part of M3 charge} 540 470 0 0 0.2 0.2 {}
T {2.5 kohm, 32 MHz corner with C1} 740 190 0 0 0.2 0.2 {}
T {4u: o1f follows o1r
while fast is high, from
bias_en to stage_en + 2 cycles} 980 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 340 2 1 {name=C1 model=cap_cmim w=36.8e-6 l=36.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1360 560 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
T {2 pF to vdd for its kT/C; the replica
charges it during the count} 1275 385 0 0 0.2 0.2 {}
T {wire} 1375 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 440 0 1 {name=l4 lab=o1f}
