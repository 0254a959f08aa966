v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=gp}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=gn}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vbp}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=outp}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=outn}
T {CURRENT SOURCES} 0 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M3 l=1u w=125u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=p8 lab=vdd}
C {lab_pin.sym} 20 -130 0 1 {name=p9 lab=outp}
C {lab_pin.sym} -20 -160 0 0 {name=p10 lab=vbp}
C {lab_pin.sym} 20 -160 0 1 {name=p11 lab=vdd}
T {50 x vbp unit (2.5u/1u) for 290 uA at tt} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=M4 l=1u w=125u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=p12 lab=vdd}
C {lab_pin.sym} 420 -130 0 1 {name=p13 lab=outn}
C {lab_pin.sym} 380 -160 0 0 {name=p14 lab=vbp}
C {lab_pin.sym} 420 -160 0 1 {name=p15 lab=vdd}
T {same as M3} 340 -110 0 0 0.2 0.2 {}
T {FOLLOWERS} 0 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=M1 l=0.13u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p16 lab=outp}
C {lab_pin.sym} 20 90 0 1 {name=p17 lab=vss}
C {lab_pin.sym} -20 60 0 0 {name=p18 lab=gp}
C {lab_pin.sym} 20 60 0 1 {name=p19 lab=outp}
T {96u for gm into 100 fF, outp 0.81 V at tt} -60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 60 0 0 {name=M2 l=0.13u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=p20 lab=outn}
C {lab_pin.sym} 420 90 0 1 {name=p21 lab=vss}
C {lab_pin.sym} 380 60 0 0 {name=p22 lab=gn}
C {lab_pin.sym} 420 60 0 1 {name=p23 lab=outn}
T {same as M1} 340 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 260 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 230 0 0 {name=p24 lab=outp}
C {lab_pin.sym} 200 290 0 0 {name=p25 lab=vss}
T {wire and well} 140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 260 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=p26 lab=outn}
C {lab_pin.sym} 600 290 0 0 {name=p27 lab=vss}
T {wire and well} 540 310 0 0 0.2 0.2 {}
