* The light source is not named vlight: the noise measurement must fail
vphoton light 0 dc 0 ac 1
gphoto 0 front light 0 1e-6
rfront front 0 10k
eplus outp 0 front 0 25
eminus outn 0 front 0 -25
.include $ROOT/tb/measure/noise.control
.end
