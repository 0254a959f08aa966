# The planted layout fault

tests/faults/replica_gate_on_main_lane.patch drops the gate of the booster's replica unit M3R
onto the main booster's `x` lane instead of `xr`. In the halved drawing `x` and `xr` share a
slot above the booster row end to end, so the `x` lane then runs on into the replica half and
meets the `xr` lane: the drawn main and replica booster inputs become one net.
signoff/tia_front.toml expects LVS to fail with it, and it does (`signoff run
signoff/tia_front.toml --only faults -v` at commit d1c64b8: the layout's merged net matches
neither `x` nor `xr` of the sheet).

## Failures

- The first version of the fault moved the gate of one replica unit of M1 (M1R1, second row) onto
  the g1 lane, and its run reported that the build failed, which does not count as a catch. The
  row procedure looked up the end of every lane it was given, and with no unit left on the g1r
  lane of that row the lookup stopped the script before any GDS was written. A lane with no tap
  in its row is now reported in build/layout/draw.log and left out, and the rest of the row is
  drawn.
- The old patch no longer applied once the rows were split into halves and the booster row
  written anew. It was redrawn for the same slip on the new row. A lane that runs into another
  one is reported in build/layout/draw.log and still drawn, so the slip gives a GDS that LVS
  rejects, not a script error.
