* The front measurement on a stage whose output is not named o1: it must fail
vlight light 0 dc 0 ac 1
xdut light known_front

.subckt known_front light
gphoto 0 front light 0 1e-6
rfront front 0 1k
eout out 0 front 0 1
.ends

.control
ac dec 100 10e6 20e9
.endc
.include $ROOT/tb/measure/front.control
.end
