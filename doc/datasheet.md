# letlight-frontend datasheet

The receiver is a power-gated transimpedance amplifier for a 1.25 Gb/s PON ONU on IHP SG13G2.
A feedforward regulated common-gate stage holds the photodiode node at a low impedance, a
pseudo-differential PMOS pair amplifies `o1` against the low-passed output of a half-current
replica, and PMOS followers drive the limiting amplifier. The output is DC coupled, so the average
photocurrent appears as a differential offset (5.2 mV at 5 uA and 53 mV at 50 uA, tt).

Every figure here is from the schematic, in the sign-off run of .ci/run (`signoff run
signoff/tia.toml`) at commit 43cde58, unless its line names another run. The run at commit 441eee0,
before the sheets were redrawn, gave the same figures but for the mismatch samples, whose draws
follow the order of the devices in the netlists. No block is drawn yet, so no figure comes from
an extracted layout, and the Verilog-A model is not built, so none comes from the model. The
per-corner values of every row are in [results.md](results.md), written from that run by
`make datasheet`.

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
| -3 dB bandwidth | >= 800 MHz (stretch 1100) | 1705 MHz (5 uA), 1567 MHz (50 uA) | 1025 MHz, ss_hot, 50 uA |
| -3 dB bandwidth with the 91 uA one level held | >= 800 MHz | 1406 MHz | 887 MHz, ss_hot |
| Peaking | <= 1 dB | 0.03 dB | 0.05 dB, ff_hot |
| Input noise, 10 kHz to 1 GHz, .noise estimate | <= 400 nA (stretch 300) | 526 nA (5 uA) | 621 nA, ff_hot, 5 uA (not met) |
| Active power while receiving | <= 7 mW | 4.27 mW (5 uA) | 6.50 mW, ff_hot, 5 uA |
| PRBS7 eye, share of the swing at 56 dBohm | >= 70% | 166% (5 uA), 174% (50 uA) | 148%, ff_cold, 5 uA |
| PRBS7 eye, share of its own swing | >= 70% | | 96.6%, ss_cold, 50 uA |
| Booster loop phase margin | >= 45 deg | 68 deg | 57.9 deg, ff_cold |
| Replica booster loop phase margin | >= 45 deg | | 54.7 deg, ff_cold |
| Supply headroom | >= 50 mV | 100 mV | 50 mV, ss_cold and ss_hot (75 mV at 50 uA) |
| Least VDS - VDSAT of the signal path | >= 20 mV | 64 mV | 29.5 mV, ss_hot; 42 mV at ff_hot and 1.08 V |
| Output polarity (cosine of the phase at 100 MHz) | >= 0.9 | 0.99 | 0.98, ss_hot |
| Transimpedance in 20 mismatch samples | >= 56 dBohm | 59.9 dBohm lowest | tt only |
| Untrimmed output offset, 3 sigma, 30 samples | quoted | -50.6 mV and +46.9 mV about the mean | tt only |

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
| pd falling to 10% settle, 50 uA, cnt = 0 and 15 | <= 200 ns | 88 and 144 ns | 149 ns, ff_hot, cnt = 15 |
| The same at 5 uA (row of our own) | <= 200 ns | 116 and 173 ns | 183 ns, ss_hot, cnt = 15 |
| ready after the settle, cnt 0, 4 and 15, 5 and 50 uA | >= 0 ns | 40.1 ns | 13.6 ns, ss_cold, 5 uA, cnt 0 |
| Peak of `in` asleep, 50 uA of light | <= 100 mV | 17 mV | 25 mV, ss_hot |
| Peak of `in` through the wake, 50 uA | <= 500 mV | 410 mV | 441 mV, ff_cold |
| Peak of `in` when pd rises, 50 and 91 uA | <= 500 mV | | 307 mV, ff_hot, 91 uA |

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

With pd high and the photodiode dark, the analog supply draws 0.02 uA at tt and 2.29 uA at
ff_hot against the limit of 5 uA, also when the clock is stopped before pd rises (2.29 uA at
ff_hot). While asleep under light, the NMOS clamp holds `in` below 25 mV with 50 uA at every
corner. It lets go only once vbn carries current and stage_en has risen, and M18 closes it again
within a nanosecond of stage_en falling, so `in` stays below 310 mV when pd rises under the one
level.

## Offset

The output offset is untrimmed. Over 30 mismatch samples at tt its mean is -1.9 mV and its sigma
16.3 mV, so mean - 3 sigma and mean + 3 sigma are -50.6 and +46.9 mV (same run). The 30 samples
drawn at commit 9188806, before the sheets were redrawn, gave 1.6 and 14.3 mV, which shows the
spread of a 30-sample sigma. The kit's 2 nm length mismatch on the 0.13 um devices dominates it:
the gain pair gives 7.7 mV each, M5R 7.5 mV and M5A and M5B 3.7 mV each (doc/notes/offset.md has
every device's share and how it was found). Longer devices there would cost the bandwidth with
the one level or the input stack's headroom, so the offset is quoted as it is.

The photocurrent adds its own DC shift to outp - outn: 4.7 to 5.7 mV at 5 uA and 47.6 to 58.6 mV
at 50 uA average over the corners. The limiting amplifier's offset cancellation must therefore
take a differential DC input from -51 mV (mean - 3 sigma, dark) to +106 mV (mean + 3 sigma with
the 58.6 mV shift at 50 uA, ss_hot) without its input pair limiting.

## Plots

| Plot | What it shows |
|---|---|
| [transimpedance.png](plots/transimpedance.png) | differential transimpedance at every corner, 5 uA |
| [eye_tt_5ua.png](plots/eye_tt_5ua.png), [eye_tt_50ua.png](plots/eye_tt_50ua.png) | PRBS7 eyes at tt, second pattern period |
| [wake.png](plots/wake.png) | output after pd falls, cnt = 0, 50 uA |

They are drawn by `make plots` (tools/plots.tcl, with gnuplot) from the same run.
