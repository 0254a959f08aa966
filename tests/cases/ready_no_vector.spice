* The ready measurement without the ready vector: it must fail
vdifference difference 0 pwl(0 0 150n 0 160n 70m 200n 60m 500n 60m)
vready ready 0 pwl(0 0 200n 0 201n 1.2)

.control
tran 0.1n 500n
let difference = v(difference)
let pd_edge = 100e-9
let awake_floor = 30m
.endc
.include $ROOT/tb/measure/settle.control
.control
let ready_level = 0.6
.endc
.include $ROOT/tb/measure/ready.control
.end
