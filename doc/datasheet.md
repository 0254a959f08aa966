# letlight-frontend datasheet

The receiver is a power-gated transimpedance amplifier for a 1.25 Gb/s PON ONU on IHP SG13G2.
A feedforward regulated common-gate stage holds the photodiode node at a low impedance, a
pseudo-differential PMOS pair amplifies `o1` against the low-passed output of a half-current
replica, and PMOS followers drive the limiting amplifier. The output is DC coupled, so the average
photocurrent appears as a differential offset (about 6 mV at 5 uA and 57 mV at 50 uA, tt).

Every figure here is from the schematic, in the sign-off run `signoff run signoff/tia.toml` at
commit 3420505. The per-corner values of every row are in [results.md](results.md), written from
that run by `make datasheet`.

## Ports of tia_top

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | analog supply, 1.08 to 1.32 V |
| in | in | photodiode anode; photocurrent flows into the pin |
| outp, outn | out | differential output; outp - outn rises with photocurrent |
| pd | in | power-down request, asynchronous, 1 is sleep |
| clk | in | 125 MHz clock |
| rst_n | in | asynchronous reset of the sequencer, active low |
| cnt3 to cnt0 | in | wake wait count, static |
| ready | out | output valid |

The logic levels of the sequencer's ports follow `vddd`, the logic supply, which has the same
range as vdd.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Photodiode | 250 fF, 50 ohm series resistance |
| Average photocurrent | 5 to 50 uA, 10 dB extinction ratio |
| Load | 100 fF on each output |

## Performance

| Figure | Limit | tt | Worst over the corners |
|---|---|---|---|
| Transimpedance at 100 MHz | >= 56 dBohm | 61.0 dBohm (5 uA) | 60.0 dBohm, ff_hot |
| -3 dB bandwidth | >= 800 MHz (stretch 1100) | 1510 MHz (5 uA), 1317 MHz (50 uA) | 936 MHz, ss_cold, 50 uA |
| Peaking | <= 1 dB | 0.012 dB | 0.026 dB, ff_hot |
| Input noise, 10 kHz to 1 GHz, .noise estimate | <= 400 nA (stretch 300) | 573 nA | 709 nA, ff_hot, 5 uA (not met) |
| Active power while receiving | <= 7 mW | 4.72 mW (5 uA) | tt only |
| PRBS7 eye, share of the swing at 56 dBohm | >= 70% | 176% (5 uA), 187% (50 uA) | 156%, ff_hot, 5 uA |
| Booster loop phase margin | >= 45 deg | 70 deg | 63 deg, ff_cold |
| Supply headroom | >= 50 mV | 100 mV | 50 mV, ss_hot |
| Output polarity (cosine of the phase at 100 MHz) | >= 0.9 | 0.99 | 0.98, ss_cold |
| Transimpedance in 20 mismatch samples | >= 56 dBohm | 60.5 dBohm lowest | tt only |
| Untrimmed output offset, 3 sigma, 30 samples | quoted | -43.6 mV and +46.8 mV about the mean | tt only |

The headroom bench also reads the least VDS - VDSAT over the signal path (input stage, replica,
pair and followers) at the corner's own supply: 52 mV at tt, 40 mV at ss_cold, 3 mV at ss_hot,
78 mV at ff_cold and 22 mV at ff_hot (`signoff sim signoff/tia.toml headroom`, one corner at a
time, at commit 93d3078). At ss_hot the followers' current sources are the closest to the edge.

The noise is the one binding row that is not met. doc/notes/input-noise.md has its sources and
the three attempts made so far. The offset is three times the planned 15 mV. Its share per
device has not been analysed yet. The offset-cancellation loop that comes after this IP removes
it together with the photocurrent's own offset.

## Wake

`pd` is synchronised by two flops. bias_en follows its fall by 2 to 3 cycles, stage_en comes
`cnt` cycles later, and ready 8 cycles after stage_en. `fast` closes the replica filter's switch
for the first 5 cycles after stage_en.

| Figure | Limit | tt | Worst |
|---|---|---|---|
| Bias start-up after enable | <= 100 ns | 28 ns | 42 ns, ss_cold |
| Bias start-up after a 10 us supply ramp | <= 100 ns | 0 ns | 0 ns |
| pd falling to 10% settle, 50 uA, cnt = 0 and 15 | <= 200 ns | 57 and 162 ns | 179 ns, ss_cold, cnt = 15 |
| The same at 5 uA (row of our own) | <= 200 ns | 61 and 192 ns | 197 ns, ss_hot, cnt = 15 |
| Peak of `in` asleep, 50 uA of light | <= 100 mV | 17 mV | 25 mV, ss_hot |
| Peak of `in` through the wake, 50 uA | <= 500 mV | 326 mV | 336 mV, ff_cold |

The least count at which the output has settled when ready rises is 4, at every corner and at
both 5 and 50 uA. At that count ready follows the settle by at least 8.4 ns (ss_hot, 5 uA), and
a row of our own holds it in every sign-off run. Counts 1 to 4 were swept once at all five
corners with `signoff sim signoff/tia.toml wake --at cnt=1,2,3,4 --at iavg=5e-6,5e-5`: count 3
leaves only 3.0 ns at ss_cold and 5 uA, and at count 2 the output there settles 10 ns after ready.

## Bias

The beta-multiplier core uses rppd in series with an rsil share, whose temperature coefficient
offsets the mobility's, so the current holds up at ss_cold. The supply current of tia_bias alone
in its conducting state, with its lines loaded as in the receiver, is 295 uA at tt, 187 uA at
ss_cold, 264 uA at ss_hot, 339 uA at ff_cold and 448 uA at ff_hot (startup bench, operating point,
`signoff sim signoff/tia.toml startup` at commit 459182d). The stages scale with it.

## Power down

With pd high and the photodiode dark, the analog supply draws 0.02 uA at tt and 2.45 uA at
ff_hot against the limit of 5 uA. While asleep under light, the NMOS clamp holds `in` below 25 mV
with 50 uA at every corner, and it lets go only once vbn carries current, so `in` never runs away
during a wake with a short count.

## Plots

| Plot | What it shows |
|---|---|
| [transimpedance.png](plots/transimpedance.png) | differential transimpedance at every corner, 5 uA |
| [eye_tt_5ua.png](plots/eye_tt_5ua.png), [eye_tt_50ua.png](plots/eye_tt_50ua.png) | PRBS7 eyes at tt, second pattern period |
| [wake.png](plots/wake.png) | output after pd falls, cnt = 0, 50 uA |

They are drawn by `make plots` (tools/plots.tcl, with gnuplot) from the same run.
