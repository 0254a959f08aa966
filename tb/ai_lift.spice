* ai_lift: impedance of the active-inductor loads in place, in the enabled receiver
.param iavg=5e-6
.include $ROOT/tb/photodiode.spice

* RECEIVER
* The blocks and wire loads of tia_analog, with the load supply of tia_front (M5A, M5B, M5R and
* their clamps M13, M13R) on a source of its own at vdd. A current injected into o1 returns
* through the load M5A/M5B with R8 to that source, so the load's own impedance in place is v(o1)
* over the source's AC current, with the drawn core's parasitics and the load's own bias. The
* node impedance of o1 is printed beside it.
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
xbias vdd 0 bias_en fast vbn vbp vbg tia_bias
xfront vdd 0 in o1 o1r vbn vbp vbg stage_en bias_en vdd_load tia_front
xgain vdd 0 o1 o1r fast gp gn tia_gain
xbuf vdd 0 gp gn vbp outp outn tia_buf
xwire_o1 o1 0 cparasitic C=5f
xwire_o1r o1r 0 cparasitic C=5f
xwire_gp gp 0 cparasitic C=5f
xwire_gn gn 0 cparasitic C=5f
xwire_vbn vbn 0 cparasitic C=20f
xwire_vbp vbp 0 cparasitic C=30f
xwire_vbg vbg 0 cparasitic C=10f

vcathode cathode 0 {vdd}
xphoto in cathode light photodiode
renable_bias vdd bias_en 1k
renable_stage vdd stage_en 1k
rfast fast 0 1k
xload_p outp 0 cap_cmim w=8.1u l=8.1u
xload_n outn 0 cap_cmim w=8.1u l=8.1u

* the light sets the operating point only; 1 A is injected into one node at a time
vlight light 0 dc {iavg*1e6} ac 0
iinject_main 0 o1 dc 0 ac 1
iinject_replica 0 o1r dc 0 ac 0

* MAIN LOAD
.control
op
ac dec 100 1e6 20e9
let lift_voltage = v(o1) / i(vload)
.endc
.include $ROOT/tb/measure/lift.control
.control
if lift_found
  let ai_lift = lift
  let ai_lift_mhz = lift_peak_mhz
  let ai_low_ohm = lift_low_ohm
  print ai_lift ai_lift_mhz ai_low_ohm
end
wrdata lift_main.txt mag(lift_voltage) mag(v(o1))
let lift_voltage = v(o1)
.endc
.include $ROOT/tb/measure/lift.control
.control
if lift_found
  let ai_node_lift = lift
  print ai_node_lift
end
.endc

* REPLICA LOAD
.control
alter @iinject_main[acmag] = 0
alter @iinject_replica[acmag] = 1
ac dec 100 1e6 20e9
let lift_voltage = v(o1r) / i(vload)
.endc
.include $ROOT/tb/measure/lift.control
.control
if lift_found
  let ai_lift_replica = lift
  let ai_lift_replica_mhz = lift_peak_mhz
  let ai_low_replica_ohm = lift_low_ohm
  print ai_lift_replica ai_lift_replica_mhz ai_low_replica_ohm
end
wrdata lift_replica.txt mag(lift_voltage)
.endc
.end
