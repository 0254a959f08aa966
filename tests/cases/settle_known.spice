* Output waveform with a known settling time after pd falls at 100 ns; the test fills in the PWL
vdifference difference 0 pwl(WAVEFORM)

.control
tran 0.1n 500n
let difference = v(difference)
let pd_edge = 100e-9
let awake_floor = 30m
.endc
.include $ROOT/tb/measure/settle.control
.control
print settle_ns
.endc
.end
