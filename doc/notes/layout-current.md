# Current density in the drawn input stage

Each lane of tia_front is a Metal3 strip that meets its net's track through Via3 (and Via4 for
a Metal5 track). Supply and signal lanes are sized so that their DC current at ff_hot is at most
half of what the kit's tech LEF allows (sg13g2_stdcell/lef/sg13g2_tech.lef, DCCURRENTDENSITY):
2 mA for each um of width in Metal2 to Metal5, 1 mA/um in Metal1 and 0.4 mA for each cut of
Via1 to Via4. The drawing script chooses the cuts from a lane's width and its cuts option and
prints each junction's cut count to build/layout/draw.log. Magic writes 0.19 um cuts at a
0.41 um pitch; the counts at the supply tracks were checked against the GDS.

## Lanes

Currents are those of the devices at ff_hot and 5 uA (the lowest photocurrent, where M1 and M5
carry most), from an operating point of the receiver deck of the front bench with tia_front's
schematic (ngspice, `show all : ids`, working tree at commit 4ade051; the release inverters M22
to M25, drawn later, carry no current while awake). The lanes are those of the drawing at commit
e225532, where each M1 row's replica unit (half of M1R's current) has lanes of its own on its
gate side. The margin is the smaller of the lane's and the cuts' limits over the current.

| Lane | Rows | Current (uA) | Width (um) | Cuts | Lane limit (mA) | Cut limit (mA) | Margin |
|---|---|---|---|---|---|---|---|
| vss | booster (M3) | 575 | 0.7 | 10 | 1.4 | 4.0 | 2.4 |
| vss | M4, each row | 315 | 0.4 | 5 | 0.8 | 2.0 | 2.5 |
| vdd_load | M5 | 487 | 0.6 | 5 | 1.2 | 2.0 | 2.5 |
| vdd | M7, each row | 192 | 0.3 | 5 | 0.6 | 2.0 | 3.1 |
| vdd | M6 | 138 | 0.3 | 5 | 0.6 | 2.0 | 4.4 |
| vdd, vss | enables, hold | 1.7 | 0.3 | 5 | 0.6 | 2.0 | over 100 |
| `y` | M3 | 383 | 0.45 | 2 | 0.9 | 0.8 | 2.1 |
| `y` | M7, facing rows | 255 | 0.3 | 2 | 0.6 | 0.8 | 2.3 |
| `y` | M7, third row | 128 | 0.3 | 2 | 0.6 | 0.8 | 4.7 |
| `yr` | M3 | 192 | 0.3 | 2 | 0.6 | 0.8 | 3.1 |
| `yr` | M7, facing rows | 128 | 0.3 | 1 | 0.6 | 0.4 | 3.1 |
| `in` | M4, facing rows | 420 | 0.45 | 3 | 0.9 | 1.2 | 2.1 |
| `in` | M1, facing rows | 323 | 0.35 | 3 | 0.7 | 1.2 | 2.2 |
| `in` | M2, facing rows | 92 | 0.3 | 3 | 0.6 | 1.2 | 6.5 |
| `inr` | M4, facing rows | 210 | 0.3 | 2 | 0.6 | 0.8 | 2.9 |
| `inr` | M1, each row's gate side | 82 | 0.3 | 1 | 0.6 | 0.4 | 4.9 |
| `o1` | M1, facing rows | 323 | 0.35 | 2 | 0.7 | 0.8 | 2.2 |
| `o1` | M5 | 323 | 0.4 | 2 | 0.8 | 0.8 | 2.5 |
| `o1r` | M1, each row's gate side | 82 | 0.3 | 1 | 0.6 | 0.4 | 4.9 |
| `o1r` | M5 | 164 | 0.3 | 1 | 0.6 | 0.4 | 2.4 |
| `x` | M6 | 92 | 0.3 | 1 | 0.6 | 0.4 | 4.4 |
| `x` | M2, each row | 46 | 0.3 | 1 | 0.6 | 0.4 | 8.7 |

Bias lanes (vbn, vbp, vbp7, vbp7r, vbg, vbgf), the enables, `g1`, `g5` and their replicas feed
gates only, and the substrate ties carry no current; they keep 0.3 um and one cut. Before this
sizing the booster row's vss lane took 575 uA and the M5 row's vdd lane 487 uA through one Via3
cut each, 1.4 and 1.2 times the cut's limit. The M5 row has since moved to the load supply
vdd_load, whose own track (commit e225532) takes its lane through the same five cuts.

## Tracks

| Track | Layer, width (um) | Largest current (uA) | Limit (mA) | Margin |
|---|---|---|---|---|
| vdd | Metal4, 2.0 | 714 (1201 before the load supply was split off) | 4.0 | 5.6 |
| vdd_load | Metal4, 2.0 | 487 | 4.0 | 8.2 |
| vss | Metal4, 2.0 | 1206 | 4.0 | 3.3 |
| `in` | Metal5, 1.12 | 323 | 2.24 | 6.9 |
| `y` | Metal5, 0.71 | 383 | 1.42 | 3.7 |
| `o1` | Metal5, 0.71 | 323 | 1.42 | 4.4 |
| `inr`, `o1r`, `yr` | 0.3 | 192 | 0.6 | 3.1 |

## Device strips

Most source and drain strips leave their device through one Via1 cut at the lane's end, a 0.2 um
Metal2 riser and one Via2 cut, and the strip's own Metal1 (0.26 um wide) carries the whole
strip current at that end. That suits every strip up to 81 uA (M1's drains). The drain strips
of M3 (192 uA) and M5 (162 uA) would load their Metal1 with 0.74 and 0.62 mA/um, 1.4 and 1.6
times short of the limit, so they keep the generator's vias along the whole strip and a 0.2 um
Metal2 over it.

| Strip | Current (uA) | Carried by | Limit (mA) | Margin |
|---|---|---|---|---|
| M3 drain (`y`, `yr`) | 192 | Metal2 0.2 um, one Via2 cut | 0.4 | 2.1 |
| M5 drain (`o1`, `o1r`) | 162 | Metal2 0.2 um, one Via2 cut | 0.4 | 2.5 |
| M1 drain (`o1`, `o1r`) | 81 | Metal1 0.26 um, one Via1 cut | 0.26 | 3.2 |
| M3, M5, M1 sources | at most 96 | Metal1 0.26 um, one Via1 cut | 0.26 | 2.7 |
| M4, M7, M6, M2 | at most 52 | Metal1 0.26 um, one Via1 cut | 0.26 | over 5 |

Drawing M3, M5 and M1 with twice the fingers at half their width would also have halved the
strip currents, but it cost 5.1 fF on `y` and 3.0 fF on `o1`; the vias along the strips cost
0.6 and 0.9 fF (doc/notes/layout-parasitics.md).
