* The cells of bench headroom
* tia_front
.subckt tia_front vdd vss in o1 o1r vbn vbp vbg en ren vdd_load
XM6A x vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=4 m=1
XM2A x vbgf in vss sg13_lv_nmos w=8u l=0.25u ng=8 m=1
XM4A in vbn vss vss sg13_lv_nmos w=32u l=1u ng=8 m=1
XM6B x vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=4 m=1
XM2B x vbgf in vss sg13_lv_nmos w=8u l=0.25u ng=8 m=1
XM4B in vbn vss vss sg13_lv_nmos w=32u l=1u ng=8 m=1
XM11 x enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XC1 x cz cap_cmim w=7.1e-6 l=7.1e-6 m=1
XM7A y vbp7 vdd vdd sg13_lv_pmos w=60u l=1u ng=12 m=1
XM3A y x vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XM7B y vbp7 vdd vdd sg13_lv_pmos w=60u l=1u ng=12 m=1
XM3B y x vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XR1 y g1 vss rsil w=1u l=1u m=1 b=0
XM5A o1 g5 vdd_load vdd_load sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XM1A o1 g1 in vss sg13_lv_nmos w=20u l=0.25u ng=4 m=1
XM5B o1 g5 vdd_load vdd_load sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XM1B o1 g1 in vss sg13_lv_nmos w=20u l=0.25u ng=4 m=1
XM13 o1 en vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM14 in hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM6R xr vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=4 m=1
XM2R xr vbgf inr vss sg13_lv_nmos w=8u l=0.25u ng=8 m=1
XM4R inr vbn vss vss sg13_lv_nmos w=32u l=1u ng=8 m=1
XM7R yr vbp7r vdd vdd sg13_lv_pmos w=60u l=1u ng=12 m=1
XM3R yr xr vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XM5R o1r g5r vdd_load vdd_load sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XM1R o1r g1r inr vss sg13_lv_nmos w=20u l=0.25u ng=4 m=1
XR8R g5r o1r vss rppd w=2u l=1.28u m=1 b=0
XM13R o1r ren vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends

* tia_gain
.subckt tia_gain vdd vss o1 o1r fast gp gn
XM1 gn o1 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 m=1
XM2 gp o1f vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 m=1
XM3 o1r fast o1f vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends

* tia_buf
.subckt tia_buf vdd vss gp gn vbp outp outn
XM3 outp vbp vdd vdd sg13_lv_pmos w=125u l=1u ng=50 m=1
XM1 vss gp outp outp sg13_lv_pmos w=96u l=0.13u ng=24 m=1
XM4 outn vbp vdd vdd sg13_lv_pmos w=125u l=1u ng=50 m=1
XM2 vss gn outn outn sg13_lv_pmos w=96u l=0.13u ng=24 m=1
.ends
