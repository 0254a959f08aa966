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

* SEARCH
* the reference and at most 13 drops: 8 steps of 25 mV and 5 of bisection
.control
let nominal = v(vdd)
set nominal = "$&nominal"
set hr_steps = 14
set hr_phase = 0
set hr_swept = 0
set hr_printed = 0
.endc
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.end
