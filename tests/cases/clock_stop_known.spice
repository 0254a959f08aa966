* Supply with a 400 kohm load, ready and a clock with a known stop; the test fills in the waveforms
* and the case
.param clockstop=1 tsleep=420n tstop=820n half=0.6
.csparam clockstop={clockstop}
.csparam tsleep={tsleep}
.csparam tstop={tstop}
.csparam half={half}
vdd vdd 0 1.2
rload vdd 0 400k
vready ready 0 pwl(READY)
vclock clk 0 CLOCK

.control
tran 0.1n $&tstop 0 0.1n
let window_start = tstop - 100e-9
let window_stop = tstop - 1e-9
.endc
.include $ROOT/tb/measure/clock_stop.control
.include $ROOT/tb/measure/supply_current.control
.end
