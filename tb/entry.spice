* entry: the awake receiver sent to sleep under light, peak of in through the sleep entry
.param iavg=50e-6 cnt=0
.param treset=20n tpd=100n pd_final=0 tstop=460n
.include $ROOT/tb/top_rig.spice
.param tsleep=360n
.csparam tsleep={tsleep}
.csparam tstop={tstop}
vlight light 0 {iavg*1e6}
vprobe_iavg probe_iavg 0 {iavg}
.save v(outp) v(outn) v(in) v(ready) v(probe_vddd) v(probe_iavg)

.control
tran 20p $&tstop 0 50p

* The case counts only if the receiver was awake and ready when pd rose, and asleep at the end
* with in clamped again.
let half = v(probe_vddd)[0] / 2
let before = tsleep - 2n
let last = tstop - 1n
meas tran ready_before find v(ready) at=$&before
meas tran ready_after find v(ready) at=$&last
meas tran in_after find v(in) at=$&last
let difference = v(outp) - v(outn)
meas tran output_before find difference at=$&before
let awake_floor = 0.5 * 631 * v(probe_iavg)[0]
meas tran in_entry max v(in) from=$&tsleep to=$&tstop
if ready_before > half & output_before > awake_floor & ready_after < half & in_after < 0.1
  let vin_entry_mv = in_entry * 1e3
  print vin_entry_mv
else
  echo "entry: the receiver was not awake when pd rose, or not asleep at the end, so no figure"
end
.endc
.end
