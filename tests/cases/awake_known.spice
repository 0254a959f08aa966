* Awake floor for a known photocurrent, and the settling of a known output against it; the test
* fills in the current and the output's PWL
vdifference difference 0 pwl(WAVEFORM)

.control
tran 0.1n 500n
let difference = v(difference)
let pd_edge = 100e-9
let awake_iavg = IAVG
.endc
.include $ROOT/tb/measure/awake.control
.include $ROOT/tb/measure/settle.control
.control
print awake_floor settle_ns
.endc
.end
