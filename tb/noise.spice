* noise: input-referred current of the receiver, 10 kHz to 1 GHz
.param iavg=5e-6
.option sparse
.include $ROOT/tb/analog_rig.spice
vlight light 0 dc {iavg*1e6} ac 1

.include $ROOT/tb/measure/noise.control

.control
print all > noise_shares.txt
wrdata noise_density.txt noise1.inoise_spectrum
.endc
.end
