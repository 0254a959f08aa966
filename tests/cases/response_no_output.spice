* The response measurement on a circuit without the outputs outp and outn: it must fail
vlight light 0 dc 0 ac 1
gphoto 0 front light 0 1e-6
rfront front 0 1k
eplus out_plus 0 front 0 0.5
eminus out_minus 0 front 0 -0.5

.control
ac dec 100 10e6 20e9
.endc
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/ac.control
.end
