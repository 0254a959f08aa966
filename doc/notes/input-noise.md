# Input noise above 400 nA

The noise row is missed at every corner: 442 to 709 nA against 400 nA (`signoff run
signoff/tia.toml` at commit 62b9a57, schematic, .noise estimate from 10 kHz to 1 GHz). It stays
in signoff/pending after the three attempts below.

## Where the noise comes from

- Bias lines. Replacing the lines' noise by ideal 1 uF capacitors on vbn, vbp and vbg took the
  receiver from 539 to 461 nA at tt, and vbn alone accounts for all of it (scratch copy of the
  noise run, before the gain-stage change). vbn feeds M4 with a mirror ratio of about 7, so the
  core's and the diode's noise reach `in` amplified.
- The input stage itself. Its own bench, with quiet bias, gives 374 nA at tt and 405 to 408 nA at
  the hot corners into `o1` alone: M5 228 nA (flicker about 100), M4 184, M6 167, the replica's
  M5 125, the Miller resistor 86, M2 76 and the active-inductor resistor 66 nA at ss_hot. The
  plan's budget assumed less noise per gm than this kit's models give.
- The gain stage. Its pair and loads add their own share because `o1` sees only about 800 ohm.

## Attempts

1. RC filter on vbn in tia_bias (60 kohm, 5 pF cmim) with a bypass switch closed while `fast`.
   Noise fell from 573 to 476 nA at tt and from 709 to 602 nA at ff_hot, but the settle row rose
   to 347-378 ns at ss_cold. The output band at 5 uA needs vbn within about 70 uV, which the
   filter reaches only after several of its 300 ns time constants. Reverted.
2. vbn diode at 160 uA instead of 40 uA, cutting the mirror ratio fourfold. Noise fell only from
   573 to 558 nA at tt: the core's own noise, mirrored to every line, dominates.
3. 2 pF cmim on the core's gate nodes (pgate, ngate) and on vbn. Noise fell to 392 nA at ss_cold
   and 620 nA at ff_hot, but the settle rose to 314-317 ns and the core's enable start-up to
   212 ns at ss_cold. Reverted.

Each attempt ran on a copy of the sign-off runs with only the netlist changed.

## What would close it

A bias distribution whose noise is filtered without slowing the wake: a sampled bias (a
capacitor held by a switch that opens once the line has settled) or a low-noise current
reference for M4 alone. The input stage also needs a lower gm in M5 and M6 for the same current,
which costs headroom at ss_cold.
