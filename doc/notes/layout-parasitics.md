# Wiring of the drawn input stage

The input stage is drawn as rows of devices between two channels of vertical tracks
(layout/tia_front.tcl). Main and shared nets have their tracks in the left channel, the
replica's in the right one.

The common-gate input device M1 and its replica are in common centroid. They fill two rows that
face each other, each row drawn as dummy, M1A, M1R, M1B, dummy, so the replica unit sits between
the two main units in both rows and the centroids of main and replica coincide in both axes.
The replica's strips rise to lanes of their own on the gate side of each row, nearest the
devices, and a vss lane lies between them and the main gate lane `g1`. No replica riser crosses
a main lane. The main gate risers cross the replica lanes once each.

Every other row is split into a main half, placed from the left channel, and a replica half,
placed against the right channel, each ending in shorted dummies. The units of M2, M3, M4, M5,
M6 and M7 are matched in size, orientation and surroundings, but the replica unit's centre lies
25 um (M4) to 42 um (M3) from that of the main units, so a gradient across the block is not
cancelled between them. Each net's lanes in those rows run from its own channel to its taps
only, so a main lane and a replica lane that share a slot meet end to end, at least two dummies
and a 2 um gap apart. The offset bench draws random mismatch only, which gives an untrimmed
offset of about 40 mV either way, and does not see gradients.

## Rows

| Rows | Devices | Lanes |
|---|---|---|
| 1, 2 (facing) and 3 | M7 | `y` shared between rows 1 and 2, vdd and vbp7 on the gate sides |
| 4 | M3, M11, M12, R1, R3, C1 and their replicas | `x`, `y`, `g1`, enb, vss, `cz` |
| 5 | M6 | `x`, vdd, vbp |
| 6, 7 (facing) | M2, M14 | `in` shared, `x` and vss on the gate sides |
| 8, 9 (facing) | M4 | `in` shared, vss and vbn on the gate sides |
| 10, 11 (facing) | M1 with M1R between its units | `in` and `o1` shared; `g1r`, `o1r`, `inr`, vss and `g1` on each gate side |
| 12 | R8, R8R | `g5`, `o1` |
| 13 | M5, M13 | `o1`, vdd, `g5`, holdb |
| 14, 15 | M9, M10, M15 to M18, M22 to M25 | en, enb, hold, holdb, sense |
| 16 | R2, R7, R7R, C2 | bias lines |

Two facing rows share one set of source and drain lanes. The second row is drawn mirrored,
with its gates and substrate tap below, so both rows reach the shared lanes with short risers.
Strips of the nets named as rising (vdd in M7, `x` and vss in M2, vss in M4 and in M1's dummies)
go to the gate side, and the gate is then taken out past the unit's first strip. The only lanes
between M4's facing rows, and between M2's, are `in` and `inr`.

## Extracted capacitance

Total wiring capacitance of each net and the couplings between main and replica nets, from
`signoff extract signoff/tia_front.toml` (Magic, capacitance only). Before is the drawing at
commit 7524cc5 (main and replica interleaved in every row), split is the drawing at commit
462c65b (main and replica halves in every row), and now is the drawing at commit e225532, with
M1 in common centroid again, the gate capacitors C5 and C5R and the load supply's own track.

| Net | Before (fF) | Split (fF) | Now (fF) |
|---|---|---|---|
| `in` | 50.7 | 23.5 | 24.8 |
| `x` | 37.0 | 28.6 | 29.4 |
| `y` | 37.5 | 32.7 | 33.7 |
| `o1` | 20.7 | 18.1 | 19.4 |
| `g1` | 20.1 | 18.3 | 21.2 |
| `g5` | 7.4 | 5.2 | 7.5 |

| Coupling | Before (fF) | Split (fF) | Now (fF) |
|---|---|---|---|
| `in` to `inr` | 4.06 | below 0.01 | 0.77 |
| `g1` to `g1r` | 3.35 | below 0.01 | 0.28 |
| `g1` to `inr` | | below 0.01 | 0.33 |
| `o1` to `o1r` | 0.78 | below 0.01 | 0.01 |
| `x` to `xr` | 1.49 | 0.16 | 0.19 |
| `y` to `yr` | 1.20 | below 0.01 | below 0.01 |
| `g5` to `g5r` | 0.85 | below 0.01 | below 0.01 |
| en to ren | 9.38 | below 0.01 | below 0.01 |
| enb to renb | 20.94 | below 0.01 | below 0.01 |
| ren to enb | 3.50 | below 0.01 | below 0.01 |

"Below 0.01" means that the extraction writes no capacitor between the two nets. The `in` to
`inr` coupling that is left lies between the outer strips of neighbouring M1 units, and the
`g1` couplings are the main gate risers crossing the replica lanes. The 0.16 fF between `x` and
`xr` is between the plates of C1 and C1R, which face each other across the gap in the booster
row. The `x` to `y` coupling, which is Miller capacitance across M3, is 0.88 fF (0.87 fF
before). The replica's own nets carry more wiring than in the split drawing (`inr` 27.4 fF,
`o1r` 29.5 fF, `g1r` 24.0 fF), because their lanes now cross the M1 rows from the right channel.

The drawn cell is 84.2 by 204.1 um, 17202 um2 (tia_front.area_um2 of `signoff run
signoff/tia_front.toml --only drc,lvs,pex` at commit e225532), against 15574 um2 for the split
drawing and 15842 um2 before. The gate capacitors' row, the wider booster row for C1 and the
load supply's track take the difference.

## Enables

en (stage_en), enb, hold and holdb have their tracks in the left channel and lanes in the main
half; ren (bias_en), renb and renbb in the right channel and the replica half. The extraction
writes no capacitor between a main and a replica enable (9.4 fF between en and ren before). The
release lanes of M13 and M13R (holdb, renbb) are kept one empty slot from the `g5` and `g5r`
lanes, which leaves 0.45 fF between `g5` and holdb and 0.29 fF between `g5r` and renbb.

In the wake bench's deck at ff_hot, 50 uA and cnt 15, run once in ngspice with bias_en saved,
bias_en rose to 1.440 V (120 mV above vddd) when stage_en rose at 241 ns with the extraction of
commit 7524cc5. With the extraction of commit 462c65b its highest value is 1.325 V, at its own
rise, and 1.320 V while stage_en rises (schematic tia_gain, tia_buf, tia_bias in both).

## Failures

- The first draw put every track side by side in one channel, ran all PMOS rows in one well and
  ordered the lanes freely. It loaded `y` with 89.5 fF, `x` 64.2, `in` 70.2 and `o1` 38.5 fF,
  and the bandwidth at ss_hot fell to 813 MHz at 50 uA. Rows were then ordered by their nets,
  each PMOS row got its own well and signal tracks went to Metal5 between Metal4 tracks.
- That drawing interleaved main and replica units in every row, so the replica's risers crossed
  the main lanes and their tracks ran side by side. It read the couplings in the "before"
  column above, with 50.7 fF on `in`.
- Splitting the rows into halves with two channels removed the couplings and took `in` to
  38.5 fF. Facing the M2, M4 and M1 rows in pairs took it to 33.8 fF, as each strip of a pair
  then had a riser across the whole shared region, whatever its lane. Sending the strips of the
  other nets to the gate side left only `in` between the facing rows and took `in` to 23 fF.
- The split drawing also took M1 and its replica out of common centroid, which the
  specification asks of the input device. The M1 rows were redrawn with the replica unit between
  the main units and its strips on gate-side lanes of their own; that costs 1.3 fF on `in` and
  leaves 0.77 fF from `in` to `inr` and 0.28 fF from `g1` to `g1r`.
- In the first facing M1 pair, R8 led one row and R8R ended the other, so the units of the two
  rows were offset and risers of `in`, `o1` and vss ran into each other in the shared region.
  LVS found `in`, `o1` and `o1r` shorted to vss. The gate resistors now have a row of their
  own, and the units of facing rows sit at the same x.
- Drawing M3, M5 and M1 with twice the fingers at half their width, to halve the current of
  their drain strips, added 5.1 fF to `y`, 3.0 fF to `o1`, 1.5 fF to `g1` and 1.4 fF to `in`.
  The fingers were kept, and the drains of M3 and M5 keep the generator's vias and Metal2 along
  the strip instead, which added 0.6 fF to `y` and 0.9 fF to `o1`
  (doc/notes/layout-current.md).

## Bandwidth and booster margin

The booster's Miller capacitor C1 is now 9.6 um (about 140 fF) with R3 at 3.9 um, and the
replica's C1R 6 um with R3R 6 um. The lighter `x` and `y` of the split drawing raised both the
margin and the bandwidth, and the active inductor's gate network (doc/notes/active-inductor.md)
then took part of the margin back as peaking at ff_cold, which the larger C1 returns. Figures
from `signoff sim signoff/tia.toml ... --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` at
commit 422e135 (extracted tia_front, the other blocks from their sheets; the worst corner is
shown), against the sign-off run of .ci/run at commit 8c0bb0a:

| Figure | Corner | Before | Now |
|---|---|---|---|
| Booster phase margin, loop | ff_cold, 5 uA | 47.9 deg | 57.9 deg |
| Replica phase margin, loop_replica | ff_cold, 5 uA | 59.7 deg | 61.5 deg |
| Bandwidth, ac | ss_hot, 50 uA | 940 MHz | 1039 MHz |
| Bandwidth with the 91 uA one level, ac | ss_hot | 818 MHz | 858 MHz |
| Peaking, ac | ff_cold, 5 uA | 0.08 dB | 0.76 dB |
| Headroom | ss_hot, 5 uA | 50 mV | 54 mV |
| Least VDS - VDSAT (M4R) | ss_hot | 29.3 mV | 29.3 mV |

The headroom of the earlier run was read in 25 mV steps; it is now found to 1 mV. On the split
drawing with the first R8 of 0.9 kohm (commit 462c65b) the loop read 52.2 degrees, the bandwidth
1000 MHz and the one-level bandwidth 860 MHz at ss_hot. Larger C1 buys margin and costs
bandwidth, and a longer R3 does the reverse, about 7 MHz of the one-level bandwidth for each
degree either way.
