* Outputs at known levels; the test fills in the two sources
voutp outp 0 OUTP
voutn outn 0 OUTN
rp outp 0 1k
rn outn 0 1k

.control
op
.endc
.include $ROOT/tb/measure/offset.control
.end
