# Wiring of the drawn input stage: bandwidth and booster margin

The input stage is drawn as rows of devices with a channel of vertical tracks on their left, one
track a net (layout/tia_front.tcl). Sources and drains drop in Metal2 to Metal3 lanes under each
row, gates rise to lanes above it, and every lane runs to its net's track. Main and replica units
alternate in every matched row.

## Failures

The first draw put every track side by side at 0.7 um pitch in Metal4, ran all the PMOS rows in
one well above the NMOS rows, and ordered the lanes freely. Its extracted netlist
(`signoff extract`) loaded the signal nodes far beyond the schematic's wire estimates:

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

- Rows follow the nets: M7 above M3, then M6, M2, M4, M1, M5 with the output clamps, and the
  enables. Every PMOS row has its own well and tap, so wells no longer decide the order.
- Each signal track sits between two of the replica's. Signal tracks are Metal5 and replica
  tracks Metal4, so the nearest signal track on the same layer is two pitches away, and the nets
  with the most lanes sit nearest the rows.
- Lanes under a row put a supply or an empty lane between two signal nets, and a net used in one
  row only (`cz`, `czr`) gets a lane between its own taps with no track.
- R1, R3 and C1 sit in the booster's row next to M3, and R8 and R8R at the near end of the M1 rows.
- From 0.56 um up, the strips of a device carry no Metal2 over the channel. One via at each
  strip's lower end takes it down, which took `in` to `o1` coupling from 9.7 to 5.3 fF.
- M7 is drawn with 5 um fingers (ng 12 on the sheet), which halves its drain strips on `y`. M4
  was tried the same way with 4 um fingers, but its current then left the 2 um fingers of the vbn
  diode and rose, and the least VDS - VDSAT at ss_hot fell from 29.3 to 16.8 mV (M1R). M4 keeps
  the diode's 2 um fingers.

The drawn signal nodes now carry (`signoff extract` at commit e468a51) 51 fF (`in`), 21 fF (`o1`), 37 fF (`x`), 38 fF (`y`) and
20 fF (`g1`), and `x` to `y` 0.9 fF.

## Compensation

The drawn load of `x` and `y` still costs booster phase margin. At the schematic's 77 fF Miller
capacitor the whole sign-off on an intermediate draw read 40.5 degrees at ff_cold, and 52.9
degrees with every wire capacitor of `x` and `y` deleted from its netlist. Larger C1 buys margin
and costs bandwidth, and a longer R3 does the reverse, about 7 MHz of the one-level bandwidth for
each degree either way. On the final draw, at ff_cold (margin) and ss_hot with the one level:

| C1 (um) | R3 (um) | Phase margin (deg) | One-level bandwidth (MHz) |
|---|---|---|---|
| 8 | 3.66 | 50.4 | 800 |
| 8 | 3.8 | 49.0 | 811 |
| 8 | 3.95 | 47.4 | 822 |
| 8 | 4.1 | 45.8 | 834 |
| 7.6 | 3.66 | 47.7 | 817 |

C1 is now 8 um (100 fF) and R3 3.9 um, between the two limits. The replica's C1R is 6 um and R3R
6 um (59.7 degrees at ff_cold, against 41.2 with 5 um and 7.6 um on the intermediate draw).
