* 1 A into a known node impedance; the test fills in the network between node and ground
iinject 0 node dc 0 ac 1
NETWORK

.control
ac dec 200 1e6 20e9
let lift_voltage = v(node)
.endc
.include $ROOT/tb/measure/lift.control
.control
if lift_found
  print lift lift_peak_mhz lift_low_ohm
end
.endc
.end
