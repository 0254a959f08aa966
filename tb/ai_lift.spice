* ai_lift: impedance of the active-inductor loads at o1 and o1r in the enabled receiver
.param iavg=5e-6
.include $ROOT/tb/analog_rig.spice

* the light sets the operating point only; 1 A is injected into one node at a time
vlight light 0 dc {iavg*1e6} ac 0
iinject_main 0 xdut.o1 dc 0 ac 1
iinject_replica 0 xdut.o1r dc 0 ac 0

* MAIN LOAD
.control
op
ac dec 100 1e6 20e9
let lift_voltage = v(xdut.o1)
.endc
.include $ROOT/tb/measure/lift.control
.control
if lift_found
  let ai_lift = lift
  let ai_lift_mhz = lift_peak_mhz
  let ai_low_ohm = lift_low_ohm
  print ai_lift ai_lift_mhz ai_low_ohm
end
wrdata lift_main.txt mag(lift_voltage)
.endc

* REPLICA LOAD
.control
alter @iinject_main[acmag] = 0
alter @iinject_replica[acmag] = 1
ac dec 100 1e6 20e9
let lift_voltage = v(xdut.o1r)
.endc
.include $ROOT/tb/measure/lift.control
.control
if lift_found
  let ai_lift_replica = lift
  let ai_lift_replica_mhz = lift_peak_mhz
  let ai_low_replica_ohm = lift_low_ohm
  print ai_lift_replica ai_lift_replica_mhz ai_low_replica_ohm
end
wrdata lift_replica.txt mag(lift_voltage)
.endc
.end
