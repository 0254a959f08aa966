* The edge measurement without its enable: it must fail
venable enable 0 pwl(0 0 150n 0 150.25n 1.2 300n 1.2)

.control
tran 1p 300n
let edge_vector = v(other)
let edge_supply = 1.2
let edge_from = 100e-9
.endc
.include $ROOT/tb/measure/edge.control
.control
if edge_found
  print edge_rise_ps
end
.endc
.end
