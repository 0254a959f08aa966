* A response with a -3 dB point at 1 GHz, then the same deck with its pole moved out of the sweep
.param two_pi=6.283185307179586
vlight light 0 dc 0 ac 1
gphoto 0 front light 0 1e-6
rfront front 0 1k
cfront front 0 {1/(two_pi*1e9*1k)}
eplus outp 0 front 0 0.5
eminus outn 0 front 0 -0.5

.control
ac dec 100 10e6 20e9
.endc
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/ac.control
.control
alter cfront = 1f
ac dec 100 10e6 20e9
.endc
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/ac.control
.end
