* Sleep entry at 360 ns with known ready, output and input waveforms; the test fills in the PWLs
vready ready 0 pwl(READY)
voutput output 0 pwl(OUTPUT)
vin in 0 pwl(INPUT)

.control
tran 0.1n 460n
let entry_ready = v(ready)
let entry_output = v(output)
let entry_in = v(in)
let entry_time = 360e-9
let entry_half = 0.6
let awake_floor = 15.8e-3
.endc
.include $ROOT/tb/measure/entry.control
.control
if entry_found
  print vin_entry_mv
end
.endc
.end
