* ac: transimpedance, bandwidth and peaking of the receiver
.param iavg=5e-6
.include $ROOT/tb/analog_rig.spice
vlight light 0 dc {iavg*1e6} ac 1

.control
op
ac dec 100 10e6 20e9
.endc
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/ac.control
.control
wrdata zt.txt zt_db
.endc
.end
