* The entry measurement without the input node: it must fail
vready ready 0 pwl(0 0 200n 0 201n 1.2 360n 1.2 361n 0)
voutput output 0 pwl(0 0 200n 0 250n 30m 360n 30m 370n 0)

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
