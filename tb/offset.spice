* offset: differential output offset of the receiver, dark
.include $ROOT/tb/analog_rig.spice
vlight light 0 0

.control
op
.endc
.include $ROOT/tb/measure/offset.control
.end
