* The window measurement without its signal: it must fail
vsignal signal 0 pwl(0 0 500n 0.3)

.control
tran 0.1n 500n
let window_vector = v(other)
let window_from = 100e-9
let window_to = 400e-9
.endc
.include $ROOT/tb/measure/window.control
.control
if window_found
  print window_peak
end
.endc
.end
