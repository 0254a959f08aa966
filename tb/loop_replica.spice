* loop_replica: booster loop of the replica, opened at the gate of M1R by double injection
.param iavg=5e-6
.include $ROOT/tb/analog_rig.spice
vlight light 0 {iavg*1e6}

* injection between the replica's booster output yr and M1R's gate g1r, joined in the cell by R1R
vinject xdut.xfront.g1r xdut.xfront.yr dc 0 ac 0
iinject 0 xdut.xfront.yr dc 0 ac 0

.control
set loop_from = xdut.xfront.yr
set loop_to = xdut.xfront.g1r
.endc
.include $ROOT/tb/measure/loop.control
.end
