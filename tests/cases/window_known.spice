* A signal with known peaks; the test fills in the PWL and the window
vsignal signal 0 pwl(WAVEFORM)

.control
tran 0.1n 500n
let window_vector = v(signal)
let window_from = FROM
let window_to = TO
.endc
.include $ROOT/tb/measure/window.control
.control
if window_found
  print window_peak
end
.endc
.end
