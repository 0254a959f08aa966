# Wiring of the drawn input stage: bandwidth and booster margin

The input stage is drawn as rows of devices with a channel of Metal4 tracks on their left, one
track a net (layout/tia_front.tcl). Sources and drains drop in Metal2 to Metal3 lanes under each
row, gates rise to lanes above it, and every lane runs to its net's track. Main and replica units
alternate in every matched row.

## Failures

The first draw put every track side by side at 0.7 um pitch, ran all the PMOS rows in one well
above the NMOS rows, and ordered the lanes freely. Its extracted netlist (`signoff extract`)
loaded the signal nodes far beyond the schematic's wire estimates:

| Net | Estimate (fF) | First draw (fF) | Largest couplings (fF) |
|---|---|---|---|
| `y` | 6 | 89.5 | vdd 26.8, `x` 18.7, `yr` 17.2 |
| `x` | 4 | 64.2 | `y` 18.7, `in` 9.9 |
| `in` | 10 | 70.2 | vss 25.8, `inr` 12.6, `o1` 12.1 |
| `o1` | 15 | 38.5 | `in` 12.1, vdd 8.5 |

With it the bandwidth at ss_hot read 813 MHz at 50 uA and 732 MHz with the 91 uA one level,
against 1025 and 887 MHz on the schematic (`signoff sim ... ac --corner ss_hot`, scratch
configuration with the layout key). Deleting every wire capacitor of one net from that netlist
showed where the loss sat: 1064 MHz with none at all, 1015 MHz without those of `x`, 1039 MHz
without `y`, 845 MHz without `in` and 837 MHz without `o1`. The `x` to `y` coupling is Miller
capacitance across M3, so it also cut the booster's phase margin.

## Fixes to the drawing

- Each signal track sits between two replica tracks, 0.9 um from them, so no two signal nets
  run side by side. The supply and bias tracks keep 0.4 um.
- Rows follow the nets: M7 above M3, then M6, M2, M4, M1, M5 and the clamps. Every PMOS row has
  its own well and tap, so wells no longer decide the order.
- Lanes under a row put a supply or an empty lane between two signal nets, and a net used in one
  row only (`cz`, `czr`) gets a lane between its own taps with no track.
- R1, R3 and C1 sit in the booster's row, next to M3.
- M7 is drawn with 5 um fingers and M4 with 4 um fingers (ng 12 and 8 on the sheet), which halves
  their drain strips on `y` and `in`. With the schematic's 2.5 and 2 um fingers the same drawing
  read 904 MHz and 810 MHz with the one level.

These took the ss_hot bandwidth to 946 MHz at 50 uA and 875 MHz with the one level. The coupling
of `x` to `y` fell to 0.8 fF.

## Compensation

The whole sign-off on that draw (`signoff run signoff/tia.toml`, before the compensation change)
met every bandwidth row but read 40.5 degrees of booster phase margin and 41.2 degrees for the
replica, both at ff_cold against 45. With the wire capacitors of `x` and `y` deleted from the
netlist the margin read 52.9 degrees, so the remaining loss is the drawn load itself.
A sweep on the extracted netlist at ff_cold and ss_hot:

| C1 (um) | R3 (um) | Phase margin (deg) | Bandwidth, 50 uA (MHz) | With the one level (MHz) |
|---|---|---|---|---|
| 7.1 | 3.66 | 40.5 | 946 | 875 |
| 8 | 3.66 | 46.8 | 926 | 845 |
| 8.5 | 3.66 | 49.8 | 917 | 832 |
| 9 | 3.66 | 52.3 | 909 | 819 |
| 8.5 | 4.2 | 44.2 | 967 | 879 |
| 8.5 | 3 | 56.0 | 856 | 778 |

C1 is now 8.5 um (110 fF) with R3 unchanged, and the replica's C1R is 6 um with R3R at 6 um
(54.9 degrees, against 41.2 with 5 um and 7.6 um). On the extracted core at every corner this
reads 49.8 degrees of booster margin (ff_cold), 54.9 for the replica, 917 MHz of bandwidth
(ss_hot, 50 uA) and 832 MHz with the one level (`signoff sim signoff/tia.toml loop`,
`loop_replica` and `ac`, all corners).
