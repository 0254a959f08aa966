* wake: pd falls with light on, receiver woken by its sequencer
.param iavg=50e-6 cnt=0
.param treset=20n tpd=100n pd_final=0 tstop=500n
.include $ROOT/tb/top_rig.spice
vlight light 0 {iavg*1e6}
vprobe_iavg probe_iavg 0 {iavg}
.save v(outp) v(outn) v(in) v(ready) v(probe_vddd) v(probe_iavg)

.control
tran 20p 500n 0 50p
let pd_edge = 100.05e-9
let difference = v(outp) - v(outn)

* at least half of what 56 dBohm gives for the photocurrent
let awake_floor = 0.5 * 631 * v(probe_iavg)[0]
.endc
.include $ROOT/tb/measure/settle.control

.control
let ready_voltage = v(ready)
let ready_level = v(probe_vddd)[0] / 2
.endc
.include $ROOT/tb/measure/ready.control

.control
* input node asleep and through the wake
meas tran in_sleep max v(in) from=1n to=100e-9
meas tran in_wake max v(in) from=100e-9 to=500e-9
let vin_sleep_mv = in_sleep * 1e3
let vin_wake_mv = in_wake * 1e3
print settle_ns vin_sleep_mv vin_wake_mv final
wrdata wake.txt difference v(in) v(ready)
.endc
.end
