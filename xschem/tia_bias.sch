v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 w=44u l=1u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ngate}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ngate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {core diode: 22 x 2u/1u, moderate inversion, so the current follows 1/R} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN2 w=352u l=1u ng=176 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ngate}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=degen}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {degenerated side: K = 8, 176 x 2u/1u} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=pgate}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {sleep cut: stops the leak of MN2} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 780 0 0 0 {name=R1 w=0.5e-6 l=74e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l13 lab=degen}
C {lab_pin.sym} 780 30 0 0 {name=l14 lab=degen_tail}
T {core resistor with R1S: 2.1k of rsil sets 41 uA at tt} 720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 860 0 0 0 {name=R1S w=0.5e-6 l=74e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -30 0 0 {name=l13s lab=degen_tail}
C {lab_pin.sym} 860 30 0 0 {name=l14s lab=vss}
T {all rsil: its +3100 ppm/K against the PTAT current keeps the core flat over temperature} 840 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP1 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=pgate}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=pgate}
C {lab_pin.sym} 1060 0 0 1 {name=l18 lab=vdd}
T {core mirror: 4 x 4u/1u at 10 uA} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP2 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=pgate}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=ngate}
C {lab_pin.sym} 1320 0 0 1 {name=l22 lab=vdd}
T {core mirror, matched to MP1} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l24 lab=en}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=pgate}
C {lab_pin.sym} 20 220 0 1 {name=l26 lab=vdd}
T {sleep: pgate to vdd} -60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MN4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l27 lab=ngate}
C {lab_pin.sym} 240 220 0 0 {name=l28 lab=en_n}
C {lab_pin.sym} 280 250 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 280 220 0 1 {name=l30 lab=vss}
T {sleep: ngate to vss} 200 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MN5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l31 lab=pgate}
C {lab_pin.sym} 500 220 0 0 {name=l32 lab=kick}
C {lab_pin.sym} 540 250 0 1 {name=l33 lab=ngate}
C {lab_pin.sym} 540 220 0 1 {name=l34 lab=vss}
T {start-up: strong kick, short L leaks less} 460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=MP4 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 760 220 0 0 {name=l36 lab=en_n}
C {lab_pin.sym} 800 250 0 1 {name=l37 lab=kick}
C {lab_pin.sym} 800 220 0 1 {name=l38 lab=vdd}
T {weak pull-up, about 3 uA} 720 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MN6 w=11u l=1u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l39 lab=kick}
C {lab_pin.sym} 1020 220 0 0 {name=l40 lab=ngate}
C {lab_pin.sym} 1060 250 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1060 220 0 1 {name=l42 lab=vss}
T {sense: a quarter of MN1, beats MP4 once running} 980 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MN7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l43 lab=kick}
C {lab_pin.sym} 1280 220 0 0 {name=l44 lab=en_n}
C {lab_pin.sym} 1320 250 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1320 220 0 1 {name=l46 lab=vss}
T {sleep: kick low} 1240 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MP5 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l48 lab=en}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=en_n}
C {lab_pin.sym} 20 440 0 1 {name=l50 lab=vdd}
T {enable inverter} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MN8 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l51 lab=en_n}
C {lab_pin.sym} 240 440 0 0 {name=l52 lab=en}
C {lab_pin.sym} 280 470 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 280 440 0 1 {name=l54 lab=vss}
T {enable inverter} 200 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MP6 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 500 440 0 0 {name=l56 lab=boost}
C {lab_pin.sym} 540 470 0 1 {name=l57 lab=boost_n}
C {lab_pin.sym} 540 440 0 1 {name=l58 lab=vdd}
T {boost inverter} 460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MN9 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l59 lab=boost_n}
C {lab_pin.sym} 760 440 0 0 {name=l60 lab=boost}
C {lab_pin.sym} 800 470 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 800 440 0 1 {name=l62 lab=vss}
T {boost inverter} 720 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=MP7 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1020 440 0 0 {name=l64 lab=pgate}
C {lab_pin.sym} 1060 470 0 1 {name=l65 lab=vbn}
C {lab_pin.sym} 1060 440 0 1 {name=l66 lab=vdd}
T {feeds vbn: 40 uA} 980 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MN10 w=8u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l67 lab=vbn}
C {lab_pin.sym} 1280 440 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 1320 470 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1320 440 0 1 {name=l70 lab=vss}
T {vbn diode: 4 x 2u/1u at 10 uA} 1240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MN11 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=vbn}
C {lab_pin.sym} -20 660 0 0 {name=l72 lab=en_n}
C {lab_pin.sym} 20 690 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l74 lab=vss}
T {clamp: vbn released with en, so it charges during the count} -60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 660 0 0 {name=MP8 w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 240 660 0 0 {name=l76 lab=pgate}
C {lab_pin.sym} 280 690 0 1 {name=l77 lab=vbg}
C {lab_pin.sym} 280 660 0 1 {name=l78 lab=vdd}
T {feeds vbg: 20 uA} 200 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=MN12 w=4u l=0.25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l79 lab=vbg}
C {lab_pin.sym} 500 660 0 0 {name=l80 lab=vbg}
C {lab_pin.sym} 540 690 0 1 {name=l81 lab=level}
C {lab_pin.sym} 540 660 0 1 {name=l82 lab=vss}
T {vbg diode: 4 x 1u/0.25u at 5 uA} 460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 660 0 0 {name=MP9 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 760 660 0 0 {name=l84 lab=pgate}
C {lab_pin.sym} 800 690 0 1 {name=l85 lab=level}
C {lab_pin.sym} 800 660 0 1 {name=l86 lab=vdd}
T {extra 40 uA stiffens level} 720 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 660 0 0 {name=R2 w=1e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 630 0 0 {name=l87 lab=level}
C {lab_pin.sym} 1040 690 0 0 {name=l88 lab=level_tail}
T {level with R2S: 0.25 V at tt} 980 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=MN13 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l89 lab=vbg}
C {lab_pin.sym} 1280 660 0 0 {name=l90 lab=en_n}
C {lab_pin.sym} 1320 690 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1320 660 0 1 {name=l92 lab=vss}
T {clamp: released with en} 1240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MN14 w=132u l=1u ng=66 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l93 lab=sink}
C {lab_pin.sym} -20 880 0 0 {name=l94 lab=ngate}
C {lab_pin.sym} 20 910 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l96 lab=vss}
T {sinks 3 x the core for vbp, at the density of MN1} -60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=MN15 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l97 lab=vbp}
C {lab_pin.sym} 240 880 0 0 {name=l98 lab=en}
C {lab_pin.sym} 280 910 0 1 {name=l99 lab=sink}
C {lab_pin.sym} 280 880 0 1 {name=l100 lab=vss}
T {cut: no clamp current, no leak} 200 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=MP10 w=60u l=1u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 500 880 0 0 {name=l102 lab=vbp}
C {lab_pin.sym} 540 910 0 1 {name=l103 lab=vbp}
C {lab_pin.sym} 540 880 0 1 {name=l104 lab=vdd}
T {vbp diode: 24 x 2.5u/1u at 6 uA, about 0.23 V of overdrive for the follower sources} 460 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 880 0 0 {name=MP11 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 760 880 0 0 {name=l106 lab=en}
C {lab_pin.sym} 800 910 0 1 {name=l107 lab=vbp}
C {lab_pin.sym} 800 880 0 1 {name=l108 lab=vdd}
T {clamp} 720 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 880 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 850 0 0 {name=l109 lab=ngate}
C {lab_pin.sym} 1040 910 0 0 {name=l110 lab=vss}
T {wire} 980 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 880 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 850 0 0 {name=l111 lab=pgate}
C {lab_pin.sym} 1300 910 0 0 {name=l112 lab=vss}
T {wire} 1240 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l113 lab=vbn}
C {lab_pin.sym} 0 1130 0 0 {name=l114 lab=vss}
T {line to every stage} -60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 1100 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 260 1070 0 0 {name=l115 lab=vbp}
C {lab_pin.sym} 260 1130 0 0 {name=l116 lab=vss}
T {line to every stage} 200 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1100 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l117 lab=vbg}
C {lab_pin.sym} 520 1130 0 0 {name=l118 lab=vss}
T {line to every stage} 460 1150 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=en}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=boost}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vbp}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=vbg}
C {sg13g2_pr/rsil.sym} 0 1390 0 0 {name=R2S w=0.5e-6 l=97e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1360 0 0 {name=laR2S0 lab=level_tail}
C {lab_pin.sym} 0 1420 0 0 {name=laR2S1 lab=vss}
T {rsil share: in lower at cold, where M1 needs the room} -60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1390 0 0 {name=CN model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1360 0 0 {name=laCN0 lab=vbn}
C {lab_pin.sym} 300 1420 0 0 {name=laCN1 lab=vss}
T {5 pF: filters vbn above about 12 MHz with MN10} 240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1390 0 0 {name=MP7B w=48u l=1u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1360 0 1 {name=laMP7B0 lab=vdd}
C {lab_pin.sym} 580 1390 0 0 {name=laMP7B1 lab=pgate}
C {lab_pin.sym} 620 1420 0 1 {name=laMP7B2 lab=bnode}
C {lab_pin.sym} 620 1390 0 1 {name=laMP7B3 lab=vdd}
T {boost leg: 3 x MP7, always on, so switching it kicks no line} 540 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1390 0 0 {name=MN10B w=24u l=1u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1360 0 1 {name=laMN10B0 lab=bnode}
C {lab_pin.sym} 880 1390 0 0 {name=laMN10B1 lab=bnode}
C {lab_pin.sym} 920 1420 0 1 {name=laMN10B2 lab=vss}
C {lab_pin.sym} 920 1390 0 1 {name=laMN10B3 lab=vss}
T {boost diode: 3 x MN10 at its density, so bnode sits at vbn} 840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1390 0 0 {name=MS1 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1360 0 1 {name=laMS10 lab=vbn}
C {lab_pin.sym} 1180 1390 0 0 {name=laMS11 lab=boost}
C {lab_pin.sym} 1220 1420 0 1 {name=laMS12 lab=bnode}
C {lab_pin.sym} 1220 1390 0 1 {name=laMS13 lab=vss}
T {boost switch: vbn settles 4 x faster while fast is high} 1140 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1610 0 0 {name=MS2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1580 0 1 {name=laMS20 lab=vbn}
C {lab_pin.sym} -20 1610 0 0 {name=laMS21 lab=boost_n}
C {lab_pin.sym} 20 1640 0 1 {name=laMS22 lab=vbn}
C {lab_pin.sym} 20 1610 0 1 {name=laMS23 lab=vss}
T {dummy: half of MS1, takes back its channel charge} -60 1660 0 0 0.2 0.2 {}
