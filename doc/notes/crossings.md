# Crossings outside the corners

## On the drawn core

The crossings were run again on the redrawn core with its active-inductor load, once, outside
CI: `signoff run crossings/tia_crossings.toml -j 8 --out build/crossings` at commit c51ec00 (20
minutes), with tia_front from its extracted layout and the other blocks from their sheets. The
configuration now carries the noise and offset benches and the ai_lift, wake_peak, enable_peak
and ready_after_settle rows. Of its 22 rows 19 hold at every crossing. The three that miss:

- noise: 473 to 708 nA (ss_cold_vddd_high at 50 uA to ff_hot_vddd_low at 5 uA) against 400 nA,
  the same figures as the sign-off corners; the row is out of reach and listed in signoff/pending.
- vdsat: -39.6 mV at ss_bcs_hot and 13.4 mV at ss_bcs_cold (M1A, M1B and M1R in or near their
  linear region), as on the schematic before.
- headroom (50 uA): 33 mV at ss_bcs_hot and 48 mV at ss_bcs_cold, against 25 mV read in the old
  25 mV steps.

The slow transistors with fast passives are therefore still the one crossing that breaks a row
of the design's own, for the cause below, and they stay listed in signoff/pending. Every other
row keeps margin at every crossing: zt at least 59.0 dBohm, bandwidth at least 1081 MHz
(ff_wcs_hot_low, 91 uA), peaking at most 0.64 dB (ff_wcs_cold), booster margin at least 59.3
degrees, the load's lift at least 1.230 (ss_bcs_hot, 50 uA), settle at most 186 ns and ready
margin at least 30.4 ns (ff_wcs_hot_low, cnt 15, 5 uA), the eye at least 140% and 93.2% of its own
swing, power at most 5.75 mW, wake_peak at most 26.9 mV and enable_peak at most 41.1 mV
(ss_bcs_cold, cnt 15). The offset without mismatch is below 0.02 mV.

The sections below are the first run on the schematic.

The five corners of the sign-off tie the passives to the transistors (ss with wcs, ff with bcs),
run fast transistors only at the high supply and keep the logic supply equal to the analog one.
We ran the crossings below once, outside CI, from their own configuration
crossings/tia_crossings.toml (kind "models", the same cells and benches as signoff/tia.toml, the
specification's limits as rows, no locked file). Every figure comes from the schematic, at
commit 441eee0 with the configuration of commit 9188806, one bench at a time:

```
signoff sim crossings/tia_crossings.toml BENCH --corner CORNER [--at iavg=...] [--at cnt=...] --samples 0 -j 2
```

The benches were ac (5, 50 and 91 uA), headroom (5 and 50 uA), loop (5 and 50 uA), loop_replica,
startup, sleep (clock running, and `--at clockstop=1 --at cnt=15`), wake (5 and 50 uA, cnt 0 and
15), entry (50 and 91 uA) and prbs (5 uA). The configuration has since gained the noise bench
(its row against 400 nA at 5 and 50 uA) and the offset bench (the offset without mismatch,
quoted), and its headroom bench now finds the margin to 1 mV. Those were not run at the crossings
yet, and the figures below are from the run named above. The corners are:

| Corner | Process | Passives (res, cap, hbt) | vdd | vddd | Temperature |
|---|---|---|---|---|---|
| ss_bcs_cold | ss | bcs | 1.08 V | 1.08 V | -40 C |
| ss_bcs_hot | ss | bcs | 1.08 V | 1.08 V | 105 C |
| ff_wcs_cold | ff | wcs | 1.32 V | 1.32 V | -40 C |
| ff_wcs_hot | ff | wcs | 1.32 V | 1.32 V | 105 C |
| ff_wcs_cold_low | ff | wcs | 1.08 V | 1.08 V | -40 C |
| ff_wcs_hot_low | ff | wcs | 1.08 V | 1.08 V | 105 C |
| ff_hot_low | ff | bcs | 1.08 V | 1.08 V | 105 C |
| ss_cold_vddd_high | ss | wcs | 1.08 V | 1.32 V | -40 C |
| ff_hot_vddd_low | ff | bcs | 1.32 V | 1.08 V | 105 C |

## Summary

Every row holds at every crossing except the supply headroom of the slow transistors with fast
passives. At ss_bcs_hot the common-gate devices M1A, M1B and M1R sit in their linear region at
the corner's own supply, and at ss_bcs_cold they are 13 mV from it:

- ss_bcs_hot misses `vdsat` with -40 mV (M1R; M1A and M1B are at -37 mV at 5 uA and -5 mV at
  50 uA) and `headroom` with 0 mV at 5 uA and 25 mV at 50 uA. A 25 mV drop cuts the bandwidth at
  5 uA from 1209 to 1078 MHz (11%, against the 10% allowed).
- ss_bcs_cold misses `vdsat` with 13 mV (M1R) and `headroom` with 25 mV at 5 and 50 uA. A 50 mV
  drop cuts the bandwidth from 1736 to 1438 MHz at 5 uA and from 1703 to 1528 MHz at 50 uA.

With the fast passives o1r sits 34 to 39 mV lower and inr 22 mV higher than with the slow ones at the
same transistors and temperature, so VDS of M1R falls from 208 mV (ss_hot) to 147 mV
(ss_bcs_hot) at 5 uA, and from 200 to 145 mV at -40 C. These device margins and node voltages
were read from the PSP instances' vds and vdss in an operating point of a scratch copy of the
headroom deck at each corner, and the headroom steps from the same deck with each step's zt,
bandwidth and peaking printed.

The cause is the bias core. Its current follows 1/R of rsil, so with fast passives it is a third
higher than at ss_hot (M1A carries 134 uA against 96 uA) while the slow devices need more
voltage: M5 sits lower and M1's own VDSAT rises. We tried one mend on a scratch copy: M1A, M1B
and M1R at 28u a unit instead of 20u took the case to -28 mV at ss_bcs_hot and 23 mV at
ss_bcs_cold, and cost 17 MHz of bandwidth with the one level at ss_hot (871 MHz) and 3 degrees of
booster margin at ff_cold (54.8 degrees). It does not close the case, so it was not kept. The
case stays listed in signoff/pending until the core's current no longer follows the resistor
corner this strongly.

Nothing else comes near its limit. The least bandwidth is 1032 MHz (ff_wcs_hot_low, 91 uA), the
least phase margin 56 degrees (replica loop, ff_wcs_cold), the longest settle 180 ns
(ff_wcs_hot_low, 5 uA, cnt 15), the highest power-down current 2.3 uA (ff hot at 1.32 V) and the
highest power 5.98 mW (ff_hot_vddd_low). ff_hot_low and ss_cold_vddd_high hold the headroom row
with exactly 50 mV at 5 uA.

At ss_bcs_cold, ff_wcs_cold_low and ss_cold_vddd_high the power-down current with the clock
running is below 0.005 uA, and signoff refused it as "not measured" (a figure that seems to lack
its unit's prefix). The deck prints it from the supply current in amperes, so the sleep bench of
this configuration has `as_printed = ["ipd_ua"]`, and those three sleep runs were repeated with
it. signoff/tia.toml has no such key, and its own cold corners were not run here.

## Slow transistors with fast passives

| Row | Limit | ss_bcs_cold | ss_bcs_hot |
|---|---|---|---|
| zt (dBohm), 5 / 50 / 91 uA | >= 56 | 59.0 / 59.4 / 59.8 | 59.2 / 59.6 / 60.0 |
| bw (MHz), 5 / 50 / 91 uA | >= 800 | 1736 / 1704 / 1605 | 1209 / 1249 / 1215 |
| peaking (dB), largest | <= 1 | 0.08 | 0.06 |
| VDS - VDSAT (mV), 5 / 50 uA | >= 20 | 13 / 13 | -40 / -40 |
| headroom (mV), 5 / 50 uA | >= 50 | 25 / 25 | 0 / 25 |
| booster PM (deg), 5 / 50 uA | >= 45 | 63 / 62 | 68 / 66 |
| replica PM (deg) | >= 45 | 73 | 80 |
| bias start-up (ns) | <= 100 | 50 | 49 |
| power-down (uA), clock on / stopped | <= 5 | 0.00017 / 0.011 | 0.12 / 0.13 |
| settle (ns), 5 uA, cnt 0 / 15 | <= 200 | 110 / 175 | 111 / 175 |
| settle (ns), 50 uA, cnt 0 / 15 | <= 200 | 91 / 144 | 89 / 144 |
| in asleep (mV) | <= 100 | 20 | 25 |
| in through the wake (mV) | <= 500 | 337 | 360 |
| in at sleep entry (mV), 50 / 91 uA | <= 500 | 229 / 229 | 270 / 270 |
| eye / own-swing eye (%), 5 uA | >= 70 | 140 / 99 | 143 / 98 |
| power (mW), 5 uA | <= 7 | 3.62 | 3.92 |

## Fast transistors with slow passives

| Row | Limit | ff_wcs_cold | ff_wcs_hot | ff_wcs_cold_low | ff_wcs_hot_low |
|---|---|---|---|---|---|
| zt (dBohm), 5 / 50 / 91 uA | >= 56 | 61.5 / 62.0 / 62.6 | 61.8 / 62.3 / 62.8 | 61.0 / 61.6 / 62.2 | 61.3 / 61.8 / 62.4 |
| bw (MHz), 5 / 50 / 91 uA | >= 800 | 1969 / 1745 / 1502 | 1489 / 1340 / 1177 | 1699 / 1522 / 1308 | 1307 / 1181 / 1032 |
| peaking (dB), largest | <= 1 | 0.02 | 0.01 | 0.02 | 0.01 |
| VDS - VDSAT (mV), 5 / 50 uA | >= 20 | 88 / 88 | 50 / 50 | 75 / 75 | 39 / 39 |
| headroom (mV), 5 / 50 uA | >= 50 | 100 / 100 | 100 / 100 | 100 / 100 | 100 / 100 |
| booster PM (deg), 5 / 50 uA | >= 45 | 62 / 66 | 74 / 75 | 68 / 69 | 74 / 74 |
| replica PM (deg) | >= 45 | 56 | 79 | 70 | 86 |
| bias start-up (ns) | <= 100 | 24 | 32 | 35 | 41 |
| power-down (uA), clock on / stopped | <= 5 | 0.0083 / 0.019 | 2.3 / 2.3 | 0.0047 / 0.016 | 2 / 2 |
| settle (ns), 5 uA, cnt 0 / 15 | <= 200 | 117 / 173 | 120 / 177 | 119 / 176 | 119 / 180 |
| settle (ns), 50 uA, cnt 0 / 15 | <= 200 | 88 / 144 | 88 / 144 | 89 / 144 | 89 / 145 |
| in asleep (mV) | <= 100 | 13 | 18 | 17 | 22 |
| in through the wake (mV) | <= 500 | 412 | 382 | 383 | 365 |
| in at sleep entry (mV), 50 / 91 uA | <= 500 | 242 / 242 | 280 / 280 | 224 / 224 | 263 / 263 |
| eye / own-swing eye (%), 5 uA | >= 70 | 187 / 99 | 194 / 99 | 177 / 98 | 184 / 99 |
| power (mW), 5 uA | <= 7 | 4.76 | 4.92 | 3.26 | 3.48 |

## Fast and hot at the low supply

| Row | Limit | ff_hot_low |
|---|---|---|
| zt (dBohm), 5 / 50 / 91 uA | >= 56 | 59.3 / 59.7 / 60.1 |
| bw (MHz), 5 / 50 / 91 uA | >= 800 | 1607 / 1537 / 1443 |
| peaking (dB), largest | <= 1 | 0.06 |
| VDS - VDSAT (mV), 5 / 50 uA | >= 20 | 42 / 42 |
| headroom (mV), 5 / 50 uA | >= 50 | 50 / 75 |
| booster PM (deg), 5 / 50 uA | >= 45 | 67 / 67 |
| replica PM (deg) | >= 45 | 78 |
| bias start-up (ns) | <= 100 | 39 |
| power-down (uA), clock on / stopped | <= 5 | 2 / 2 |
| settle (ns), 5 uA, cnt 0 / 15 | <= 200 | 113 / 170 |
| settle (ns), 50 uA, cnt 0 / 15 | <= 200 | 88 / 149 |
| in asleep (mV) | <= 100 | 22 |
| in through the wake (mV) | <= 500 | 396 |
| in at sleep entry (mV), 50 / 91 uA | <= 500 | 286 / 286 |
| eye / own-swing eye (%), 5 uA | >= 70 | 146 / 99 |
| power (mW), 5 uA | <= 7 | 4.59 |

## Logic supply apart from the analog supply

The analog corner of ss_cold_vddd_high is ss_cold, and that of ff_hot_vddd_low is ff_hot. The
sequencer's ready rose at least 38 ns after the 10% settle in both.

| Row | Limit | ss_cold_vddd_high | ff_hot_vddd_low |
|---|---|---|---|
| zt (dBohm), 5 / 50 / 91 uA | >= 56 | 61.0 / 61.6 / 62.2 | 59.8 / 60.1 / 60.5 |
| bw (MHz), 5 / 50 / 91 uA | >= 800 | 1482 / 1328 / 1117 | 1895 / 1784 / 1663 |
| peaking (dB), largest | <= 1 | 0.02 | 0.05 |
| VDS - VDSAT (mV), 5 / 50 uA | >= 20 | 63 / 63 | 56 / 56 |
| headroom (mV), 5 / 50 uA | >= 50 | 50 / 75 | 100 / 100 |
| booster PM (deg), 5 / 50 uA | >= 45 | 69 / 70 | 67 / 67 |
| replica PM (deg) | >= 45 | 78 | 73 |
| bias start-up (ns) | <= 100 | 53 | 32 |
| power-down (uA), clock on / stopped | <= 5 | 0.00017 / 0.011 | 2.3 / 2.3 |
| settle (ns), 5 uA, cnt 0 / 15 | <= 200 | 113 / 175 | 102 / 169 |
| settle (ns), 50 uA, cnt 0 / 15 | <= 200 | 95 / 144 | 93 / 150 |
| in asleep (mV) | <= 100 | 20 | 18 |
| in through the wake (mV) | <= 500 | 358 | 412 |
| in at sleep entry (mV), 50 / 91 uA | <= 500 | 214 / 214 | 291 / 291 |
| eye / own-swing eye (%), 5 uA | >= 70 | 175 / 99 | 156 / 99 |
| power (mW), 5 uA | <= 7 | 2.85 | 5.98 |
