* loop: booster loop of the input stage, opened at the gate of M1 by double injection
.param iavg=5e-6
.include $ROOT/tb/analog_rig.spice
vlight light 0 {iavg*1e6}

* injection between the booster output y and M1's gate g1, which the cell joins with a short link
vinject xdut.xfront.g1 xdut.xfront.y dc 0 ac 0
iinject 0 xdut.xfront.y dc 0 ac 0

.control
set loop_from = xdut.xfront.y
set loop_to = xdut.xfront.g1
.endc
.include $ROOT/tb/measure/loop.control
.end
