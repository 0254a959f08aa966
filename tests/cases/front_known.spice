* Photocurrent into a known transimpedance at o1; the test sets the values
.param rt=1k fp=1e9
.param two_pi=6.283185307179586
vlight light 0 dc 0 ac 1
xdut light known_front

.subckt known_front light
gphoto 0 front light 0 1e-6
rfront front 0 {rt}
cfront front 0 {1/(two_pi*fp*rt)}
eo1 o1 0 front 0 1
.ends

.control
ac dec 100 10e6 20e9
.endc
.include $ROOT/tb/measure/front.control
.end
