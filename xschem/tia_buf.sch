v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 60 -300 320 -300 {lab=vdd}
N 60 220 320 220 {lab=vss}
N 120 -200 280 -200 {lab=vbp}
N 120 60 280 60 {lab=gp}
N 320 -300 320 -230 {lab=vdd}
N 320 -300 920 -300 {lab=vdd}
N 320 -230 320 -200 {lab=vdd}
N 320 -170 320 -70 {lab=outp}
N 320 -70 320 30 {lab=outp}
N 320 -70 460 -70 {lab=outp}
N 320 30 320 60 {lab=outp}
N 320 90 320 220 {lab=vss}
N 320 220 460 220 {lab=vss}
N 460 -70 460 100 {lab=outp}
N 460 -70 560 -70 {lab=outp}
N 460 160 460 220 {lab=vss}
N 460 220 920 220 {lab=vss}
N 720 60 880 60 {lab=gn}
N 840 -200 880 -200 {lab=vbp}
N 920 -300 920 -230 {lab=vdd}
N 920 -230 920 -200 {lab=vdd}
N 920 -170 920 -70 {lab=outn}
N 920 -70 920 30 {lab=outn}
N 920 -70 1060 -70 {lab=outn}
N 920 30 920 60 {lab=outn}
N 920 90 920 220 {lab=vss}
N 920 220 1060 220 {lab=vss}
N 1060 -70 1060 100 {lab=outn}
N 1060 -70 1160 -70 {lab=outn}
N 1060 160 1060 220 {lab=vss}
C {iopin.sym} 60 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} 60 220 0 1 {name=p2 lab=vss}
C {iopin.sym} 120 60 0 1 {name=p3 lab=gp}
C {iopin.sym} 720 60 0 1 {name=p4 lab=gn}
C {iopin.sym} 120 -200 0 1 {name=p5 lab=vbp}
C {iopin.sym} 560 -70 0 0 {name=p6 lab=outp}
C {iopin.sym} 1160 -70 0 0 {name=p7 lab=outn}
T {CURRENT SOURCES} 380 -270 0 0 0.2 0.2 {}
T {FOLLOWERS} 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M3 l=1u w=125u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
T {50 x vbp unit (2.5u/1u) for 290 uA at tt} 410 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=M1 l=0.13u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {96u for gm into 100 fF, outp 0.81 V at tt} 410 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 130 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
T {wire and well} 475 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M4 l=1u w=125u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M3} 1010 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 60 0 0 {name=M2 l=0.13u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M1} 1010 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1060 130 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
T {wire and well} 1075 165 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -200 0 0 {name=l1 lab=vbp}
