* Receiver analog core: bias, input stage with replica, gain stage, output followers
.subckt tia_analog vdd vss in outp outn bias_en stage_en fast
xbias vdd vss bias_en fast vbn vbp vbg tia_bias
xfront vdd vss in o1 o1r vbn vbp vbg stage_en bias_en vdd tia_front
xgain vdd vss o1 o1r fast gp gn tia_gain
xbuf vdd vss gp gn vbp outp outn tia_buf

* ROUTING BETWEEN BLOCKS
* estimated wire loads, about 0.1 fF/um
xwire_o1 o1 vss cparasitic C=5f
xwire_o1r o1r vss cparasitic C=5f
xwire_gp gp vss cparasitic C=5f
xwire_gn gn vss cparasitic C=5f
xwire_vbn vbn vss cparasitic C=20f
xwire_vbp vbp vss cparasitic C=30f
xwire_vbg vbg vss cparasitic C=10f
.ends
