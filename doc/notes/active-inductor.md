# Active-inductor load

The load of the input stage is M5A and M5B (two 8u/0.13u PMOS) with their gates joined to `o1`
through R8. Below 1/(2 pi R8 Cgs5) the load is 1/gm5, about 460 ohm at tt; above it the gate
lags `o1` and the load tends to R8, so a gate resistor larger than 1/gm5 makes the load inductive.
R8 is rppd 0.5u by 1.5u (0.90 kohm typical, about twice 1/gm5). The replica's M5R takes R8R,
0.5u by 3.3u (1.8 kohm), twice R8 for half the device, so that both loads have the same time
constant. The replica's load shapes nothing in the signal band, because the gain stage takes
`o1r` through its 30 MHz filter.

The tia_front sheet carries these sizes from commit fb2ec5b. The drawn core still has the old
R8 (2u by 0.5u, 100 ohm), so every figure here comes from a scratch configuration: the sheets,
with tia_front from the extraction of the drawn core at commit 7524cc5 and the new sizes edited
into it. None comes from a redrawn layout.

## What the load gives

The same stage with R8 shorted (R8 and R8R removed and each gate joined to its drain, in both
scratch netlists) against the load as committed, from the ac and noise benches
(`signoff sim build/lw/scratch.toml ac noise ...`, design at commit 68d343b):

| Figure | tt, R8 shorted | tt, R8 0.9 kohm | ss_hot, R8 shorted | ss_hot, R8 0.9 kohm |
|---|---|---|---|---|
| zt at 100 MHz, 5 uA | 60.44 dBohm | 60.45 dBohm | 61.23 dBohm | 61.24 dBohm |
| bandwidth, 5 uA | 1548 MHz | 1599 MHz | 1018 MHz | 1053 MHz |
| bandwidth, 50 uA | 1452 MHz | 1503 MHz | 938 MHz | 970 MHz |
| bandwidth, 91 uA one level | 1332 MHz | 1383 MHz | 816 MHz | 844 MHz |
| peaking, 5 uA | 0.03 dB | 0.15 dB | 0.01 dB | 0.03 dB |
| \|Z(o1)\| at 1 GHz against 10 MHz | -0.98 dB | -0.62 dB | -2.41 dB | -2.02 dB |
| input noise, 5 uA | 528 nA | 582 nA | 563 nA | 606 nA |
| input noise, 50 uA | 509 nA | 553 nA | 551 nA | 583 nA |

Peaking is worst at ff_cold: 0.04 dB shorted and 0.69 dB with the load (5 uA). At ff_hot the
noise is 620 and 688 nA (5 uA). The load leaves the transimpedance at 100 MHz as it is and buys
3 to 4% of bandwidth; at ss_hot with the one level held it takes the margin over 800 MHz from
16 to 44 MHz.

R8's own noise share, from the noise bench's summary on the schematic (scratch configuration
with `--schematic`, 5 uA), is 250 nA at tt, 232 nA at ss_hot and 298 nA at ff_hot; R8R adds 86 nA
at ff_hot. As expected, R8's thermal noise reaches `o1` as a source in series with the diode,
sqrt(4 k T R8) gm5 up to its gate pole, which lies above 1 GHz here.

## Why the lift stays near 1

The ai_lift bench injects 1 A into `o1` in the enabled receiver and prints the peak of |Z(o1)|
below 3 GHz over its value at 10 MHz. With R8 at 0.9 kohm it reads 1.006 to 1.010 at every corner,
no more than with R8 shorted (1.007 at tt): the small bump it finds near 150 MHz is there with R8
shorted too, and the load itself only flattens |Z(o1)| (-0.62 against -0.98 dB at 1 GHz, tt).
The ai_lift row (at least 1.2) is therefore missed and listed in signoff/pending.

A lift of 1.2 means |Z(o1)| rising 1.6 dB over its low-frequency value, and that rise reaches
the transimpedance in full unless another part of the chain falls where it peaks. Nothing does
at ff_cold. There the input stage's current gain (the current into `o1` per photocurrent) already
peaks 2.0 dB at 1.6 GHz from the booster loop (47.9 degrees of margin), and the diode load's
own pole at `o1` (about 230 fF against 350 ohm) is what holds the transimpedance flat. So every
inductive load first raises the peaking at ff_cold, while its lift is weakest at ss_hot, where
1/gm5 is largest and the `o1` pole lowest. Scratch runs at 5 uA, working tree at commit 7524cc5
with each variant edited in:

| Load | Peaking, ff_cold | Lift, ff_cold / tt / ss_hot | One-level bandwidth, ss_hot | Noise, tt |
|---|---|---|---|---|
| R8 100 ohm (before) | 0.06 dB | 1.01 / 1.01 / 1.01 | 818 MHz | 533 nA |
| R8 0.9 kohm (committed) | 0.68 dB | 1.01 / 1.01 / 1.01 | 844 MHz | 578 nA |
| R8 1.16 kohm (0.5u by 2u) | 0.92 dB | 1.01 / 1.01 / 1.01 | 854 MHz | 591 nA |
| R8 1.7 kohm (0.5u by 3u) | 1.43 dB | 1.01 / 1.01 / 1.01 | | |
| R8 2.7 kohm (0.5u by 5u) | 2.50 dB | 1.10 / 1.05 / 1.02 | | |
| R8 4.2 kohm (0.5u by 8u) | 3.90 dB | 1.29 / 1.19 / 1.10 | | |
| R8 0.65 kohm with 37 fF from g5 to vdd | 0.97 dB | | 819 MHz | 563 nA |
| R8 0.55 kohm with 37 fF from g5 to vdd | 0.68 dB | | 806 MHz | 558 nA |
| NMOS 4.5u/0.4u, gate on vdd, for R8 | 1.04 dB at ff_hot | 1.01 / 1.01 / 1.01 | 888 MHz | |
| NMOS 1.2u/0.4u with C1 20u and R3 2u | 0.94 dB, 1.91 dB at ff_hot | 1.23 / 1.22 / 1.20 | 1049 MHz | 803 nA |

- A gate capacitor gives the same inductance with a smaller resistor and less of its noise, but
  it moves the load's pole (gm5 over the gate capacitance) down, which costs the one-level
  bandwidth at ss_hot, where gm5 is lowest, and adds peaking at ff_cold. The plain resistor is
  the better trade here.
- An NMOS in triode with its gate on vdd, in place of R8, tracks 1/gm5 over process, so its lift
  hardly moves from ff_cold to ss_hot, but it is weakest at 105 C and peaks most at ff_hot.
- With the booster compensated for a flat current gain (C1 20u by 20u, R3 0.5u by 2u, both drawn
  by the layout) and such an NMOS, the lift reaches 1.20 to 1.25 at tt, ss_hot and ff_cold, the
  booster keeps 98 degrees or more and the one-level bandwidth at ss_hot rises to 1049 MHz. It
  still misses: the lift is 1.08 at ss_cold and the peaking 1.9 dB at ff_hot, and the gate
  device's noise takes the total to 803 nA at tt.

The noise that an inductive load costs follows from its lift: R8's share is about M5's own
channel noise times sqrt(R8 gm5), so any R8 that lifts |Z(o1)| by 1.2 costs 300 nA or more in
quadrature. R8 stays at 0.9 kohm, where the peaking at ff_cold keeps 0.3 dB of margin and the
bandwidth at ss_hot with the one level gains most for its noise. The noise row stays unmet with
its new figures in signoff/pending.
