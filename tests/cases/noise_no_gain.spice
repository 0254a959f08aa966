* A noisy output that does not depend on the light: the noise measurement must fail
vlight light 0 dc 0 ac 1
rlight light 0 1k
rfront front 0 10k
eplus outp 0 front 0 25
eminus outn 0 front 0 -25
.include $ROOT/tb/measure/noise.control
.end
