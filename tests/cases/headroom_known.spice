* Two-pole transimpedance of 1 kohm (1 GHz, Q 0.6) that takes another gain or pole, or a bump at
* 300 MHz, while vdd lies between changed_below and changed_above; the bench's search follows
.param vdd=1.2 changed_below=0 changed_above=0 gain=1 pole=1 bump=0
.param two_pi=6.283185307179586 f0=1e9 cshunt=1p
vdd vdd 0 {vdd}
vlight light 0 dc 0 ac 1
gphoto 0 front light 0 1e-6
rfront front 0 1k

* the normal path and the changed one
enormal normal_drive 0 front 0 1
rnormal normal_drive normal_middle {sqrt(1/(two_pi*f0)**2/cshunt/cshunt)/0.6}
lnormal normal_middle normal {1/(two_pi*f0)**2/cshunt}
cnormal normal 0 {cshunt}
echanged changed_drive 0 front 0 {gain}
rchanged changed_drive changed_middle {sqrt(1/(two_pi*f0*pole)**2/cshunt/cshunt)/0.6}
lchanged changed_middle changed {1/(two_pi*f0*pole)**2/cshunt}
cchanged changed 0 {cshunt}

* bump: bump kohm / (1 + j5(f/300M - 300M/f)) added to the changed path
gbump 0 bump light 0 1e-6
rbump bump 0 1k
lbump bump 0 {1k/(5*two_pi*300e6)}
cbump bump 0 {5/(1k*two_pi*300e6)}

bselect select 0 v = v(vdd) < changed_above ? (v(vdd) > changed_below ? 1 : 0) : 0
boutp outp 0 v = 0.5 * (v(normal) * (1 - v(select)) + (v(changed) + bump * v(bump)) * v(select))
boutn outn 0 v = -0.5 * (v(normal) * (1 - v(select)) + (v(changed) + bump * v(bump)) * v(select))

.control
op
let nominal = v(vdd)
set nominal = "$&nominal"
set hr_steps = 14
set hr_phase = 0
set hr_swept = 0
set hr_printed = 0
.endc
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.include $ROOT/tb/measure/response.control
.include $ROOT/tb/measure/headroom.control
.end
