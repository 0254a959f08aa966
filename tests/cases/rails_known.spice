* Known node, output and enable waveforms through a wake from pd_edge at 100 ns; the test fills
* in the PWLs and the supplies
vo1 o1 0 pwl(MAIN)
vo1r o1r 0 pwl(REPLICA)
voutp outp 0 pwl(OUTP)
voutn outn 0 pwl(OUTN)
vbias bias 0 pwl(BIAS)
vstage stage 0 pwl(STAGE)
vfast fast 0 pwl(FAST)

.control
tran 0.1n 500n
let rail_o1 = v(o1)
let rail_o1r = v(o1r)
let rail_outp = v(outp)
let rail_outn = v(outn)
let rail_supply = SUPPLY
let enable_bias = v(bias)
let enable_stage = v(stage)
let enable_fast = v(fast)
let enable_supply = LOGIC
let pd_edge = EDGE
.endc
.include $ROOT/tb/measure/rails.control
.control
if rails_found
  print wake_peak_mv wake_swing_mv enable_peak_mv bias_en_peak_mv stage_en_peak_mv fast_peak_mv
end
.endc
.end
