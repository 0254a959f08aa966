* The cells of bench headroom
* tia_front, extracted by Magic
.subckt tia_front vdd vss in o1 o1r vbn vbp vbg en ren vdd_load
X0 vss vbn in vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X1 y vbp7 vdd vdd sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X2 vss x y vss sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X3 o1 g5 vdd_load vdd_load sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X4 in vbgf x vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.25u pre_layout=0
X5 x vbp vdd vdd sg13_lv_pmos ad=0.665p pd=3.88u as=0.665p ps=3.88u w=3.5u l=1u pre_layout=0
X6 enb en vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X7 in g1 o1 vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.25u pre_layout=0
X8 vss vss vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=0.13u pre_layout=0
X9 inr g1r o1r vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.25u pre_layout=0
X10 xr vbgf inr vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.25u pre_layout=0
X11 yr xr vss vss sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
X12 inr vbn vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X13 vdd_load g5r o1r vdd_load sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X14 vdd vbp xr vdd sg13_lv_pmos ad=1.19p pd=7.68u as=0.665p ps=3.88u w=3.5u l=1u pre_layout=0
X15 yr vbp7r vdd vdd sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X16 o1 g1 in vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.25u pre_layout=0
X17 xr renb vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X18 g1 y vss rsil l=1u w=1u
X19 xr czr cap_cmim l=5u w=5u
X20 in hold vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X21 vdd vdd vdd vdd sg13_lv_pmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=1u pre_layout=0
Cw0 cz enb 3.268e-17
Cw1 x y 1.3979e-15
Rfloat0 net_27_3_n218_73 0 1e15
.ends tia_front

* tia_bias
.subckt tia_bias vdd vss en boost vbn vbp vbg
XMN4 ngate en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN1 ngate ngate vss vss sg13_lv_nmos w=44u l=1u ng=22 m=1
XR1 degen degen_tail vss rsil w=0.5e-6 l=74e-6 m=1 b=0
.ends

* tia_gain
.subckt tia_gain vdd vss o1 o1r fast gp gn
XM1 gn o1 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 m=1
XR1 gn vss vss rppd w=2e-6 l=2.93e-6 m=1 b=0
XM2 gp o1f vdd vdd sg13_lv_pmos
+ w=48u l=0.13u ng=12 m=1
XM4 o1f fastb o1r vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM3 o1r fast o1f vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XC1 o1f vdd cap_cmim w=36.8e-6 l=36.8e-6 m=1
.ends

* tia_buf
.subckt tia_buf vdd vss gp gn vbp outp outn
XM3 outp vbp vdd vdd sg13_lv_pmos w=125u l=1u ng=50 m=1
XM1 vss gp outp outp sg13_lv_pmos w=96u l=0.13u ng=24 m=1
XC1 outp vss cparasitic C=10f
XM4 outn vbp vdd vdd sg13_lv_pmos w=125u l=1u ng=50 m=1
XM2 vss gn outn outn sg13_lv_pmos w=96u l=0.13u ng=24 m=1
.ends
