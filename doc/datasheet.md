# letlight-frontend datasheet

The receiver is a power-gated transimpedance amplifier for a 1.25 Gb/s PON ONU on IHP SG13G2.
A feedforward regulated common-gate stage holds the photodiode node at a low impedance, a
pseudo-differential PMOS pair amplifies `o1` against the low-passed output of a half-current
replica, and PMOS followers drive the limiting amplifier. The output is DC coupled, so the average
photocurrent appears as a differential offset (5.2 mV at 5 uA and 53 mV at 50 uA, tt).
The input stage is drawn in Magic; the other blocks are schematics.

Every figure here is from the sign-off run of .ci/run at commit e468a51 (`signoff run
signoff/tia.toml` and `signoff run signoff/tia_front.toml`), unless its line names another run.
In that run tia_front is its extracted layout (Magic, capacitance only) and tia_gain, tia_buf and
tia_bias are schematics with estimated wire loads between the blocks, so every figure is a mix
of the extracted input stage and the schematic blocks. The Verilog-A model is not built, so no
figure comes from the model. The per-corner values of every row are in [results.md](results.md),
written from that run by `make datasheet`.

## Ports of tia_top

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | analog supply, 1.08 to 1.32 V |
| vddd | supply | logic supply of the sequencer and the enable buffers, same range as vdd |
| in | in | photodiode anode; photocurrent flows into the pin |
| outp, outn | out | differential output; outp - outn rises with photocurrent |
| pd | in | power-down request, asynchronous, 1 is sleep |
| clk | in | 125 MHz clock |
| rst_n | in | asynchronous reset of the sequencer, active low |
| cnt3 to cnt0 | in | wake wait count, static |
| ready | out | output valid |

The logic ports switch between vss and vddd. The sequencer drives the analog enables through the
kit's sg13g2_buf_1 and sg13g2_buf_2 on vddd, so their current stays out of the analog supply.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Photodiode | 250 fF, 50 ohm series resistance |
| Average photocurrent | 5 to 50 uA, 10 dB extinction ratio (one level up to 91 uA) |
| Load | 100 fF on each output |

## Performance

| Figure | Limit | tt | Worst over the corners |
|---|---|---|---|
| Transimpedance at 100 MHz | >= 56 dBohm | 60.4 dBohm (5 uA) | 59.5 dBohm, ff_cold, 5 uA |
| -3 dB bandwidth | >= 800 MHz (stretch 1100) | 1552 MHz (5 uA), 1456 MHz (50 uA) | 940 MHz, ss_hot, 50 uA |
| -3 dB bandwidth with the 91 uA one level held | >= 800 MHz | 1336 MHz | 818 MHz, ss_hot |
| Peaking | <= 1 dB | 0.03 dB | 0.08 dB, ff_hot |
| Input noise, 10 kHz to 1 GHz, .noise estimate | <= 400 nA (stretch 300) | 533 nA (5 uA) | 627 nA, ff_hot, 5 uA (not met) |
| Active power while receiving | <= 7 mW | 4.25 mW (5 uA) | 6.46 mW, ff_hot, 5 uA |
| PRBS7 eye, share of the swing at 56 dBohm | >= 70% | 166% (5 uA), 174% (50 uA) | 148%, ff_cold, 5 uA |
| PRBS7 eye, share of its own swing | >= 70% | 98.0% (5 uA) | 92.2%, ff_cold, 5 uA |
| Booster loop phase margin | >= 45 deg | 62 deg | 47.9 deg, ff_cold |
| Replica booster loop phase margin | >= 45 deg | 70 deg | 59.7 deg, ff_cold |
| Supply headroom | >= 50 mV | 100 mV | 50 mV, ss_cold (50 mV at 50 uA, ss_hot) |
| Least VDS - VDSAT of the signal path | >= 20 mV | 63 mV | 29.3 mV, ss_hot; 42 mV at ff_hot and 1.08 V |
| Output polarity (cosine of the phase at 100 MHz) | >= 0.9 | 0.99 | 0.98, ss_hot |
| Transimpedance in 20 mismatch samples | >= 56 dBohm | 60.1 dBohm lowest | tt only |
| Untrimmed output offset, 3 sigma, 30 samples | quoted | -43.8 mV and +40.3 mV | tt only |

The noise is the one binding row that is not met. doc/notes/input-noise.md has its shares by
device and group, the headroom stack, and the three attempts made on the revised design. The
offset is discussed below.

## Wake

`pd` is synchronised by two flops. bias_en follows its fall by 2 to 3 cycles. The bias wait is
`cnt` cycles, but never less than 8, and ready follows stage_en by 9 cycles. `fast` is high from
bias_en until two cycles after stage_en: it runs the vbn boost leg and shorts the replica filter's
resistor. During the wait the bias lines settle, vbn charges through its filter, and the replica
brings `o1r` and its filter to their operating level, while the main stage and the `in` clamp
stay as they were asleep.

| cnt | stage_en after pd falls | ready after pd falls |
|---|---|---|
| 0 to 8 | 10 to 11 cycles (80 to 88 ns) | 19 to 20 cycles (152 to 160 ns) |
| n = 9 to 15 | n + 2 to n + 3 cycles | n + 11 to n + 12 cycles (up to 216 ns) |

| Figure | Limit | tt | Worst |
|---|---|---|---|
| Bias start-up after enable, real stages on the lines | <= 100 ns | 35 ns | 53 ns, ss_cold |
| Bias start-up after a 10 us supply ramp | <= 100 ns | 0 ns | 0 ns |
| pd falling to 10% settle, 50 uA, cnt = 0 and 15 | <= 200 ns | 91 and 147 ns | 150 ns, ff_hot, cnt = 15 |
| The same at 5 uA (row of our own) | <= 200 ns | 116 and 172 ns | 183 ns, ss_hot, cnt = 15 |
| ready after the settle, cnt 0, 4 and 15, 5 and 50 uA | >= 0 ns | 41.1 ns | 12.8 ns, ss_cold, 5 uA, cnt 0 |
| Peak of `in` asleep, 50 uA of light | <= 100 mV | 17 mV | 25 mV, ss_hot |
| Peak of `in` through the wake, 50 uA | <= 500 mV | 368 mV | 414 mV, ff_cold |
| Peak of `in` when pd rises, 50 and 91 uA | <= 500 mV | 255 mV | 308 mV, ff_hot, 91 uA |

Every count yields a settled output when ready rises, because the floor covers the slowest bias
settling and the ready wait covers the worst settle after stage_en at 5 uA (58 ns, ss_cold) plus a
cycle. doc/notes/wake-floor.md has the runs behind the two waits.

## Bias

The beta-multiplier core runs its NMOS pair in moderate inversion against an all-rsil resistor.
Its current follows 1/R, whose +3100 ppm/K offsets the PTAT term, so it holds flat over
temperature and moves 1.7 times from ss to ff. The resistor that sets `in` has an rsil share,
so `in` is lower at cold, where M1 needs the room. The supply current of tia_bias alone in its
conducting state, with the real stages on its lines and the vbn boost leg running, is 458 uA at
tt, 336 uA at ss_cold, 358 uA at ss_hot, 611 uA at ff_cold and 609 uA at ff_hot (start-up
bench's operating point, same run).

## Power down

With pd high and the photodiode dark, the analog supply draws 0.02 uA at tt and 2.28 uA at
ff_hot against the limit of 5 uA, also when the clock is stopped before pd rises (2.28 uA at
ff_hot). While asleep under light, the NMOS clamp holds `in` below 25 mV with 50 uA at every
corner. It lets go only once vbn carries current and stage_en has risen, and M18 closes it again
within a nanosecond of stage_en falling, so `in` stays below 310 mV when pd rises under the one
level.

## Offset

The output offset is untrimmed. Over 30 mismatch samples at tt its mean is -1.8 mV and its sigma
14.0 mV, so mean - 3 sigma and mean + 3 sigma are -43.8 and +40.3 mV (same run). The run at
commit 9270a48, before the dummy resistors moved the draws, gave -0.1 and 12.5 mV. On the
schematic, before the core was drawn, 30 samples gave -1.9 and 16.3 mV at commit 43cde58 and
1.6 and 14.3 mV at commit 9188806, which shows the spread of a 30-sample sigma; the drawn core
also draws its mismatch for each unit on its own, so those runs are not comparable one to one.
On the schematic the kit's 2 nm length mismatch on the 0.13 um devices dominates it: the gain
pair gives 7.7 mV each, M5R 7.5 mV and M5A and M5B 3.7 mV each (doc/notes/offset.md has every
device's share and how it was found). Longer devices there would cost the bandwidth with the one
level or the input stack's headroom, so the offset is quoted as it is.

The photocurrent adds its own DC shift to outp - outn: 4.7 to 5.7 mV at 5 uA and 47.6 to 58.6 mV
at 50 uA average over the corners (the wake bench's settled output, same run). The limiting
amplifier's offset cancellation must therefore take a differential DC input from -44 mV
(mean - 3 sigma, dark) to +99 mV (mean + 3 sigma with the 58.6 mV shift at 50 uA, ss_hot)
without its input pair limiting.

## Layout of the input stage

tia_front is drawn by layout/tia_front.tcl from the kit's Magic device generators. Each matched
device and its replica share rows, main and replica units alternating, with shorted dummies at the
row ends: M1, M2 and M4 in two rows each, M3, M5 and M6 in one row each, and M7 in three. Every row has its own substrate or well tie, a substrate ring surrounds the core, and a
channel of tracks on the left joins the rows, with the signal nets in Metal5 between the
replica's nets in Metal4.

| Figure | Limit | tt | Worst |
|---|---|---|---|
| DRC, the kit's KLayout deck | no error | clean | |
| LVS against the sheet | match | matched | |
| Bandwidth of `o1` into the gain stage, extracted (row of our own) | >= 900 MHz | 1619 MHz (5 uA), 1518 MHz (50 uA) | 994 MHz, ss_hot, 50 uA |
| Area, bounding box | quoted | 15842 um2 | |

These come from `signoff run signoff/tia_front.toml` in the same run of .ci/run. Drawing the core
loaded `x`, `y`, `in` and `o1` beyond the schematic's wire estimates, so the booster's Miller
network grew from 77 to 100 fF with a 3.9 um R3, and the replica's to 55 fF with a 6 um R3R
(doc/notes/layout-parasitics.md).

## Plots

| Plot | What it shows |
|---|---|
| [transimpedance.png](plots/transimpedance.png) | differential transimpedance at every corner, 5 uA |
| [eye_tt_5ua.png](plots/eye_tt_5ua.png), [eye_tt_50ua.png](plots/eye_tt_50ua.png) | PRBS7 eyes at tt, second pattern period |
| [wake.png](plots/wake.png) | output after pd falls, cnt = 0, 50 uA |
| [layout_tia_front.png](plots/layout_tia_front.png) | the drawn input stage (`make layout-plot`) |
| [sheet_tia_front.png](plots/sheet_tia_front.png) and the other sheets | leaf schematics (`make sheets`) |

The first three are drawn by `make plots` (tools/plots.tcl, with gnuplot) from the same run.
