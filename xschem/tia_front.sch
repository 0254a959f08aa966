v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -80 0 -40 0 {lab=vdd}
N -80 2960 380 2960 {lab=vss}
N -40 0 -40 1160 {lab=vdd}
N -40 0 180 0 {lab=vdd}
N -40 1160 -40 2320 {lab=vdd}
N -40 1160 180 1160 {lab=vdd}
N -40 2320 1020 2320 {lab=vdd}
N 40 860 180 860 {lab=in}
N 40 2460 220 2460 {lab=vbp}
N 40 2740 220 2740 {lab=vbg}
N 120 180 140 180 {lab=vbp}
N 120 480 140 480 {lab=vbgf}
N 120 1340 140 1340 {lab=vbp}
N 120 1640 140 1640 {lab=vbgf}
N 180 0 180 150 {lab=vdd}
N 180 0 370 0 {lab=vdd}
N 180 150 180 180 {lab=vdd}
N 180 210 180 350 {lab=x}
N 180 350 180 450 {lab=x}
N 180 350 370 350 {lab=x}
N 180 480 190 480 {lab=vss}
N 180 510 180 860 {lab=in}
N 180 860 240 860 {lab=in}
N 180 970 200 970 {lab=vbn}
N 180 1160 180 1310 {lab=vdd}
N 180 1160 740 1160 {lab=vdd}
N 180 1310 180 1340 {lab=vdd}
N 180 1370 180 1540 {lab=xr}
N 180 1540 180 1610 {lab=xr}
N 180 1540 480 1540 {lab=xr}
N 180 1640 190 1640 {lab=vss}
N 180 1670 180 2020 {lab=inr}
N 180 2020 240 2020 {lab=inr}
N 180 2130 200 2130 {lab=vbn}
N 180 2610 220 2610 {lab=vbp7}
N 190 480 190 525 {lab=vss}
N 190 525 220 525 {lab=vss}
N 190 1640 190 1685 {lab=vss}
N 190 1685 220 1685 {lab=vss}
N 220 2460 220 2490 {lab=vbp}
N 220 2460 520 2460 {lab=vbp}
N 220 2550 220 2610 {lab=vbp7}
N 220 2740 220 2770 {lab=vbg}
N 220 2830 220 2850 {lab=vbgf}
N 220 2850 380 2850 {lab=vbgf}
N 240 860 240 940 {lab=in}
N 240 860 370 860 {lab=in}
N 240 970 240 1000 {lab=vss}
N 240 1000 240 1120 {lab=vss}
N 240 1120 430 1120 {lab=vss}
N 240 2020 240 2100 {lab=inr}
N 240 2020 600 2020 {lab=inr}
N 240 2130 240 2160 {lab=vss}
N 240 2160 240 2280 {lab=vss}
N 240 2280 800 2280 {lab=vss}
N 310 180 330 180 {lab=vbp}
N 310 480 330 480 {lab=vbgf}
N 370 0 370 150 {lab=vdd}
N 370 0 740 0 {lab=vdd}
N 370 150 370 180 {lab=vdd}
N 370 210 370 350 {lab=x}
N 370 350 370 380 {lab=x}
N 370 380 370 450 {lab=x}
N 370 380 480 380 {lab=x}
N 370 480 380 480 {lab=vss}
N 370 510 370 860 {lab=in}
N 370 860 430 860 {lab=in}
N 370 970 390 970 {lab=vbn}
N 380 480 380 525 {lab=vss}
N 380 525 410 525 {lab=vss}
N 380 2850 500 2850 {lab=vbgf}
N 380 2910 380 2960 {lab=vss}
N 380 2960 1020 2960 {lab=vss}
N 430 860 430 940 {lab=in}
N 430 860 1520 860 {lab=in}
N 430 970 430 1000 {lab=vss}
N 430 1000 430 1120 {lab=vss}
N 430 1120 800 1120 {lab=vss}
N 460 660 480 660 {lab=enb}
N 460 1820 480 1820 {lab=renb}
N 480 380 520 380 {lab=x}
N 480 1540 520 1540 {lab=xr}
N 480 2610 520 2610 {lab=vbp7r}
N 520 380 520 630 {lab=x}
N 520 380 580 380 {lab=x}
N 520 660 520 690 {lab=vss}
N 520 690 520 820 {lab=vss}
N 520 820 640 820 {lab=vss}
N 520 1540 520 1790 {lab=xr}
N 520 1540 580 1540 {lab=xr}
N 520 1820 520 1850 {lab=vss}
N 520 1850 520 1980 {lab=vss}
N 520 1980 640 1980 {lab=vss}
N 520 2460 520 2490 {lab=vbp}
N 520 2550 520 2610 {lab=vbp7r}
N 580 230 740 230 {lab=y}
N 580 290 580 305 {lab=cz}
N 580 305 580 320 {lab=cz}
N 580 380 640 380 {lab=x}
N 580 1390 740 1390 {lab=yr}
N 580 1450 580 1465 {lab=czr}
N 580 1465 580 1480 {lab=czr}
N 580 1540 640 1540 {lab=xr}
N 600 2020 1520 2020 {lab=inr}
N 640 380 680 380 {lab=x}
N 640 820 740 820 {lab=vss}
N 640 1540 680 1540 {lab=xr}
N 640 1980 740 1980 {lab=vss}
N 680 180 700 180 {lab=vbp7}
N 680 380 680 480 {lab=x}
N 680 380 870 380 {lab=x}
N 680 480 700 480 {lab=x}
N 680 1340 700 1340 {lab=vbp7r}
N 680 1540 680 1640 {lab=xr}
N 680 1640 700 1640 {lab=xr}
N 740 0 740 150 {lab=vdd}
N 740 0 930 0 {lab=vdd}
N 740 150 740 180 {lab=vdd}
N 740 210 740 230 {lab=y}
N 740 230 740 270 {lab=y}
N 740 270 740 450 {lab=y}
N 740 270 930 270 {lab=y}
N 740 480 740 510 {lab=vss}
N 740 510 740 820 {lab=vss}
N 740 820 800 820 {lab=vss}
N 740 1160 740 1310 {lab=vdd}
N 740 1310 740 1340 {lab=vdd}
N 740 1370 740 1390 {lab=yr}
N 740 1390 740 1430 {lab=yr}
N 740 1430 740 1610 {lab=yr}
N 740 1430 1040 1430 {lab=yr}
N 740 1640 740 1670 {lab=vss}
N 740 1670 740 1980 {lab=vss}
N 740 1980 800 1980 {lab=vss}
N 800 820 800 1120 {lab=vss}
N 800 820 930 820 {lab=vss}
N 800 1120 1620 1120 {lab=vss}
N 800 1980 800 2280 {lab=vss}
N 800 1980 1040 1980 {lab=vss}
N 800 2280 1620 2280 {lab=vss}
N 800 2620 940 2620 {lab=en}
N 870 180 890 180 {lab=vbp7}
N 870 380 870 480 {lab=x}
N 870 480 890 480 {lab=x}
N 930 0 930 150 {lab=vdd}
N 930 150 930 180 {lab=vdd}
N 930 210 930 230 {lab=y}
N 930 230 930 270 {lab=y}
N 930 230 1040 230 {lab=y}
N 930 270 930 450 {lab=y}
N 930 480 930 510 {lab=vss}
N 930 510 930 820 {lab=vss}
N 930 820 1040 820 {lab=vss}
N 940 2500 940 2620 {lab=en}
N 940 2500 980 2500 {lab=en}
N 940 2620 940 2740 {lab=en}
N 940 2740 980 2740 {lab=en}
N 980 660 1000 660 {lab=enb}
N 980 1820 1000 1820 {lab=renb}
N 1020 2320 1020 2470 {lab=vdd}
N 1020 2320 1320 2320 {lab=vdd}
N 1020 2470 1020 2500 {lab=vdd}
N 1020 2530 1020 2620 {lab=enb}
N 1020 2620 1020 2710 {lab=enb}
N 1020 2620 1080 2620 {lab=enb}
N 1020 2740 1020 2770 {lab=vss}
N 1020 2770 1020 2960 {lab=vss}
N 1020 2960 1320 2960 {lab=vss}
N 1040 230 1040 630 {lab=y}
N 1040 230 1160 230 {lab=y}
N 1040 660 1040 690 {lab=vss}
N 1040 690 1040 820 {lab=vss}
N 1040 820 1160 820 {lab=vss}
N 1040 1430 1040 1790 {lab=yr}
N 1040 1430 1160 1430 {lab=yr}
N 1040 1820 1040 1850 {lab=vss}
N 1040 1850 1040 1980 {lab=vss}
N 1040 1980 1160 1980 {lab=vss}
N 1160 230 1250 230 {lab=y}
N 1160 820 1320 820 {lab=vss}
N 1160 1430 1250 1430 {lab=yr}
N 1160 1980 1320 1980 {lab=vss}
N 1200 2620 1260 2620 {lab=ren}
N 1250 230 1260 230 {lab=y}
N 1250 1430 1260 1430 {lab=yr}
N 1260 230 1260 320 {lab=y}
N 1260 380 1260 480 {lab=g1}
N 1260 480 1320 480 {lab=g1}
N 1260 1430 1260 1480 {lab=yr}
N 1260 1540 1260 1640 {lab=g1r}
N 1260 1640 1320 1640 {lab=g1r}
N 1260 2500 1260 2620 {lab=ren}
N 1260 2500 1280 2500 {lab=ren}
N 1260 2620 1260 2740 {lab=ren}
N 1260 2740 1280 2740 {lab=ren}
N 1320 480 1450 480 {lab=g1}
N 1320 1640 1450 1640 {lab=g1r}
N 1320 2320 1320 2470 {lab=vdd}
N 1320 2320 1600 2320 {lab=vdd}
N 1320 2470 1320 2500 {lab=vdd}
N 1320 2530 1320 2620 {lab=renb}
N 1320 2620 1320 2710 {lab=renb}
N 1320 2620 1400 2620 {lab=renb}
N 1320 2740 1320 2770 {lab=vss}
N 1320 2770 1320 2960 {lab=vss}
N 1320 2960 1800 2960 {lab=vss}
N 1450 480 1460 480 {lab=g1}
N 1450 1640 1480 1640 {lab=g1r}
N 1460 400 1460 480 {lab=g1}
N 1460 400 1760 400 {lab=g1}
N 1460 480 1480 480 {lab=g1}
N 1520 0 1520 150 {lab=vdd_load}
N 1520 0 1710 0 {lab=vdd_load}
N 1710 0 1820 0 {lab=vdd_load}
N 1710 0 1710 80 {lab=vdd_load}
N 1710 140 1710 180 {lab=g5}
N 1520 150 1520 180 {lab=vdd_load}
N 1520 210 1520 320 {lab=o1}
N 1520 320 1520 450 {lab=o1}
N 1520 320 1640 320 {lab=o1}
N 1520 480 1530 480 {lab=vss}
N 1520 510 1520 860 {lab=in}
N 1520 860 1620 860 {lab=in}
N 1520 1160 1520 1310 {lab=vdd_load}
N 1520 1160 1710 1160 {lab=vdd_load}
N 1710 1160 2000 1160 {lab=vdd_load}
N 1710 1160 1710 1240 {lab=vdd_load}
N 1710 1300 1710 1340 {lab=g5r}
N 1520 1310 1520 1340 {lab=vdd_load}
N 1520 1370 1520 1480 {lab=o1r}
N 1520 1480 1520 1610 {lab=o1r}
N 1520 1480 1640 1480 {lab=o1r}
N 1520 1640 1530 1640 {lab=vss}
N 1520 1670 1520 2020 {lab=inr}
N 1520 2020 1620 2020 {lab=inr}
N 1520 2500 1560 2500 {lab=en}
N 1530 480 1530 525 {lab=vss}
N 1530 525 1560 525 {lab=vss}
N 1530 1640 1530 1685 {lab=vss}
N 1530 1685 1560 1685 {lab=vss}
N 1560 180 1610 180 {lab=g5}
N 1560 970 1580 970 {lab=hold}
N 1560 1340 1610 1340 {lab=g5r}
N 1560 2130 1580 2130 {lab=renb}
N 1600 2320 1600 2470 {lab=vdd}
N 1600 2320 1800 2320 {lab=vdd}
N 1600 2470 1600 2500 {lab=vdd}
N 1600 2530 1600 2600 {lab=hold}
N 1600 2600 1800 2600 {lab=hold}
N 1610 180 1640 180 {lab=g5}
N 1610 1340 1640 1340 {lab=g5r}
N 1620 860 1620 940 {lab=in}
N 1620 860 1720 860 {lab=in}
N 1620 970 1620 1000 {lab=vss}
N 1620 1000 1620 1120 {lab=vss}
N 1620 1120 1720 1120 {lab=vss}
N 1620 2020 1620 2100 {lab=inr}
N 1620 2020 1840 2020 {lab=inr}
N 1620 2130 1620 2160 {lab=vss}
N 1620 2160 1620 2280 {lab=vss}
N 1620 2280 1840 2280 {lab=vss}
N 1620 2680 1760 2680 {lab=vbn}
N 1640 180 1640 230 {lab=g5}
N 1640 180 1710 180 {lab=g5}
N 1710 180 1780 180 {lab=g5}
N 1640 1340 1710 1340 {lab=g5r}
N 1640 290 1640 320 {lab=o1}
N 1640 320 1820 320 {lab=o1}
N 1640 1340 1640 1390 {lab=g5r}
N 1640 1450 1640 1480 {lab=o1r}
N 1640 1480 2000 1480 {lab=o1r}
N 1720 860 1820 860 {lab=in}
N 1720 1120 2080 1120 {lab=vss}
N 1740 2820 1760 2820 {lab=en}
N 1760 400 1760 480 {lab=g1}
N 1760 480 1780 480 {lab=g1}
N 1800 2320 1800 2470 {lab=vdd}
N 1800 2470 1800 2500 {lab=vdd}
N 1800 2530 1800 2600 {lab=hold}
N 1800 2600 1800 2650 {lab=hold}
N 1800 2600 1880 2600 {lab=hold}
N 1800 2680 1810 2680 {lab=vss}
N 1800 2710 1800 2760 {lab=sense}
N 1800 2760 1800 2790 {lab=sense}
N 1800 2820 1800 2850 {lab=vss}
N 1800 2850 1800 2960 {lab=vss}
N 1800 2960 1920 2960 {lab=vss}
N 1810 2680 1810 2715 {lab=vss}
N 1810 2715 1920 2715 {lab=vss}
N 1820 0 1820 150 {lab=vdd_load}
N 1820 0 2000 0 {lab=vdd_load}
N 1820 150 1820 180 {lab=vdd_load}
N 1820 210 1820 320 {lab=o1}
N 1820 320 1820 350 {lab=o1}
N 1820 350 1820 450 {lab=o1}
N 1820 350 2000 350 {lab=o1}
N 1820 480 1830 480 {lab=vss}
N 1820 510 1820 860 {lab=in}
N 1830 480 1830 525 {lab=vss}
N 1830 525 1860 525 {lab=vss}
N 1840 2280 2080 2280 {lab=vss}
N 1840 2500 1950 2500 {lab=vss}
N 1920 2715 1920 2960 {lab=vss}
N 1920 2960 1950 2960 {lab=vss}
N 1940 180 1960 180 {lab=holdb}
N 1940 1340 1960 1340 {lab=renbb}
N 1950 2500 1950 2960 {lab=vss}
N 1950 2960 2200 2960 {lab=vss}
N 2000 0 2000 150 {lab=vdd_load}
N 2000 150 2000 180 {lab=vdd_load}
N 2000 210 2000 350 {lab=o1}
N 2000 350 2080 350 {lab=o1}
N 2000 1160 2000 1310 {lab=vdd_load}
N 2000 1310 2000 1340 {lab=vdd_load}
N 2000 1370 2000 1480 {lab=o1r}
N 2000 1480 2080 1480 {lab=o1r}
N 2080 350 2140 350 {lab=o1}
N 2080 1120 2200 1120 {lab=vss}
N 2080 1480 2140 1480 {lab=o1r}
N 2080 2280 2200 2280 {lab=vss}
N 2200 1120 2200 2280 {lab=vss}
N 2200 2280 2200 2960 {lab=vss}
C {iopin.sym} -80 0 0 1 {name=p181 lab=vdd}
C {iopin.sym} -80 2960 0 1 {name=p182 lab=vss}
C {iopin.sym} 40 860 0 1 {name=p183 lab=in}
C {iopin.sym} 2140 350 0 0 {name=p184 lab=o1}
C {iopin.sym} 2140 1480 0 0 {name=p185 lab=o1r}
C {iopin.sym} 1620 2680 0 1 {name=p186 lab=vbn}
C {iopin.sym} 40 2460 0 1 {name=p187 lab=vbp}
C {iopin.sym} 40 2740 0 1 {name=p188 lab=vbg}
C {iopin.sym} 800 2620 0 1 {name=p189 lab=en}
C {iopin.sym} 1200 2620 0 1 {name=p190 lab=ren}
C {iopin.sym} 1440 0 0 1 {name=p191 lab=vdd_load}
N 1440 0 1520 0 {lab=vdd_load}
C {lab_pin.sym} 1520 1160 0 0 {name=l111 lab=vdd_load}
T {load supply, its own pin so that the
loads' current can be read; vdd above} 1250 -70 0 0 0.2 0.2 {}
T {MAIN STAGE} 40 30 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 180 0 0 {name=M6A l=1u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 480 0 0 {name=M2A l=0.25u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 970 0 0 {name=M4A l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 180 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 120 480 0 0 {name=l2 lab=vbgf}
C {lab_pin.sym} 220 525 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 180 970 0 0 {name=l4 lab=vbn}
T {x source, 3.5u/1u fingers on the
60u vbp diode: 0.7 of the core,
M2 current cut for its noise} 190 70 0 0 0.2 0.2 {}
T {pass, 1u/0.25u fingers
as the vbg diode} 190 540 0 0 0.2 0.2 {}
T {sink, 2u/1u fingers as the
vbn diode; 32u leaves M1
current at the 91 uA one
level, ss_cold} 250 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 180 0 0 {name=M6B l=1u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 480 0 0 {name=M2B l=0.25u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 970 0 0 {name=M4B l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 310 180 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 310 480 0 0 {name=l6 lab=vbgf}
C {lab_pin.sym} 410 525 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 370 970 0 0 {name=l8 lab=vbn}
T {second unit of M6} 380 80 0 0 0.2 0.2 {}
T {second unit of M2} 380 540 0 0 0.2 0.2 {}
T {second unit of M4} 440 1030 0 0 0.2 0.2 {}
C {lab_wire.sym} 480 380 0 0 {name=l9 lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 660 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 660 0 0 {name=l10 lab=enb}
T {x clamp: 2u holds x
under M6 through
the count} 530 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 580 350 2 1 {name=C1 model=cap_cmim w=9.6e-6 l=9.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 580 260 2 1 {name=R3 w=0.5u l=3.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 580 305 0 0 {name=l11 lab=cz}
T {Miller compensation, 140 fF:
58 deg at ff_cold, which leaves
room for the AI peaking} 440 300 0 0 0.2 0.2 {}
T {nulling 2k, zero near
the input pole} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 180 0 0 {name=M7A l=1u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=M3A l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 180 0 0 {name=l12 lab=vbp7}
T {booster load, 140 uA;
5u/1u fingers, half the
drain strips on y} 750 70 0 0 0.2 0.2 {}
T {booster, short L
keeps x above in} 750 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 910 180 0 0 {name=M7B l=1u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 480 0 0 {name=M3B l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 180 0 0 {name=l13 lab=vbp7}
T {second unit of M7} 940 80 0 0 0.2 0.2 {}
T {second unit of M3} 940 525 0 0 0.2 0.2 {}
C {lab_wire.sym} 1250 230 0 0 {name=l14 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 660 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 660 0 0 {name=l15 lab=enb}
T {y clamp: 4u holds
y, and so M1, off
under M7 through
the count} 1050 705 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1260 350 0 0 {name=R1 w=1u l=1u model=rsil body=vss spiceprefix=X b=0 m=1}
T {y to g1 link, loop
break for the bench} 1385 335 0 0 0.2 0.2 {}
C {lab_wire.sym} 1450 480 0 0 {name=l16 lab=g1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 180 0 1 {name=M5A l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 480 0 0 {name=M1A l=0.25u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {AI load, VSG near 0.6 V
for low gm5 noise} 1530 80 0 0 0.2 0.2 {}
T {CG input, L 0.25u for low
Vth and y headroom; 20u a
unit keeps VDSAT low at ss_hot} 1530 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 260 0 0 {name=R8 w=0.5u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
T {AI gate resistor, 1.15 kohm with C5:
lift 1.25 at ff, peaking at ff_cold
bounds it; a longer R8 costs noise} 1655 332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 180 0 0 {name=M5B l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=M1B l=0.25u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second unit of M5} 1830 96 0 0 0.2 0.2 {}
T {second unit of M1} 1830 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 525 0 1 {name=l17 lab=vss}
C {lab_wire.sym} 1610 180 0 0 {name=l18 lab=g5}
C {lab_pin.sym} 1560 525 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 180 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 180 0 0 {name=l20 lab=holdb}
T {o1 to vdd until hold
falls, so the kick of g1
at stage_en finds it held} 2010 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 970 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 970 0 0 {name=l21 lab=hold}
T {in clamp, 100 uA
below 100 mV} 1630 1015 0 0 0.2 0.2 {}
T {REPLICA} 40 1190 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1340 0 0 {name=M6R l=1u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1640 0 0 {name=M2R l=0.25u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2130 0 0 {name=M4R l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1340 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 120 1640 0 0 {name=l23 lab=vbgf}
C {lab_pin.sym} 220 1685 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 180 2130 0 0 {name=l25 lab=vbn}
T {replica unit, half of M6} 190 1240 0 0 0.2 0.2 {}
T {replica unit, half of M2} 190 1700 0 0 0.2 0.2 {}
T {replica unit, half of M4} 250 2190 0 0 0.2 0.2 {}
C {lab_wire.sym} 480 1540 0 0 {name=l26 lab=xr}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1820 0 0 {name=M11R l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1820 0 0 {name=l27 lab=renb}
T {replica x clamp} 530 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 580 1510 2 1 {name=C1R model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 580 1420 2 1 {name=R3R w=0.5u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 580 1465 0 0 {name=l28 lab=czr}
T {replica, half of C1} 440 1460 0 0 0.2 0.2 {}
T {replica nulling, 6u: its own loop margin} 440 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1340 0 0 {name=M7R l=1u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1640 0 0 {name=M3R l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1340 0 0 {name=l29 lab=vbp7r}
T {replica unit, half of M7} 750 1240 0 0 0.2 0.2 {}
T {replica unit, half of M3} 750 1685 0 0 0.2 0.2 {}
C {lab_wire.sym} 1250 1430 0 0 {name=l30 lab=yr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1820 0 0 {name=M12R l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1820 0 0 {name=l31 lab=renb}
T {replica y clamp} 1050 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1260 1510 0 0 {name=R1R w=1u l=1u model=rsil body=vss spiceprefix=X b=0 m=1}
T {replica link} 1385 1495 0 0 0.2 0.2 {}
C {lab_wire.sym} 1450 1640 0 0 {name=l32 lab=g1r}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1340 0 1 {name=M5R l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1640 0 0 {name=M1R l=0.25u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica unit, half of M5} 1530 1240 0 0 0.2 0.2 {}
T {replica unit, half of M1} 1530 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 1420 0 0 {name=R8R w=0.5u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {replica, twice R8} 1655 1492 0 0 0.2 0.2 {}
C {lab_wire.sym} 1610 1340 0 0 {name=l33 lab=g5r}
C {lab_pin.sym} 1560 1685 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1340 0 0 {name=M13R l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1340 0 0 {name=l35 lab=renbb}
T {replica runs from bias_en,
so o1r and o1f settle in the
count; lets go after renb} 2010 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2130 0 0 {name=M14R l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 2130 0 0 {name=l36 lab=renb}
T {matches M14; the replica
has no light, so it clamps
only while asleep} 1630 2175 0 0 0.2 0.2 {}
C {lab_wire.sym} 600 2020 0 0 {name=l37 lab=inr}
T {BIAS ISOLATION} 40 2350 0 0 0.5 0.5 {}
T {Without R7 the shared vbp line couples y
into M6 and closes a positive loop through x.} 40 2650 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 220 2520 0 0 {name=R7 w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 2520 0 0 {name=R7R w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {keeps y off the
shared vbp line} 235 2565 0 0 0.2 0.2 {}
T {replica copy
of R7} 535 2565 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 2610 0 0 {name=l38 lab=vbp7}
C {lab_pin.sym} 480 2610 0 0 {name=l39 lab=vbp7r}
C {sg13g2_pr/rppd.sym} 220 2800 0 0 {name=R2 w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 380 2880 0 0 {name=C2 model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
T {vbg filter with C2} 235 2740 0 0 0.2 0.2 {}
T {quiet M2 gate, 150 fF} 395 2800 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 2850 0 1 {name=l40 lab=vbgf}
T {POWER DOWN} 800 2350 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2500 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2740 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en inverter} 1040 2540 0 0 0.2 0.2 {}
T {en inverter} 1040 2780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 2620 0 1 {name=l41 lab=enb}
T {IN CLAMP} 1620 2350 0 0 0.5 0.5 {}
T {The in clamp stays on until M16
outpulls M15, which needs current
in vbn. Light cannot charge in
before M4 is biased.} 1980 2650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2500 0 1 {name=M15 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 2680 0 0 {name=M16 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 2820 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak pull-up,
about 1 uA} 1835 2545 0 0 0.2 0.2 {}
T {vbn mirror 5 uA,
releases the clamp} 1810 2725 0 0 0.2 0.2 {}
T {enable, no current asleep} 1810 2865 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 2600 0 1 {name=l42 lab=hold}
C {lab_wire.sym} 1800 2760 0 0 {name=l43 lab=sense}
C {lab_pin.sym} 1740 2820 0 0 {name=l44 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2500 0 0 {name=M9R l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2740 0 0 {name=M10R l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 2620 0 1 {name=l101 lab=renb}
T {replica enable inverter} 1340 2540 0 0 0.2 0.2 {}
T {replica enable inverter} 1340 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 2500 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2500 0 0 {name=l102 lab=en}
T {hold pulled up within a ns of
en falling, before vbn and M4
let go of in} 1500 2610 0 0 0.2 0.2 {}
N 2360 2470 2360 2500 {lab=vdd}
N 2360 2440 2360 2470 {lab=vdd}
N 2360 2530 2360 2620 {lab=holdb}
N 2360 2620 2360 2710 {lab=holdb}
N 2360 2620 2420 2620 {lab=holdb}
N 2300 2500 2320 2500 {lab=hold}
N 2300 2500 2300 2620 {lab=hold}
N 2300 2620 2300 2740 {lab=hold}
N 2300 2740 2320 2740 {lab=hold}
N 2260 2620 2300 2620 {lab=hold}
N 2360 2740 2360 2770 {lab=vss}
N 2360 2770 2360 2800 {lab=vss}
N 2660 2470 2660 2500 {lab=vdd}
N 2660 2440 2660 2470 {lab=vdd}
N 2660 2530 2660 2620 {lab=renbb}
N 2660 2620 2660 2710 {lab=renbb}
N 2660 2620 2720 2620 {lab=renbb}
N 2600 2500 2620 2500 {lab=renb}
N 2600 2500 2600 2620 {lab=renb}
N 2600 2620 2600 2740 {lab=renb}
N 2600 2740 2620 2740 {lab=renb}
N 2560 2620 2600 2620 {lab=renb}
N 2660 2740 2660 2770 {lab=vss}
N 2660 2770 2660 2800 {lab=vss}
T {RELEASE} 2260 2350 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 2500 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2740 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold inverter:
M13 lets go of o1
once the in clamp
has let go of in} 2380 2540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 2440 3 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2360 2800 1 1 {name=l104 lab=vss}
C {lab_pin.sym} 2260 2620 0 0 {name=l105 lab=hold}
C {lab_pin.sym} 2420 2620 0 1 {name=l106 lab=holdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 2500 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 2740 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second replica inverter:
M13R lets go one gate
after the y clamp} 2680 2540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 2440 3 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2660 2800 1 1 {name=l108 lab=vss}
C {lab_pin.sym} 2560 2620 0 0 {name=l109 lab=renb}
C {lab_pin.sym} 2720 2620 0 1 {name=l110 lab=renbb}
C {sg13g2_pr/cap_cmim.sym} 1710 110 2 0 {name=C5 model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
T {AI gate cap, about 20 fF: the
inductance with half the R8 noise} 1722 12 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1710 1270 2 0 {name=C5R model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
T {replica, half C5} 1735 1255 0 0 0.2 0.2 {}
