* sleep: analog supply current in power-down, dark
.param iavg=0 cnt=0 clockstop=0
.param treset=20n tpd={clockstop ? 40n : 1} pd_final={1 - clockstop} tstop={clockstop ? 820n : 300n}
.include $ROOT/tb/top_rig.spice

* clockstop: woken at 40 ns, the clock stops after 48 periods (about 380 ns, well after ready
* at any cnt), pd rises at 420 ns and the current is read over the last 100 ns
.param clock_pulses={clockstop ? 48 : 0} tsleep={clockstop ? 420n : tpd + 1}
.csparam tstop={tstop}
.csparam window={tstop - 100n}
.csparam clockstop={clockstop}
.csparam tsleep={tsleep}
.csparam half={vddd/2}
vlight light 0 0
.save v(outp) v(outn) v(ready) v(clk) i(vdd)

.control
tran 50p $&tstop 0 100p
let window_start = window
let window_stop = tstop - 1n
.endc
.include $ROOT/tb/measure/clock_stop.control
.include $ROOT/tb/measure/supply_current.control
.end
