* The lift measurement without the node's vector: it must fail
iinject 0 node dc 0 ac 1
rnode node 0 500

.control
ac dec 200 1e6 20e9
let lift_voltage = v(other)
.endc
.include $ROOT/tb/measure/lift.control
.control
if lift_found
  print lift
end
.endc
.end
