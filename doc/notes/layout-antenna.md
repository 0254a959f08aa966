# Antennas of the drawn cells

signoff's checks of a drawn block do not include antennas, so `make antenna` runs the kit's
KLayout antenna deck on every cell that a layout/tia_*.tcl script draws (now tia_front), on one
thread, and `make test` runs it with the other targets. tools/antenna.tcl passes a cell only if
the deck finished, exited with 0 and wrote a report with no item. A report with items, an exit
code other than 0, a missing or unreadable report, or a log without the deck's closing line
fails the cell, and every violation is printed with its rule and place. The run folder is
build/antenna/CELL. tia_front takes about 3 s.

tests/antenna.test draws a 0.3/0.13 nmos with its gate on a Metal3 wire in Magic at test time
(tests/cases/antenna/gate_wire.tcl). With 30 um of wire the deck must report Ant.b from Metal3
up and the check must fail; with 20 um it must pass. The two lengths sit either side of Ant.b's
ratio of 200, close enough that half or twice that limit would turn one of them around. The test
also covers a missing layout, a top cell that the layout does not hold, and reports that are
truncated, empty or contradict the exit code.

## Failure

The kit's deck failed the earlier drawing of tia_front (commit 7524cc5) at the gate of M10R, the
replica's enable inverter, on `ren`: Ant.b from Metal4 up, with a cumulative ratio of 205.2
against 200. The gate is 0.3 by 0.13 um, and its `ren` lane ran about 19 um in Metal3 across
the shared channel (a ratio of 148 in Metal3 alone), then into a Metal4 track that reached the
M5 row.

## Fix

No diode or jumper was added. In the halved drawing (doc/notes/layout-parasitics.md) the replica
channel runs beside the replica half, so M10R's `ren` lane is about 8 um long, and the enables of
the main half have their own short lanes in the left channel. `make antenna` passes on
tia_front at commit 462c65b. To see the remaining margin, a copy of the deck with Ant.b lowered
to 20, run once outside the project, listed every gate above that: the largest cumulative ratio
is 117 (M10R), then 87 (M9R) and 63 (M10).
