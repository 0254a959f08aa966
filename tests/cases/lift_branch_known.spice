* 1 A into a node with a shunt capacitance and a sensed branch; the test fills in the branch
iinject 0 node dc 0 ac 1
vsense node branch dc 0
cnode node 0 200f
NETWORK

.control
ac dec 200 1e6 20e9
let lift_voltage = v(node) / i(vsense)
.endc
.include $ROOT/tb/measure/lift.control
.control
if lift_found
  print lift lift_peak_mhz lift_low_ohm
end
.endc
.end
