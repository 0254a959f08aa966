* offset: differential output offset of the receiver, dark
.include $ROOT/tb/analog_rig.spice
vlight light 0 0

.control
op
let vos_mv = (v(outp) - v(outn)) * 1e3
print vos_mv
.endc
.end
