* Events without the event vector
venable enable 0 pwl(0 0 100n 0 101n 1.2)

.control
tran 0.1n 500n
let enable_voltage = v(enable)
let event_level = 0.6
.endc
.include $ROOT/tb/measure/startup_events.control
.control
print tevent found
.endc
.end
