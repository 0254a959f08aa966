# The planted layout fault

tests/faults/replica_gate_on_main.patch drops the gate of one replica unit of M1 (M1R1, second
row) onto the main device's g1 lane. signoff/tia_front.toml expects LVS to fail with it.

## Failure

The first run of the fault reported that its build failed, which does not count as a catch. The
row procedure looked up the end of every lane it was given, and with no unit left on the g1r lane
of that row the lookup stopped the script before any GDS was written. A layout designer's slip
would have produced a GDS with one lane missing, not a script error.

## Fix

A lane with no tap in its row is now reported in build/layout/draw.log and left out, and the rest
of the row is drawn. With the patch the GDS is written, the replica unit's gate joins g1, and LVS
fails (`signoff run signoff/tia_front.toml`, faults check, caught by lvs).
