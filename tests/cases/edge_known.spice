* An enable with known edges, supply 1.2 V, timed after 100 ns; the test fills in the PWL
venable enable 0 pwl(WAVEFORM)

.control
tran 1p 300n
let edge_vector = v(enable)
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
