* wake: pd falls with light on, receiver woken by its sequencer
.param iavg=50e-6 cnt=0
.param treset=20n tpd=97.1n pd_final=0 tstop=500n
.include $ROOT/tb/top_rig.spice
.csparam tpd={tpd}
.csparam tstop={tstop}
vlight light 0 {iavg*1e6}
vprobe_iavg probe_iavg 0 {iavg}
.save v(outp) v(outn) v(in) v(ready) v(vdd) v(probe_vddd) v(probe_iavg)
.save v(xdut.xanalog.o1) v(xdut.xanalog.o1r) v(xdut.bias_en) v(xdut.stage_en) v(xdut.fast)

* pd falls just after a clock edge (97.05 ns), so that the synchroniser takes its full time
.control
tran 20p $&tstop 0 50p
let pd_edge = tpd + 50p
let difference = v(outp) - v(outn)
let awake_iavg = v(probe_iavg)[0]
.endc
.include $ROOT/tb/measure/awake.control
.include $ROOT/tb/measure/settle.control

.control
let ready_voltage = v(ready)
let ready_level = v(probe_vddd)[0] / 2
.endc
.include $ROOT/tb/measure/ready.control

* INPUT NODE ASLEEP AND THROUGH THE WAKE
.control
let window_vector = v(in)
let window_from = 1n
let window_to = pd_edge
.endc
.include $ROOT/tb/measure/window.control
.control
if window_found
  let vin_sleep_mv = window_peak * 1e3
  print vin_sleep_mv
end
let window_from = pd_edge
let window_to = time[length(time) - 1]
.endc
.include $ROOT/tb/measure/window.control
.control
if window_found
  let vin_wake_mv = window_peak * 1e3
  print vin_wake_mv
end
.endc

* RAILS AND ENABLES
.control
let rail_o1 = v(xdut.xanalog.o1)
let rail_o1r = v(xdut.xanalog.o1r)
let rail_outp = v(outp)
let rail_outn = v(outn)
let rail_supply = v(vdd)
let enable_bias = v(xdut.bias_en)
let enable_stage = v(xdut.stage_en)
let enable_fast = v(xdut.fast)
let enable_supply = v(probe_vddd)
.endc
.include $ROOT/tb/measure/rails.control
.control
if rails_found
  print wake_peak_mv wake_swing_mv enable_peak_mv bias_en_peak_mv stage_en_peak_mv fast_peak_mv
end
.endc

* ENABLE EDGES
.control
let edge_supply = v(probe_vddd)[0]
let edge_from = pd_edge
let edge_vector = v(xdut.bias_en)
.endc
.include $ROOT/tb/measure/edge.control
.control
if edge_found
  let bias_en_rise_ps = edge_rise_ps
  print bias_en_rise_ps
end
let edge_vector = v(xdut.stage_en)
.endc
.include $ROOT/tb/measure/edge.control
.control
if edge_found
  let stage_en_rise_ps = edge_rise_ps
  print stage_en_rise_ps
end
let edge_vector = v(xdut.fast)
.endc
.include $ROOT/tb/measure/edge.control
.control
if edge_found
  let fast_rise_ps = edge_rise_ps
  print fast_rise_ps
end
print settle_ns final
wrdata wake.txt difference v(in) v(ready) v(xdut.xanalog.o1) v(xdut.xanalog.o1r) v(outp) v(outn) v(xdut.bias_en) v(xdut.stage_en) v(xdut.fast) v(vdd)
.endc
.end
