* The rails measurement without o1r: it must fail
vo1 o1 0 pwl(0 1.2 500n 0.6)
voutp outp 0 pwl(0 0.8 500n 0.8)
voutn outn 0 pwl(0 0.8 500n 0.8)
venable enable 0 pwl(0 0 500n 1.2)

.control
tran 0.1n 500n
let rail_o1 = v(o1)
let rail_o1r = v(o1r)
let rail_outp = v(outp)
let rail_outn = v(outn)
let rail_supply = 1.2
let enable_bias = v(enable)
let enable_stage = v(enable)
let enable_fast = v(enable)
let enable_supply = 1.2
let pd_edge = 100e-9
.endc
.include $ROOT/tb/measure/rails.control
.control
if rails_found
  print wake_peak_mv
end
.endc
.end
