* Output and ready with known times after pd falls at 100 ns; the test fills in both PWLs
vdifference difference 0 pwl(DIFFERENCE)
vready ready 0 pwl(READY)

.control
tran 0.1n 500n
let difference = v(difference)
let pd_edge = 100e-9
let awake_floor = 30m
.endc
.include $ROOT/tb/measure/settle.control
.control
print settle_ns
let ready_voltage = v(ready)
let ready_level = 0.6
.endc
.include $ROOT/tb/measure/ready.control
.end
