# The planted layout fault

tests/faults/replica_gate_on_main_lane.patch drops the gate of the booster's replica unit M3R
onto the main booster's `x` lane instead of `xr`. signoff/tia_front.toml expects LVS to fail
with it, and it does: the layout's `x` and `xr` no longer match the sheet's
(`signoff run signoff/tia_front.toml --only faults -v`).

## Failure

The first version of the fault moved the gate of one replica unit of M1 (M1R1, second row) onto
the g1 lane, and its run reported that the build failed, which does not count as a catch. The row
procedure looked up the end of every lane it was given, and with no unit left on the g1r lane of
that row the lookup stopped the script before any GDS was written. A layout designer's slip would
have produced a GDS with one lane missing, not a script error.

## Fix

A lane with no tap in its row is now reported in build/layout/draw.log and left out, and the rest
of the row is drawn. The two M1 rows are since drawn by one loop, so the fault moved to M3R, whose
row is written out unit by unit.
