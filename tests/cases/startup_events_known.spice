* Enable and event voltages with known crossings; the test fills in the waveforms and the level
venable enable 0 pwl(ENABLE)
vevent event 0 pwl(EVENT)

.control
tran 0.1n 500n
let enable_voltage = v(enable)
let event_voltage = v(event)
let event_level = LEVEL
.endc
.include $ROOT/tb/measure/startup_events.control
.control
print tenable tevent found
.endc
.end
