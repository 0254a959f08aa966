* Bias current with a known start-up time after an event at 100 ns; the test fills in the PWL and
* the reference, health and event flags
isupply 0 sense pwl(WAVEFORM)
rsense sense 0 1

.control
tran 0.1n 500n
let current = v(sense)
let reference = REFERENCE
let healthy = HEALTHY
let found = FOUND
let tevent = 100e-9
.endc
.include $ROOT/tb/measure/band.control
.end
