* noise: input-referred current of the receiver, 10 kHz to 1 GHz
.param iavg=5e-6
.option sparse
.include $ROOT/tb/analog_rig.spice
vlight light 0 dc {iavg*1e6} ac 1

.control
op
noise v(outp, outn) vlight dec 20 10e3 1e9
setplot noise2

* input-referred in volts of light; 1 V of light is 1 uA
let in_rms_na = inoise_total * 1e-6 * 1e9
print in_rms_na
.endc
.end
