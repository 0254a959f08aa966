tia_bias start-up after enable and after a slow supply ramp

* STIMULUS
.include $ROOT/tb/photodiode.spice
.param mode=0
.param tdelay=100n tramp=10u
.param vstart={mode >= 2 ? 0 : vdd}
.param cstart={mode == 0 || mode == 2 ? 1 : 0}
.param ton={mode == 3 ? tdelay + tramp * 0.6 / vdd : tdelay}

vsupply vramp 0 pwl(0 {vstart} {tdelay} {vstart} {tdelay + tramp} {vdd})
vsense vramp vdd 0
vcontrol control 0 pwl(0 {cstart} {ton} {cstart} {ton + 100p} 1)
benable drive 0 v = v(vramp) * v(control)
ren drive en 1k

* DEVICE UNDER TEST
* The bias alone is on the sense source. During the count the replica runs and the main stage
* is held off, so the stages load the lines as they do while the receiver wakes.
xdut vdd 0 en en vbn vbp vbg tia_bias

* STAGES ON THE LINES
vcathode cathode 0 {vdd}
vlight light 0 0
xphoto in cathode light photodiode
xfront vramp 0 in o1 o1r vbn vbp vbg 0 en vramp tia_front
xgain vramp 0 o1 o1r en gp gn tia_gain
xbuf vramp 0 gp gn vbp outp outn tia_buf
xload_p outp 0 cap_cmim w=8.1u l=8.1u
xload_n outn 0 cap_cmim w=8.1u l=8.1u

.nodeset v(xdut.ngate)=0.3 v(xdut.pgate)={vdd - 0.6}

.control
set num_threads=1

* CONDUCTING STATE
* The nodeset steers this op to the conducting solution even with a broken start-up device, so a dead bias cannot set its own band.
op
let conduct = i(vsense)
let halfway = 0.5 * v(vramp)
let topped = 0.9999 * v(vramp)
let healthy = (conduct gt 20u) * (v(xdut.ngate) gt 0.15)
if healthy = 0
  echo "startup: no conducting operating point, so every case fails"
end
let i_conduct_ua = conduct * 1e6
print i_conduct_ua
.endc

* CASE 1: en steps up at full supply
.control
alterparam mode=1
reset
tran 50p 600n 0 0.1n
let enable_voltage = v(en)
let event_voltage = v(en)
let event_level = op1.halfway
.endc
.include $ROOT/tb/measure/startup_events.control
.control
let current = i(vsense)
let reference = op1.conduct
let healthy = op1.healthy
.endc
.include $ROOT/tb/measure/band.control

* CASE 2: en high through the supply ramp, timed from the end of the ramp
.control
alterparam mode=2
reset
tran 1n 10.7u 0 1n
let enable_voltage = v(en)
let event_voltage = v(vramp)
let event_level = op1.topped
.endc
.include $ROOT/tb/measure/startup_events.control
.control
let current = i(vsense)
let reference = op1.conduct
let healthy = op1.healthy
.endc
.include $ROOT/tb/measure/band.control

* CASE 3: en rises at 0.6 V, then the ramp goes on
.control
alterparam mode=3
reset
tran 1n 10.7u 0 1n
let enable_voltage = v(en)
let event_voltage = v(vramp)
let event_level = op1.topped
.endc
.include $ROOT/tb/measure/startup_events.control
.control
let current = i(vsense)
let reference = op1.conduct
let healthy = op1.healthy
.endc
.include $ROOT/tb/measure/band.control
.end
