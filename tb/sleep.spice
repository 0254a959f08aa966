* sleep: analog supply current in power-down, dark
.param iavg=0 cnt=0
.param treset=20n tpd=1 pd_final=1 tstop=300n
.include $ROOT/tb/top_rig.spice
vlight light 0 0
.save v(outp) v(outn) v(ready) i(vdd)

.control
tran 50p 300n 0 100p
let window_start = 200e-9
let window_stop = 300e-9
.endc
.include $ROOT/tb/measure/supply_current.control
.end
