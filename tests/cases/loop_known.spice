* Two-stage loop with a known gain: T = g1 R1 / (1 + jf/10 MHz) * g2 (R2 || Rd) / (1 + jf/300 MHz)
.param g1=1m
.param cd={1/(2*3.141592653589793*300e6*10e3)}
gfirst middle 0 driven 0 {g1}
rmiddle middle 0 10k
cmiddle middle 0 {1/(2*3.141592653589793*10e6*10e3)}
gsecond 0 driving middle 0 1m
rdriving driving 0 20k
rdriven driven 0 20k
cdriven driven 0 {cd}
vinject driven driving dc 0 ac 0
iinject 0 driving dc 0 ac 0

.control
set loop_from = driving
set loop_to = driven
.endc
.include $ROOT/tb/measure/loop.control
.end
