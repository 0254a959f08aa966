# Input noise above 400 nA

The noise row (at most 400 nA rms from 10 kHz to 1 GHz, a .noise estimate, at every corner) is
still missed after the revised design. Its best figures there were 447 nA at ss_cold and 621 nA
at ff_hot (5 uA, schematic). The active-inductor load has since added its gate resistor, and the
extracted core now reads 473 to 708 nA (below). The row stays in signoff/pending with the shares
that limit it.

All figures below come from the noise bench (tb/noise.spice) on the schematic. The bench now asks
ngspice for one summary a run, so `make noise-shares CORNER=tt` lists each device's share
(`inoise_total_<source>`, referred to the input as the bench refers its total) and the groups of
tools/noise_shares.tcl, which add in squares to the bench's total.

## Shares of the first cut

The noise bench with its summary, run on the netlists of commit c3419a2 at 5 uA.

| Group | tt, nA | ff_hot, nA |
|---|---|---|
| input stage (M1 to M7 A/B, R1, R3, R8, clamps) | 373 | 455 |
| vbn line (MP7, MN10, MN11) | 238 | 279 |
| gain stage (pair, loads, replica filter) | 217 | 287 |
| bias core | 211 | 248 |
| replica | 168 | 236 |
| followers and loads | 91 | 103 |
| vbg line | 54 | 68 |
| vbp line | 32 | 38 |
| photodiode | 26 | 30 |
| total | 573 | 709 |

The largest devices at tt were MP7 (180 nA), M5A and M5B (167 each), MP1 (157), MN10 (155),
M5R (149, almost all flicker), M4A and M4B (131 each), the pair (123 and 121) and M6A and M6B
(113 each). At ff_hot M5A, M5B and M5R reach 218, 218 and 214 nA.

## Headroom stack

Least VDS - VDSAT of the signal path at 5 uA, read from each device's vds and vdss in an
operating point of a scratch deck (not committed) on the netlists of commit c3419a2 (first cut)
and 26e1a3f (revised). The headroom bench's vdsat_margin_mv gives the least of them.

| Device | first cut, ss_hot | first cut, ff 105 C 1.08 V | revised, ss_hot | revised, ff 105 C 1.08 V |
|---|---|---|---|---|
| M4A (sink) | 21 mV | 41 | 30 | 42 |
| M1A (input) | 48 | 74 | 40 | 74 |
| M1R | 44 | 71 | 36 | 71 |
| M2A (pass) | 173 | 37 | 181 | 60 |
| M7A (booster load) | 97 | 80 | 148 | 150 |
| tia_buf M3 (follower source) | 3 | -11 | 85 | 84 |
| tia_buf M4 | 9 | -7 | 91 | 89 |

The input stack (vdd = VSG5 + VDS1 + `in`) is the tightest place. A longer or narrower M5 lowers
`o1`, and a quieter M4 needs a larger overdrive, so both take voltage that ss_hot at 1.08 V does
not have.

## The revised design

The moves follow the shares, in their order:
- vbn is filtered by 5 pF of cap_cmim at the diode MN10 (about 12 MHz). It is released with
  bias_en and charged during the count through a boost leg three times MP7 and MN10 at the same
  density, switched onto vbn while `fast` is high. 10 pF gave no lower total, and 5 pF settles
  twice as fast.
- The replica runs from bias_en, so the o1r filter (2.5 kohm, 2 pF, 32 MHz) is charged to its
  operating level during the count. 5 pF slewed too slowly at ss_hot for the least count.
- M6 carries 0.7 of its old current, and M2 with it.
- The bias core runs MN1 and MN2 in moderate inversion against an all-rsil resistor, so its current
  follows 1/R and holds flat over temperature. Its process spread is 1.7 from ss to ff. The level
  that sets `in` has an rsil share, which lowers `in` at cold, where the headroom row needs room
  for M1.
- The vbp line runs at 0.23 V of overdrive (tt), which gives the follower sources 85 mV at ss_hot.
- The pair is a 3:1 mirror of M5 with 410 ohm loads and the followers carry half their current,
  which holds power at ff_hot to 6.5 mW.

The floor of the bias current is set by the bandwidth at ss_hot with the 91 uA one level held
(887 MHz) and the ceiling by power at ff_hot.

## Attempts on the revised design

Each attempt ran the noise bench at every corner at 5 and 50 uA.

| Attempt | tt | ss_cold | ss_hot | ff_cold | ff_hot | Other rows |
|---|---|---|---|---|---|---|
| 1. revised design, commit 26e1a3f | 526 / 505 | 448 / 426 | 539 / 520 | 546 / 527 | 621 / 600 | every row held (see the results table) |
| 2. bias core 5% lower (rsil 2 x 78 um) | 514 / 493 | 439 / 418 | 533 / 515 | 531 / 511 | 606 / 585 | least VDS - VDSAT 20.4 mV at ss_hot, bandwidth 824 MHz at ss_hot with 91 uA: no margin left for the extracted core |
| 3. longer replica load (M5R 14u/0.26u) | 514 / 493 | 431 / 411 | 527 / 508 | 533 / 514 | 616 / 594 | o1r - o1 moves from +27 mV (ss_cold) to -41 mV (ff_hot) against 3 mV for the matched M5R, an output offset of up to 0.13 V |

Figures are nA at 5 / 50 uA. Attempts 2 and 3 ran on copies of the netlists of attempt 1 and were
not kept. The first cut's three attempts (a vbn RC filter that broke the wake, a stronger vbn
diode, core decoupling that broke the start-up) are in this note's git history.

## What limits it

Shares of attempt 1 at 5 uA:

| Group | tt, nA | ff_hot, nA |
|---|---|---|
| input stage | 396 | 460 |
| gain stage | 247 | 297 |
| replica | 180 | 229 |
| followers | 118 | 133 |
| bias core | 69 | 73 |
| vbn line | 67 | 74 |
| vbg line | 44 | 57 |
| vbp line | 34 | 40 |
| photodiode | 26 | 29 |
| total | 526 | 621 |

The bias lines are no longer a large share. What is left is the input stage's own devices (M5A and
M5B 179 nA each at tt, M4A and M4B 142, M6A and M6B 117), the flicker of M5R, which passes the
32 MHz filter (166 nA), and the pair (152 and 151). Lowering any of them costs the headroom at
ss_hot, the bandwidth with the one level, or power at ff_hot, as the attempts show. ff_hot stays
1.18 times noisier than tt with a flat bias, because the hot, fast devices are themselves
noisier. 400 nA at every corner is not reachable in this topology within the specified supply,
temperature and bandwidth; the lever that remains is a one level that no longer takes M1's
current, which the offset-cancellation loop after this IP would bring.

## With the active-inductor load

The gate resistor that makes the load inductive adds its own thermal noise at `o1`, about
sqrt(4kT R8) gm5 referred to the input, up to the gate's pole. R8 is 1.15 kohm with a 20 fF gate
capacitor C5, which gives the lift that the ai_lift row asks with half the resistance of a bare
resistor (doc/notes/active-inductor.md). From `make noise-shares` on the sheets (5 uA, working
tree at commit 422e135), R8 gives 286 nA at tt and 342 nA at ff_hot, R8R 73 and 96 nA. The
noise bench on the extracted core at that commit reads:

| Corner | 5 uA | 50 uA | 5 uA, R8 shorted |
|---|---|---|---|
| tt | 596 nA | 565 nA | 528 nA |
| ss_cold | 505 nA | 473 nA | |
| ss_hot | 604 nA | 576 nA | 553 nA |
| ff_cold | 628 nA | 600 nA | 543 nA |
| ff_hot | 708 nA | 677 nA | |

The shorted column is a scratch configuration with R8 and R8R removed and each gate joined to its
drain. A bare resistor for the same lift (2.15 kohm) read 653 nA at tt and 777 nA at ff_hot.

