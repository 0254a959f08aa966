* Photocurrent into a known transimpedance shaped by one or two poles; the test fills in the shape
.param rt=1k fp=1e9 f0=1e9 q=1 sign=1 cshunt=1p
.param two_pi=6.283185307179586
vlight light 0 dc 0 ac 1
gphoto 0 front light 0 1e-6
rfront front 0 {rt}
SHAPE
eplus outp 0 shaped 0 {0.5 * sign}
eminus outn 0 shaped 0 {-0.5 * sign}

.control
ac dec 100 10e6 20e9
.endc
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/ac.control
.end
