* loop: booster loop of the input stage, opened at the gate of M1 by double injection
.param iavg=5e-6
.include $ROOT/tb/analog_rig.spice
vlight light 0 {iavg*1e6}

* injection between the booster output y and M1's gate g1, which the cell joins with a short link
vinject xdut.xfront.g1 xdut.xfront.y dc 0 ac 1
iinject 0 xdut.xfront.y dc 0 ac 0

.control
op
ac dec 100 1e6 50e9
let voltage_gain = -v(xdut.xfront.y) / v(xdut.xfront.g1)

alter vinject acmag=0
alter iinject acmag=1
ac dec 100 1e6 50e9
let into_gate = -vinject#branch
let into_booster = 1 - into_gate
let current_gain = into_booster / into_gate

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let loop_gain = (ac1.voltage_gain * current_gain - 1) / (ac1.voltage_gain + current_gain + 2)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
meas ac dc_gain_db find loop_db at=1e6
meas ac crossover when loop_db=0 fall=1
meas ac phase_at_crossover find loop_phase when loop_db=0 fall=1
let pm_deg = 180 + phase_at_crossover

* gain margin where the phase reaches -180; above the last frequency it is at least the gain there
let f180 = 0
meas ac f180 when loop_phase=-180 fall=1
if f180 > 0
  meas ac gain_at_180 find loop_db at=f180
  let gm_db = -gain_at_180
else
  let gm_db = -loop_db[length(loop_db) - 1]
end
print pm_deg gm_db
.endc
.end
