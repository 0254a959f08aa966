* Thermal noise of rnoise at the input, seen through a flat transimpedance of 50 rnoise. Flat,
* because ngspice integrates the referred density exactly only for a flat gain.
.param rnoise=10k
vlight light 0 dc 0 ac 1
gphoto 0 front light 0 1e-6
rfront front 0 {rnoise}
eplus outp 0 front 0 25
eminus outn 0 front 0 -25
.include $ROOT/tb/measure/noise.control
.end
