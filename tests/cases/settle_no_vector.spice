* The measurement without the vector that it needs: it must fail
voutput output 0 pwl(0 0 150n 0 160n 70m 200n 60m 500n 60m)

.control
tran 0.1n 500n
let pd_edge = 100e-9
let awake_floor = 30m
.endc
.include $ROOT/tb/measure/settle.control
.control
print settle_ns
.endc
.end
