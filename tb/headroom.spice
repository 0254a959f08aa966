* headroom: supply drop below the corner's vdd that the receiver takes unchanged
.param iavg=5e-6
.include $ROOT/tb/analog_rig.spice
vlight light 0 dc {iavg*1e6} ac 1

* OPERATING POINT AT THE CORNER'S VDD
* The extracted tia_front numbers its devices, so no probe can name them. Every device's VDS and
* VDSAT is written here instead, and tools/vdsat.tcl picks the signal path from cells.spice.
.control
op
show all : vds vdss > vdsat_show.txt
.endc

.control
let nominal = v(vdd)
set nominal = "$&nominal"
set last_drop_mv = 100
.endc

* REFERENCE AT THE CORNER'S VDD
.control
set drop_mv = 0
let supply = $nominal - $drop_mv / 1000
alter vdd dc = supply
ac dec 50 10e6 20e9
.endc
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control

* 25 MV BELOW
.control
set drop_mv = 25
let supply = $nominal - $drop_mv / 1000
alter vdd dc = supply
ac dec 50 10e6 20e9
.endc
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control

* 50 MV BELOW
.control
set drop_mv = 50
let supply = $nominal - $drop_mv / 1000
alter vdd dc = supply
ac dec 50 10e6 20e9
.endc
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control

* 75 MV BELOW
.control
set drop_mv = 75
let supply = $nominal - $drop_mv / 1000
alter vdd dc = supply
ac dec 50 10e6 20e9
.endc
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control

* 100 MV BELOW
.control
set drop_mv = 100
let supply = $nominal - $drop_mv / 1000
alter vdd dc = supply
ac dec 50 10e6 20e9
.endc
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.end
