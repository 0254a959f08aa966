* Enabled receiver core with its photodiode and output loads

.include $ROOT/spice/tia_analog.spice
.include $ROOT/tb/photodiode.spice

vdd vdd 0 {vdd}
vcathode cathode 0 {vdd}
xphoto in cathode light photodiode
xdut vdd 0 in outp outn bias_en stage_en fast tia_analog

* enables held through their drivers' resistance
renable_bias vdd bias_en 1k
renable_stage vdd stage_en 1k
rfast fast 0 1k

* limiting-amplifier inputs, 100 fF each
xload_p outp 0 cap_cmim w=8.1u l=8.1u
xload_n outn 0 cap_cmim w=8.1u l=8.1u
