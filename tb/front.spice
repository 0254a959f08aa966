* front: transimpedance and bandwidth of the input stage into the gain stage
.param iavg=5e-6
.include $ROOT/tb/analog_rig.spice

* blocks around the input stage, which this configuration does not list as cells
.include $ROOT/build/xschem/tia_bias.spice
.include $ROOT/build/xschem/tia_gain.spice
.include $ROOT/build/xschem/tia_buf.spice

vlight light 0 dc {iavg*1e6} ac 1

.control
op
ac dec 100 10e6 20e9
.endc
.include $ROOT/tb/measure/front.control
.end
