* ac: transimpedance, bandwidth and peaking of the receiver
.param iavg=5e-6
.include $ROOT/tb/analog_rig.spice
vlight light 0 dc {iavg*1e6} ac 1

.control
op
ac dec 100 10e6 20e9

* 1 V of light is 1 uA
let zt = (v(outp) - v(outn)) / 1e-6
let zt_db = db(zt)
let zt_phase = cph(zt) * 180 / pi
meas ac zt100_dbohm find zt_db at=100e6
meas ac zt100_phase find zt_phase at=100e6
let relative = zt_db - zt100_dbohm
meas ac f3db when relative=-3 fall=1 from=100e6
meas ac peak max relative from=100e6 to=20e9
let bw_mhz = f3db / 1e6
let peaking_db = peak
print bw_mhz peaking_db
wrdata zt.txt zt_db

* outp - outn must rise with photocurrent
let polarity = cos(zt100_phase * pi / 180)
print polarity
.endc
.end
