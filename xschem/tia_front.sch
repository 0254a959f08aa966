v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MAIN STAGE} -60 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1A l=0.25u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {CG input, L 0.25u for low Vth and y headroom; 20u a unit keeps VDSAT low at ss_hot} -60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=o1}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=g1}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2A l=0.25u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass, 1u/0.25u fingers as the vbg diode} 360 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -30 0 1 {name=p5 lab=x}
C {lab_pin.sym} 400 0 0 0 {name=p6 lab=vbgf}
C {lab_pin.sym} 440 30 0 1 {name=p7 lab=in}
C {lab_pin.sym} 440 0 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3A l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {booster, short L keeps x above in} 780 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -30 0 1 {name=p9 lab=y}
C {lab_pin.sym} 820 0 0 0 {name=p10 lab=x}
C {lab_pin.sym} 860 30 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M4A l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink, 2u/1u fingers as the vbn diode; 32u leaves M1 current at the 91 uA one level, ss_cold} 1200 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -30 0 1 {name=p13 lab=in}
C {lab_pin.sym} 1240 0 0 0 {name=p14 lab=vbn}
C {lab_pin.sym} 1280 30 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M5A l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {AI load, VSG near 0.6 V for low gm5 noise} 1620 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -30 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=p18 lab=g5}
C {lab_pin.sym} 1700 30 0 1 {name=p19 lab=o1}
C {lab_pin.sym} 1700 0 0 1 {name=p20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M6A l=1u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {x source, 3.5u/1u fingers on the 60u vbp diode: 0.7 of the core, M2 current cut for its noise} 2040 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=p21 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=p22 lab=vbp}
C {lab_pin.sym} 2120 30 0 1 {name=p23 lab=x}
C {lab_pin.sym} 2120 0 0 1 {name=p24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=M7A l=1u w=60u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {booster load, 2.5u/1u fingers as the vbp diode, 140 uA} 2460 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 -30 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} 2500 0 0 0 {name=p26 lab=vbp7}
C {lab_pin.sym} 2540 30 0 1 {name=p27 lab=y}
C {lab_pin.sym} 2540 0 0 1 {name=p28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 0 0 0 {name=M1B l=0.25u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second unit of M1} 2880 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2960 -30 0 1 {name=p29 lab=o1}
C {lab_pin.sym} 2920 0 0 0 {name=p30 lab=g1}
C {lab_pin.sym} 2960 30 0 1 {name=p31 lab=in}
C {lab_pin.sym} 2960 0 0 1 {name=p32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M2B l=0.25u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second unit of M2} -60 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 250 0 1 {name=p33 lab=x}
C {lab_pin.sym} -20 280 0 0 {name=p34 lab=vbgf}
C {lab_pin.sym} 20 310 0 1 {name=p35 lab=in}
C {lab_pin.sym} 20 280 0 1 {name=p36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 280 0 0 {name=M3B l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second unit of M3} 360 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 250 0 1 {name=p37 lab=y}
C {lab_pin.sym} 400 280 0 0 {name=p38 lab=x}
C {lab_pin.sym} 440 310 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 440 280 0 1 {name=p40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 280 0 0 {name=M4B l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second unit of M4} 780 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 250 0 1 {name=p41 lab=in}
C {lab_pin.sym} 820 280 0 0 {name=p42 lab=vbn}
C {lab_pin.sym} 860 310 0 1 {name=p43 lab=vss}
C {lab_pin.sym} 860 280 0 1 {name=p44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 280 0 0 {name=M5B l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second unit of M5} 1200 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 250 0 1 {name=p45 lab=vdd}
C {lab_pin.sym} 1240 280 0 0 {name=p46 lab=g5}
C {lab_pin.sym} 1280 310 0 1 {name=p47 lab=o1}
C {lab_pin.sym} 1280 280 0 1 {name=p48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 280 0 0 {name=M6B l=1u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second unit of M6} 1620 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 250 0 1 {name=p49 lab=vdd}
C {lab_pin.sym} 1660 280 0 0 {name=p50 lab=vbp}
C {lab_pin.sym} 1700 310 0 1 {name=p51 lab=x}
C {lab_pin.sym} 1700 280 0 1 {name=p52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 280 0 0 {name=M7B l=1u w=60u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second unit of M7} 2040 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 250 0 1 {name=p53 lab=vdd}
C {lab_pin.sym} 2080 280 0 0 {name=p54 lab=vbp7}
C {lab_pin.sym} 2120 310 0 1 {name=p55 lab=y}
C {lab_pin.sym} 2120 280 0 1 {name=p56 lab=vdd}
C {sg13g2_pr/rppd.sym} 2520 280 0 0 {name=R8 w=2u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {AI gate resistor, 100 ohm to limit its noise} 2460 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 250 0 0 {name=p57 lab=g5}
C {lab_pin.sym} 2520 310 0 0 {name=p58 lab=o1}
C {sg13g2_pr/rsil.sym} 2940 280 0 0 {name=R1 w=1u l=1u model=rsil body=vss spiceprefix=X b=0 m=1}
T {y to g1 link, loop break for the bench} 2880 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2940 250 0 0 {name=p59 lab=y}
C {lab_pin.sym} 2940 310 0 0 {name=p60 lab=g1}
C {sg13g2_pr/cap_cmim.sym} 0 560 0 0 {name=C1 model=cap_cmim w=7.1e-6 l=7.1e-6 m=1 spiceprefix=X}
T {Miller compensation, 77 fF} -60 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 530 0 0 {name=p61 lab=x}
C {lab_pin.sym} 0 590 0 0 {name=p62 lab=cz}
C {sg13g2_pr/rppd.sym} 420 560 0 0 {name=R3 w=0.5u l=3.66u model=rppd body=vss spiceprefix=X b=0 m=1}
T {nulling 2k, zero near the input pole} 360 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 530 0 0 {name=p63 lab=cz}
C {lab_pin.sym} 420 590 0 0 {name=p64 lab=y}
T {REPLICA} -60 1000 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M1R l=0.25u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica unit, half of M1} -60 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1090 0 1 {name=p65 lab=o1r}
C {lab_pin.sym} -20 1120 0 0 {name=p66 lab=g1r}
C {lab_pin.sym} 20 1150 0 1 {name=p67 lab=inr}
C {lab_pin.sym} 20 1120 0 1 {name=p68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1120 0 0 {name=M2R l=0.25u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica unit, half of M2} 360 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1090 0 1 {name=p69 lab=xr}
C {lab_pin.sym} 400 1120 0 0 {name=p70 lab=vbgf}
C {lab_pin.sym} 440 1150 0 1 {name=p71 lab=inr}
C {lab_pin.sym} 440 1120 0 1 {name=p72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1120 0 0 {name=M3R l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica unit, half of M3} 780 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1090 0 1 {name=p73 lab=yr}
C {lab_pin.sym} 820 1120 0 0 {name=p74 lab=xr}
C {lab_pin.sym} 860 1150 0 1 {name=p75 lab=vss}
C {lab_pin.sym} 860 1120 0 1 {name=p76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1120 0 0 {name=M4R l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica unit, half of M4} 1200 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1090 0 1 {name=p77 lab=inr}
C {lab_pin.sym} 1240 1120 0 0 {name=p78 lab=vbn}
C {lab_pin.sym} 1280 1150 0 1 {name=p79 lab=vss}
C {lab_pin.sym} 1280 1120 0 1 {name=p80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1120 0 0 {name=M5R l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica unit, half of M5} 1620 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1090 0 1 {name=p81 lab=vdd}
C {lab_pin.sym} 1660 1120 0 0 {name=p82 lab=g5r}
C {lab_pin.sym} 1700 1150 0 1 {name=p83 lab=o1r}
C {lab_pin.sym} 1700 1120 0 1 {name=p84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1120 0 0 {name=M6R l=1u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica unit, half of M6} 2040 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1090 0 1 {name=p85 lab=vdd}
C {lab_pin.sym} 2080 1120 0 0 {name=p86 lab=vbp}
C {lab_pin.sym} 2120 1150 0 1 {name=p87 lab=xr}
C {lab_pin.sym} 2120 1120 0 1 {name=p88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1120 0 0 {name=M7R l=1u w=60u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica unit, half of M7} 2460 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 1090 0 1 {name=p89 lab=vdd}
C {lab_pin.sym} 2500 1120 0 0 {name=p90 lab=vbp7r}
C {lab_pin.sym} 2540 1150 0 1 {name=p91 lab=yr}
C {lab_pin.sym} 2540 1120 0 1 {name=p92 lab=vdd}
C {sg13g2_pr/rppd.sym} 2940 1120 0 0 {name=R8R w=2u l=1.28u model=rppd body=vss spiceprefix=X b=0 m=1}
T {replica, twice R8} 2880 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 2940 1090 0 0 {name=p93 lab=g5r}
C {lab_pin.sym} 2940 1150 0 0 {name=p94 lab=o1r}
C {sg13g2_pr/rsil.sym} 0 1400 0 0 {name=R1R w=1u l=1u model=rsil body=vss spiceprefix=X b=0 m=1}
T {replica link} -60 1450 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1370 0 0 {name=p95 lab=yr}
C {lab_pin.sym} 0 1430 0 0 {name=p96 lab=g1r}
C {sg13g2_pr/cap_cmim.sym} 420 1400 0 0 {name=C1R model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
T {replica, half of C1} 360 1450 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1370 0 0 {name=p97 lab=xr}
C {lab_pin.sym} 420 1430 0 0 {name=p98 lab=czr}
C {sg13g2_pr/rppd.sym} 840 1400 0 0 {name=R3R w=0.5u l=7.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {replica, twice R3} 780 1450 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1370 0 0 {name=p99 lab=czr}
C {lab_pin.sym} 840 1430 0 0 {name=p100 lab=yr}
T {BIAS ISOLATION} -60 1840 0 0 0.5 0.5 {}
T {Without R7 the shared vbp line couples y into M6 and closes a positive loop through x.} 1680 1920 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1960 0 0 {name=R7 w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {keeps y off the shared vbp line} -60 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1930 0 0 {name=p101 lab=vbp}
C {lab_pin.sym} 0 1990 0 0 {name=p102 lab=vbp7}
C {sg13g2_pr/rppd.sym} 420 1960 0 0 {name=R7R w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {replica copy of R7} 360 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1930 0 0 {name=p103 lab=vbp}
C {lab_pin.sym} 420 1990 0 0 {name=p104 lab=vbp7r}
C {sg13g2_pr/rppd.sym} 840 1960 0 0 {name=R2 w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {vbg filter with C2} 780 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1930 0 0 {name=p105 lab=vbg}
C {lab_pin.sym} 840 1990 0 0 {name=p106 lab=vbgf}
C {sg13g2_pr/cap_cmim.sym} 1260 1960 0 0 {name=C2 model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
T {quiet M2 gate, 150 fF} 1200 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 1930 0 0 {name=p107 lab=vbgf}
C {lab_pin.sym} 1260 1990 0 0 {name=p108 lab=vss}
T {POWER DOWN} -60 2400 0 0 0.5 0.5 {}
T {The in clamp stays on until M16 outpulls M15, which needs current in vbn. Light cannot charge in before M4 is biased.} -60 2440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2520 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {en inverter} -60 2570 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2490 0 1 {name=p109 lab=vdd}
C {lab_pin.sym} -20 2520 0 0 {name=p110 lab=en}
C {lab_pin.sym} 20 2550 0 1 {name=p111 lab=enb}
C {lab_pin.sym} 20 2520 0 1 {name=p112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2520 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en inverter} 360 2570 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 2490 0 1 {name=p113 lab=enb}
C {lab_pin.sym} 400 2520 0 0 {name=p114 lab=en}
C {lab_pin.sym} 440 2550 0 1 {name=p115 lab=vss}
C {lab_pin.sym} 440 2520 0 1 {name=p116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2520 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {x clamp: 2u holds x under M6 through the count} 780 2570 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 2490 0 1 {name=p117 lab=x}
C {lab_pin.sym} 820 2520 0 0 {name=p118 lab=enb}
C {lab_pin.sym} 860 2550 0 1 {name=p119 lab=vss}
C {lab_pin.sym} 860 2520 0 1 {name=p120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2520 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {y clamp: 4u holds y, and so M1, off under M7 through the count} 1200 2570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 2490 0 1 {name=p121 lab=y}
C {lab_pin.sym} 1240 2520 0 0 {name=p122 lab=enb}
C {lab_pin.sym} 1280 2550 0 1 {name=p123 lab=vss}
C {lab_pin.sym} 1280 2520 0 1 {name=p124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2520 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {o1 to vdd, M5 and gain stage off} 1620 2570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 2490 0 1 {name=p125 lab=vdd}
C {lab_pin.sym} 1660 2520 0 0 {name=p126 lab=en}
C {lab_pin.sym} 1700 2550 0 1 {name=p127 lab=o1}
C {lab_pin.sym} 1700 2520 0 1 {name=p128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2520 0 0 {name=M11R l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica x clamp} 2040 2570 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2490 0 1 {name=p129 lab=xr}
C {lab_pin.sym} 2080 2520 0 0 {name=p130 lab=renb}
C {lab_pin.sym} 2120 2550 0 1 {name=p131 lab=vss}
C {lab_pin.sym} 2120 2520 0 1 {name=p132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2520 0 0 {name=M12R l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica y clamp} 2460 2570 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 2490 0 1 {name=p133 lab=yr}
C {lab_pin.sym} 2500 2520 0 0 {name=p134 lab=renb}
C {lab_pin.sym} 2540 2550 0 1 {name=p135 lab=vss}
C {lab_pin.sym} 2540 2520 0 1 {name=p136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 2520 0 0 {name=M13R l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica runs from bias_en, so o1r and o1f settle during the count} 2880 2570 0 0 0.2 0.2 {}
C {lab_pin.sym} 2960 2490 0 1 {name=p137 lab=vdd}
C {lab_pin.sym} 2920 2520 0 0 {name=p138 lab=ren}
C {lab_pin.sym} 2960 2550 0 1 {name=p139 lab=o1r}
C {lab_pin.sym} 2960 2520 0 1 {name=p140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {in clamp, 100 uA below 100 mV} -60 2850 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2770 0 1 {name=p141 lab=in}
C {lab_pin.sym} -20 2800 0 0 {name=p142 lab=hold}
C {lab_pin.sym} 20 2830 0 1 {name=p143 lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=p144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2800 0 0 {name=M14R l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M14; the replica has no light, so it clamps only while asleep} 360 2850 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 2770 0 1 {name=p145 lab=inr}
C {lab_pin.sym} 400 2800 0 0 {name=p146 lab=renb}
C {lab_pin.sym} 440 2830 0 1 {name=p147 lab=vss}
C {lab_pin.sym} 440 2800 0 1 {name=p148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2800 0 0 {name=M15 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, about 1 uA} 780 2850 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 2770 0 1 {name=p149 lab=vdd}
C {lab_pin.sym} 820 2800 0 0 {name=p150 lab=vss}
C {lab_pin.sym} 860 2830 0 1 {name=p151 lab=hold}
C {lab_pin.sym} 860 2800 0 1 {name=p152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2800 0 0 {name=M16 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vbn mirror 5 uA, releases the clamp} 1200 2850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 2770 0 1 {name=p153 lab=hold}
C {lab_pin.sym} 1240 2800 0 0 {name=p154 lab=vbn}
C {lab_pin.sym} 1280 2830 0 1 {name=p155 lab=sense}
C {lab_pin.sym} 1280 2800 0 1 {name=p156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2800 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable, no current asleep} 1620 2850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 2770 0 1 {name=p157 lab=sense}
C {lab_pin.sym} 1660 2800 0 0 {name=p158 lab=en}
C {lab_pin.sym} 1700 2830 0 1 {name=p159 lab=vss}
C {lab_pin.sym} 1700 2800 0 1 {name=p160 lab=vss}
T {WIRE LOADS} -60 3240 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 0 3360 0 0 {name=CIN model=cparasitic C=10f spiceprefix=X}
T {wire estimate} -60 3410 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3330 0 0 {name=p161 lab=in}
C {lab_pin.sym} 0 3390 0 0 {name=p162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 3360 0 0 {name=CO1 model=cparasitic C=15f spiceprefix=X}
T {wire estimate} 360 3410 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3330 0 0 {name=p163 lab=o1}
C {lab_pin.sym} 420 3390 0 0 {name=p164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 3360 0 0 {name=CX model=cparasitic C=4f spiceprefix=X}
T {wire estimate} 780 3410 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 3330 0 0 {name=p165 lab=x}
C {lab_pin.sym} 840 3390 0 0 {name=p166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 3360 0 0 {name=CY model=cparasitic C=6f spiceprefix=X}
T {wire estimate} 1200 3410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 3330 0 0 {name=p167 lab=y}
C {lab_pin.sym} 1260 3390 0 0 {name=p168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 3360 0 0 {name=CG1 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 1620 3410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 3330 0 0 {name=p169 lab=g1}
C {lab_pin.sym} 1680 3390 0 0 {name=p170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 3360 0 0 {name=CINR model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 2040 3410 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 3330 0 0 {name=p171 lab=inr}
C {lab_pin.sym} 2100 3390 0 0 {name=p172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2520 3360 0 0 {name=CO1R model=cparasitic C=8f spiceprefix=X}
T {wire estimate} 2460 3410 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 3330 0 0 {name=p173 lab=o1r}
C {lab_pin.sym} 2520 3390 0 0 {name=p174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2940 3360 0 0 {name=CXR model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 2880 3410 0 0 0.2 0.2 {}
C {lab_pin.sym} 2940 3330 0 0 {name=p175 lab=xr}
C {lab_pin.sym} 2940 3390 0 0 {name=p176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3640 0 0 {name=CYR model=cparasitic C=3f spiceprefix=X}
T {wire estimate} -60 3690 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3610 0 0 {name=p177 lab=yr}
C {lab_pin.sym} 0 3670 0 0 {name=p178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 3640 0 0 {name=CG1R model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 360 3690 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3610 0 0 {name=p179 lab=g1r}
C {lab_pin.sym} 420 3670 0 0 {name=p180 lab=vss}
C {iopin.sym} -500 0 0 0 {name=p181 lab=vdd}
C {iopin.sym} -500 20 0 0 {name=p182 lab=vss}
C {iopin.sym} -500 40 0 0 {name=p183 lab=in}
C {iopin.sym} -500 60 0 0 {name=p184 lab=o1}
C {iopin.sym} -500 80 0 0 {name=p185 lab=o1r}
C {iopin.sym} -500 100 0 0 {name=p186 lab=vbn}
C {iopin.sym} -500 120 0 0 {name=p187 lab=vbp}
C {iopin.sym} -500 140 0 0 {name=p188 lab=vbg}
C {iopin.sym} -500 160 0 0 {name=p189 lab=en}
C {iopin.sym} -500 180 0 0 {name=pren lab=ren}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3930 0 0 {name=M9R w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3900 0 1 {name=laM9R0 lab=vdd}
C {lab_pin.sym} -20 3930 0 0 {name=laM9R1 lab=ren}
C {lab_pin.sym} 20 3960 0 1 {name=laM9R2 lab=renb}
C {lab_pin.sym} 20 3930 0 1 {name=laM9R3 lab=vdd}
T {replica enable inverter} -60 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3930 0 0 {name=M10R w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3900 0 1 {name=laM10R0 lab=renb}
C {lab_pin.sym} 280 3930 0 0 {name=laM10R1 lab=ren}
C {lab_pin.sym} 320 3960 0 1 {name=laM10R2 lab=vss}
C {lab_pin.sym} 320 3930 0 1 {name=laM10R3 lab=vss}
T {replica enable inverter} 240 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3930 0 0 {name=M18 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3900 0 1 {name=laM180 lab=vdd}
C {lab_pin.sym} 580 3930 0 0 {name=laM181 lab=en}
C {lab_pin.sym} 620 3960 0 1 {name=laM182 lab=hold}
C {lab_pin.sym} 620 3930 0 1 {name=laM183 lab=vdd}
T {hold pulled up within a ns of en falling, before vbn and M4 let go of in} 540 3980 0 0 0.2 0.2 {}
