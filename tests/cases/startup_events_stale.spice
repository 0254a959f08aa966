* The events measured twice on one run, the second time with a level that the event never reaches
venable enable 0 pwl(0 0 100n 0 101n 1.2)
vevent event 0 pwl(0 0 200n 0 210n 1.2)

.control
tran 0.1n 500n
let enable_voltage = v(enable)
let event_voltage = v(event)
let event_level = 0.6
.endc
.include $ROOT/tb/measure/startup_events.control
.control
let first_event = tevent
print first_event
let event_level = 2.0
.endc
.include $ROOT/tb/measure/startup_events.control
.control
print tevent found
.endc
.end
