* entry: the awake receiver sent to sleep under light, peak of in through the sleep entry
.param iavg=50e-6 cnt=0
.param treset=20n tpd=97.1n pd_final=0 tstop=460n
.include $ROOT/tb/top_rig.spice
.param tsleep=360n
.csparam tsleep={tsleep}
.csparam tstop={tstop}
vlight light 0 {iavg*1e6}
vprobe_iavg probe_iavg 0 {iavg}
.save v(outp) v(outn) v(in) v(ready) v(probe_vddd) v(probe_iavg)

* pd falls just after a clock edge (97.05 ns), as in the wake bench
.control
tran 20p $&tstop 0 50p
let awake_iavg = v(probe_iavg)[0]
.endc
.include $ROOT/tb/measure/awake.control

.control
let entry_ready = v(ready)
let entry_output = v(outp) - v(outn)
let entry_in = v(in)
let entry_time = tsleep
let entry_half = v(probe_vddd)[0] / 2
.endc
.include $ROOT/tb/measure/entry.control
.control
if entry_found
  print vin_entry_mv
end
.endc
.end
