* headroom: supply drop below the corner's vdd that the receiver takes unchanged
.param iavg=5e-6
.include $ROOT/tb/analog_rig.spice
vlight light 0 dc {iavg*1e6} ac 1

* SIGNAL-PATH DEVICES
* one device a line, read at the corner's vdd while tia_front is a schematic
.control
set vdsat_parameter = vdss
set vdsat_devices = ( n.xdut.xfront.xm1a.nsg13_lv_nmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm1b.nsg13_lv_nmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm2a.nsg13_lv_nmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm2b.nsg13_lv_nmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm3a.nsg13_lv_nmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm3b.nsg13_lv_nmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm4a.nsg13_lv_nmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm4b.nsg13_lv_nmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm1r.nsg13_lv_nmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm2r.nsg13_lv_nmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm3r.nsg13_lv_nmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm4r.nsg13_lv_nmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm5a.nsg13_lv_pmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm5b.nsg13_lv_pmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm6a.nsg13_lv_pmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm6b.nsg13_lv_pmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm7a.nsg13_lv_pmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm7b.nsg13_lv_pmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm5r.nsg13_lv_pmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm6r.nsg13_lv_pmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xfront.xm7r.nsg13_lv_pmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xgain.xm1.nsg13_lv_pmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xgain.xm2.nsg13_lv_pmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xbuf.xm1.nsg13_lv_pmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xbuf.xm2.nsg13_lv_pmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xbuf.xm3.nsg13_lv_pmos )
set vdsat_devices = ( $vdsat_devices n.xdut.xbuf.xm4.nsg13_lv_pmos )
op
.endc
.include $ROOT/tb/measure/vdsat.control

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
