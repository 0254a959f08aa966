v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -180 -640 -120 -640 {lab=vdd}
N -180 2500 480 2500 {lab=vss}
N -120 -640 -120 280 {lab=vdd}
N -120 -640 400 -640 {lab=vdd}
N -120 280 -120 1060 {lab=vdd}
N -120 280 220 280 {lab=vdd}
N -120 1060 -120 1780 {lab=vdd}
N -120 1060 220 1060 {lab=vdd}
N -120 1780 280 1780 {lab=vdd}
N 0 520 140 520 {lab=en}
N 0 1280 140 1280 {lab=boost}
N 40 -280 80 -280 {lab=en_n}
N 120 -380 120 -310 {lab=ngate}
N 120 -380 400 -380 {lab=ngate}
N 120 -280 120 -250 {lab=vss}
N 120 -250 120 140 {lab=vss}
N 120 140 400 140 {lab=vss}
N 140 400 140 520 {lab=en}
N 140 400 180 400 {lab=en}
N 140 520 140 640 {lab=en}
N 140 640 180 640 {lab=en}
N 140 1180 140 1280 {lab=boost}
N 140 1180 180 1180 {lab=boost}
N 140 1280 140 1380 {lab=boost}
N 140 1380 180 1380 {lab=boost}
N 200 1900 240 1900 {lab=pgate}
N 220 280 220 370 {lab=vdd}
N 220 280 460 280 {lab=vdd}
N 220 370 220 400 {lab=vdd}
N 220 430 220 520 {lab=en_n}
N 220 520 220 610 {lab=en_n}
N 220 520 330 520 {lab=en_n}
N 220 640 220 670 {lab=vss}
N 220 670 220 920 {lab=vss}
N 220 920 460 920 {lab=vss}
N 220 1060 220 1150 {lab=vdd}
N 220 1060 560 1060 {lab=vdd}
N 220 1150 220 1180 {lab=vdd}
N 220 1210 220 1280 {lab=boost_n}
N 220 1280 220 1350 {lab=boost_n}
N 220 1280 340 1280 {lab=boost_n}
N 220 1380 220 1410 {lab=vss}
N 220 1410 220 1680 {lab=vss}
N 220 1680 560 1680 {lab=vss}
N 280 1780 280 1870 {lab=vdd}
N 280 1780 480 1780 {lab=vdd}
N 280 1870 280 1900 {lab=vdd}
N 280 1930 280 2200 {lab=level}
N 280 2200 400 2200 {lab=level}
N 330 520 380 520 {lab=en_n}
N 380 400 380 520 {lab=en_n}
N 380 400 420 400 {lab=en_n}
N 380 520 380 640 {lab=en_n}
N 380 640 420 640 {lab=en_n}
N 400 -640 400 -550 {lab=vdd}
N 400 -640 800 -640 {lab=vdd}
N 400 -550 400 -520 {lab=vdd}
N 400 -490 400 -380 {lab=ngate}
N 400 -380 400 -350 {lab=ngate}
N 400 -350 400 -310 {lab=ngate}
N 400 -350 480 -350 {lab=ngate}
N 400 -280 400 -250 {lab=vss}
N 400 -250 400 140 {lab=vss}
N 400 140 560 140 {lab=vss}
N 400 1900 440 1900 {lab=pgate}
N 400 2200 480 2200 {lab=level}
N 420 2020 420 2100 {lab=vbg}
N 420 2020 480 2020 {lab=vbg}
N 420 2100 440 2100 {lab=vbg}
N 440 -520 600 -520 {lab=pgate}
N 440 -280 480 -280 {lab=ngate}
N 460 280 460 370 {lab=vdd}
N 460 280 1260 280 {lab=vdd}
N 460 370 460 400 {lab=vdd}
N 460 430 460 520 {lab=kick}
N 460 520 460 610 {lab=kick}
N 460 520 560 520 {lab=kick}
N 460 640 460 670 {lab=vss}
N 460 670 460 920 {lab=vss}
N 460 920 660 920 {lab=vss}
N 480 -350 480 -280 {lab=ngate}
N 480 -280 560 -280 {lab=ngate}
N 480 1180 520 1180 {lab=bgate}
N 480 1780 480 1870 {lab=vdd}
N 480 1870 480 1900 {lab=vdd}
N 480 1930 480 1980 {lab=vbg}
N 480 1980 480 2020 {lab=vbg}
N 480 1980 720 1980 {lab=vbg}
N 480 2020 480 2070 {lab=vbg}
N 480 2100 490 2100 {lab=vss}
N 480 2130 480 2200 {lab=level}
N 480 2200 480 2250 {lab=level}
N 480 2310 480 2340 {lab=level_tail}
N 480 2340 480 2370 {lab=level_tail}
N 480 2430 480 2500 {lab=vss}
N 480 2500 560 2500 {lab=vss}
N 490 2100 490 2145 {lab=vss}
N 490 2145 560 2145 {lab=vss}
N 500 1300 500 1380 {lab=bnode}
N 500 1300 560 1300 {lab=bnode}
N 500 1380 520 1380 {lab=bnode}
N 560 -280 560 -230 {lab=ngate}
N 560 -280 680 -280 {lab=ngate}
N 560 -170 560 140 {lab=vss}
N 560 140 700 140 {lab=vss}
N 560 520 660 520 {lab=kick}
N 560 1060 560 1150 {lab=vdd}
N 560 1060 1260 1060 {lab=vdd}
N 560 1150 560 1180 {lab=vdd}
N 560 1210 560 1260 {lab=bnode}
N 560 1260 560 1300 {lab=bnode}
N 560 1300 560 1330 {lab=bnode}
N 560 1330 560 1350 {lab=bnode}
N 560 1330 720 1330 {lab=bnode}
N 560 1380 560 1410 {lab=vss}
N 560 1410 560 1680 {lab=vss}
N 560 1680 800 1680 {lab=vss}
N 560 2145 560 2500 {lab=vss}
N 560 2500 720 2500 {lab=vss}
N 580 720 620 720 {lab=ngate}
N 600 -520 700 -520 {lab=pgate}
N 640 1280 680 1280 {lab=boost}
N 640 2100 680 2100 {lab=en_n}
N 660 520 660 690 {lab=kick}
N 660 520 860 520 {lab=kick}
N 660 720 660 750 {lab=vss}
N 660 750 660 920 {lab=vss}
N 660 920 980 920 {lab=vss}
N 680 -280 760 -280 {lab=ngate}
N 700 -520 700 -470 {lab=pgate}
N 700 -520 760 -520 {lab=pgate}
N 700 -470 800 -470 {lab=pgate}
N 700 -200 700 -160 {lab=degen}
N 700 -200 790 -200 {lab=degen}
N 700 -100 700 -50 {lab=degen_tail}
N 700 -50 700 -10 {lab=degen_tail}
N 700 50 700 140 {lab=vss}
N 700 140 1080 140 {lab=vss}
N 720 -400 760 -400 {lab=en}
N 720 1230 720 1250 {lab=vbn}
N 720 1230 1040 1230 {lab=vbn}
N 720 1280 730 1280 {lab=vss}
N 720 1310 720 1330 {lab=bnode}
N 720 1980 720 2070 {lab=vbg}
N 720 1980 940 1980 {lab=vbg}
N 720 2100 720 2130 {lab=vss}
N 720 2130 720 2500 {lab=vss}
N 720 2500 940 2500 {lab=vss}
N 730 1280 730 1345 {lab=vss}
N 730 1345 800 1345 {lab=vss}
N 790 -200 800 -200 {lab=degen}
N 800 -640 800 -550 {lab=vdd}
N 800 -640 1180 -640 {lab=vdd}
N 800 -550 800 -520 {lab=vdd}
N 800 -490 800 -470 {lab=pgate}
N 800 -470 800 -450 {lab=pgate}
N 800 -450 800 -430 {lab=pgate}
N 800 -450 1180 -450 {lab=pgate}
N 800 -400 810 -400 {lab=vss}
N 800 -370 800 -340 {lab=mid}
N 800 -340 800 -310 {lab=mid}
N 800 -280 810 -280 {lab=vss}
N 800 -250 800 -200 {lab=degen}
N 800 1345 800 1680 {lab=vss}
N 800 1680 1100 1680 {lab=vss}
N 810 -400 810 -355 {lab=vss}
N 810 -355 1080 -355 {lab=vss}
N 810 -280 810 -235 {lab=vss}
N 810 -235 1080 -235 {lab=vss}
N 840 440 900 440 {lab=pgate}
N 840 600 900 600 {lab=ngate}
N 900 440 900 490 {lab=pgate}
N 900 520 910 520 {lab=vss}
N 900 550 900 600 {lab=ngate}
N 910 520 910 565 {lab=vss}
N 910 565 980 565 {lab=vss}
N 940 1980 940 2070 {lab=vbg}
N 940 1980 1020 1980 {lab=vbg}
N 940 2130 940 2500 {lab=vss}
N 940 2500 2220 2500 {lab=vss}
N 960 1300 1000 1300 {lab=boost_n}
N 980 565 980 920 {lab=vss}
N 980 920 1260 920 {lab=vss}
N 1000 1350 1040 1350 {lab=vbn}
N 1040 1230 1040 1270 {lab=vbn}
N 1040 1230 1260 1230 {lab=vbn}
N 1040 1300 1050 1300 {lab=vss}
N 1040 1330 1040 1350 {lab=vbn}
N 1050 1300 1050 1345 {lab=vss}
N 1050 1345 1100 1345 {lab=vss}
N 1080 -355 1080 -235 {lab=vss}
N 1080 -235 1080 140 {lab=vss}
N 1080 140 1280 140 {lab=vss}
N 1100 -520 1140 -520 {lab=en}
N 1100 1345 1100 1680 {lab=vss}
N 1100 1680 1260 1680 {lab=vss}
N 1180 -640 1180 -550 {lab=vdd}
N 1180 -550 1180 -520 {lab=vdd}
N 1180 -490 1180 -450 {lab=pgate}
N 1180 -450 1280 -450 {lab=pgate}
N 1180 580 1220 580 {lab=en}
N 1180 740 1220 740 {lab=ngate}
N 1180 1180 1220 1180 {lab=pgate}
N 1200 400 1200 460 {lab=vbp}
N 1200 400 1220 400 {lab=vbp}
N 1200 460 1260 460 {lab=vbp}
N 1200 1300 1200 1380 {lab=vbn}
N 1200 1300 1260 1300 {lab=vbn}
N 1200 1380 1220 1380 {lab=vbn}
N 1260 280 1260 370 {lab=vdd}
N 1260 280 1820 280 {lab=vdd}
N 1260 370 1260 400 {lab=vdd}
N 1260 430 1260 460 {lab=vbp}
N 1260 460 1260 490 {lab=vbp}
N 1260 490 1260 550 {lab=vbp}
N 1260 490 1820 490 {lab=vbp}
N 1260 580 1270 580 {lab=vss}
N 1260 610 1260 670 {lab=sink}
N 1260 670 1260 710 {lab=sink}
N 1260 740 1260 770 {lab=vss}
N 1260 770 1260 920 {lab=vss}
N 1260 920 1380 920 {lab=vss}
N 1260 1060 1260 1150 {lab=vdd}
N 1260 1150 1260 1180 {lab=vdd}
N 1260 1210 1260 1230 {lab=vbn}
N 1260 1230 1260 1300 {lab=vbn}
N 1260 1230 1480 1230 {lab=vbn}
N 1260 1300 1260 1350 {lab=vbn}
N 1260 1380 1260 1410 {lab=vss}
N 1260 1410 1260 1680 {lab=vss}
N 1260 1680 1480 1680 {lab=vss}
N 1270 580 1270 625 {lab=vss}
N 1270 625 1380 625 {lab=vss}
N 1280 -450 1280 -410 {lab=pgate}
N 1280 -350 1280 140 {lab=vss}
N 1280 140 2220 140 {lab=vss}
N 1380 625 1380 920 {lab=vss}
N 1380 920 1920 920 {lab=vss}
N 1400 1380 1440 1380 {lab=en_n}
N 1480 1230 1480 1350 {lab=vbn}
N 1480 1230 1700 1230 {lab=vbn}
N 1480 1380 1480 1410 {lab=vss}
N 1480 1410 1480 1680 {lab=vss}
N 1480 1680 1700 1680 {lab=vss}
N 1700 1230 1700 1350 {lab=vbn}
N 1700 1230 1900 1230 {lab=vbn}
N 1700 1410 1700 1680 {lab=vss}
N 1700 1680 1900 1680 {lab=vss}
N 1740 400 1780 400 {lab=en}
N 1820 280 1820 370 {lab=vdd}
N 1820 370 1820 400 {lab=vdd}
N 1820 430 1820 490 {lab=vbp}
N 1820 490 1920 490 {lab=vbp}
N 1900 1230 1900 1350 {lab=vbn}
N 1900 1230 2020 1230 {lab=vbn}
N 1900 1410 1900 1680 {lab=vss}
N 1900 1680 2220 1680 {lab=vss}
N 1920 490 1920 550 {lab=vbp}
N 1920 490 2020 490 {lab=vbp}
N 1920 610 1920 920 {lab=vss}
N 1920 920 2220 920 {lab=vss}
N 2220 140 2220 920 {lab=vss}
N 2220 920 2220 1680 {lab=vss}
N 2220 1680 2220 2500 {lab=vss}
C {iopin.sym} -180 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} -180 2500 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 520 0 1 {name=p3 lab=en}
C {iopin.sym} 0 1280 0 1 {name=p4 lab=boost}
C {iopin.sym} 2020 1230 0 0 {name=p5 lab=vbn}
C {iopin.sym} 2020 490 0 0 {name=p6 lab=vbp}
C {iopin.sym} 1020 1980 0 0 {name=p7 lab=vbg}
T {CORE} 40 -610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -280 0 0 {name=MN4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -520 0 1 {name=MP2 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -280 0 1 {name=MN1 w=44u l=1u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -520 0 0 {name=MP1 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -400 0 0 {name=MN3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -280 0 0 {name=MN2 w=352u l=1u ng=176 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rsil.sym} 700 -130 0 1 {name=R1 w=0.5e-6 l=74e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 700 20 0 1 {name=R1S w=0.5e-6 l=74e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 560 -200 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -520 0 0 {name=MP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1280 -380 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
T {sleep: ngate to vss} 60 -230 0 0 0.2 0.2 {}
T {core mirror,
matched to MP1} 250 -470 0 0 0.2 0.2 {}
T {core diode: 22 x
2u/1u, moderate
inversion, so the
current follows 1/R} 230 -230 0 0 0.2 0.2 {}
T {core mirror:
4 x 4u/1u at 10 uA} 910 -500 0 0 0.2 0.2 {}
T {sleep cut: stops
the leak of MN2} 910 -415 0 0 0.2 0.2 {}
T {degenerated side:
K = 8, 176 x 2u/1u} 910 -300 0 0 0.2 0.2 {}
T {core resistor with R1S:
2.1k of rsil sets
41 uA at tt} 820 -150 0 0 0.2 0.2 {}
T {all rsil: its +3100 ppm/K
against the PTAT current
keeps the core flat
over temperature} 820 0 0 0 0.2 0.2 {}
T {wire} 575 -160 0 0 0.2 0.2 {}
T {sleep: pgate to vdd} 1200 -600 0 0 0.2 0.2 {}
T {wire} 1295 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 -280 0 0 {name=l1 lab=en_n}
C {lab_wire.sym} 600 -520 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 720 -400 0 0 {name=l3 lab=en}
C {lab_wire.sym} 800 -340 0 0 {name=l4 lab=mid}
C {lab_wire.sym} 680 -280 0 0 {name=l5 lab=ngate}
C {lab_wire.sym} 790 -200 0 0 {name=l6 lab=degen}
C {lab_wire.sym} 700 -50 0 0 {name=l7 lab=degen_tail}
C {lab_pin.sym} 1100 -520 0 0 {name=l8 lab=en}
T {ENABLE} 100 310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MP5 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MN8 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable inverter} 240 440 0 0 0.2 0.2 {}
T {enable inverter} 240 680 0 0 0.2 0.2 {}
C {lab_wire.sym} 330 520 0 0 {name=l9 lab=en_n}
T {START-UP} 400 310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 400 0 0 {name=MP4 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 640 0 0 {name=MN7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=MN6 w=11u l=1u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 520 0 0 {name=MN5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak pull-up,
about 3 uA} 480 440 0 0 0.2 0.2 {}
T {sleep: kick low} 450 690 0 0 0.2 0.2 {}
T {sense: a quarter of MN1,
beats MP4 once running} 680 770 0 0 0.2 0.2 {}
T {start-up: strong kick,
short L leaks less} 920 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 720 0 0 {name=l10 lab=ngate}
C {lab_wire.sym} 560 520 0 0 {name=l11 lab=kick}
C {lab_pin.sym} 840 440 0 0 {name=l12 lab=pgate}
C {lab_pin.sym} 840 600 0 0 {name=l13 lab=ngate}
T {VBP} 1140 310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 400 0 0 {name=MP10 w=60u l=1u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MP11 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 580 0 0 {name=MN15 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 740 0 0 {name=MN14 w=132u l=1u ng=66 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1920 580 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
T {vbp diode: 24 x 2.5u/1u at 6 uA,
about 0.23 V of overdrive for
the follower sources} 1360 375 0 0 0.2 0.2 {}
T {clamp} 1840 440 0 0 0.2 0.2 {}
T {cut: no clamp current,
no leak} 1400 565 0 0 0.2 0.2 {}
T {sinks 3 x the core for vbp,
at the density of MN1} 1400 725 0 0 0.2 0.2 {}
T {line to every stage} 1900 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 400 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1180 580 0 0 {name=l15 lab=en}
C {lab_wire.sym} 1260 670 0 0 {name=l16 lab=sink}
C {lab_pin.sym} 1180 740 0 0 {name=l17 lab=ngate}
T {BOOST} 100 1090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1180 0 0 {name=MP6 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1380 0 0 {name=MN9 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {boost inverter} 240 1220 0 0 0.2 0.2 {}
T {boost inverter} 240 1420 0 0 0.2 0.2 {}
T {VBN} 400 1090 0 0 0.3 0.3 {}
T {VBG} 100 1810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1900 0 0 {name=MP9 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1900 0 0 {name=MP8 w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2100 0 0 {name=MN12 w=4u l=0.25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 480 2280 0 1 {name=R2 w=1e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2100 0 0 {name=MN13 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 940 2100 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
T {extra 40 uA
stiffens level} 280 1940 0 0 0.2 0.2 {}
T {feeds vbg: 20 uA} 500 1830 0 0 0.2 0.2 {}
T {vbg diode: 4 x
1u/0.25u at 5 uA} 295 2115 0 0 0.2 0.2 {}
T {level with R2S:
0.25 V at tt} 150 2230 0 0 0.2 0.2 {}
T {clamp: released
with en} 740 2140 0 0 0.2 0.2 {}
T {line to every stage} 920 2150 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1900 0 0 {name=l20 lab=pgate}
C {lab_pin.sym} 400 1900 0 0 {name=l21 lab=pgate}
C {lab_pin.sym} 640 2100 0 0 {name=l22 lab=en_n}
C {lab_wire.sym} 400 2200 0 0 {name=l23 lab=level}
C {lab_pin.sym} 340 1280 0 1 {name=l101 lab=boost_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1180 0 0 {name=MP7B w=48u l=1u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1380 0 0 {name=MN10B w=24u l=1u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1180 0 0 {name=l102 lab=bgate}
C {lab_wire.sym} 560 1260 0 0 {name=l103 lab=bnode}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1280 0 0 {name=MS1 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1280 0 0 {name=l104 lab=boost}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1300 0 0 {name=MS2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1350 0 0 {name=l105 lab=vbn}
C {lab_pin.sym} 960 1300 0 0 {name=l106 lab=boost_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1180 0 0 {name=MP7 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1380 0 0 {name=MN10 w=8u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1180 0 0 {name=l107 lab=pgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1380 0 0 {name=MN11 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1380 0 0 {name=l108 lab=en_n}
C {sg13g2_pr/cap_cpara.sym} 1700 1380 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 1380 0 1 {name=CN model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
T {boost leg: 3 x MP7, on while
fast is high; its gate is
switched, never its drain} 580 1060 0 0 0.2 0.2 {}
T {boost diode: 3 x MN10
at its density, so
bnode sits at vbn} 575 1440 0 0 0.2 0.2 {}
T {boost switch: vbn settles 4 x
faster while fast is high} 660 1160 0 0 0.2 0.2 {}
T {dummy: half of MS1,
takes back its
channel charge} 890 1400 0 0 0.2 0.2 {}
T {feeds vbn: 40 uA} 1280 1100 0 0 0.2 0.2 {}
T {vbn diode: 4 x
2u/1u at 10 uA} 1275 1440 0 0 0.2 0.2 {}
T {clamp: vbn released
with en, so it charges
during the count} 1490 1440 0 0 0.2 0.2 {}
T {line to every
stage} 1715 1440 0 0 0.2 0.2 {}
T {5 pF: filters vbn
above about 12 MHz
with MN10} 1915 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 480 2400 0 1 {name=R2S w=0.5e-6 l=97e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 480 2340 0 0 {name=l109 lab=level_tail}
T {rsil share: in sits lower at cold,
where M1 needs the room} 120 2390 0 0 0.2 0.2 {}
N 2420 1370 2420 1330 {lab=pgate}
N 2420 1330 2800 1330 {lab=pgate}
N 2800 1330 2800 1370 {lab=pgate}
N 2340 1330 2420 1330 {lab=pgate}
N 2420 1430 2420 1470 {lab=bgate}
N 2420 1470 2800 1470 {lab=bgate}
N 2800 1430 2800 1470 {lab=bgate}
N 2800 1470 3060 1470 {lab=bgate}
N 3060 1260 3060 1470 {lab=bgate}
N 3060 1470 3140 1470 {lab=bgate}
N 2420 1400 2510 1400 {lab=vss}
N 2800 1400 2890 1400 {lab=vdd}
N 2340 1400 2380 1400 {lab=boost}
N 2700 1400 2760 1400 {lab=boost_n}
N 3060 1200 3060 1230 {lab=vdd}
N 3060 1170 3060 1200 {lab=vdd}
N 3060 1170 3130 1170 {lab=vdd}
N 2980 1230 3020 1230 {lab=boost}
T {BOOST GATE} 2340 1090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=MN16 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 1400 0 0 {name=MP12 w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 1230 0 0 {name=MP13 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass while fast is high;
8u so that MP7B's gate
keeps up with pgate
at ss_cold} 2340 1510 0 0 0.2 0.2 {}
T {pass for pgate
near vdd} 2720 1510 0 0 0.2 0.2 {}
T {MP7B off once fast
falls: no current,
and nothing on pgate} 3150 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2340 1330 0 0 {name=l110 lab=pgate}
C {lab_pin.sym} 2510 1400 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2890 1400 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 2340 1400 0 0 {name=l113 lab=boost}
C {lab_pin.sym} 2700 1400 0 0 {name=l114 lab=boost_n}
C {lab_pin.sym} 3130 1170 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2980 1230 0 0 {name=l116 lab=boost}
C {lab_pin.sym} 3140 1470 0 1 {name=l117 lab=bgate}
