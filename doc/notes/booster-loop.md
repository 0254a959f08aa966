# Booster loop stability in the input stage

## Failures

- With M3 driving M1's gate directly, the booster loop (M2, M3, M1) had too little phase margin
  to reach the 60 degree target at ff_cold.
- With M6 and M7 on one bare vbp line, the line closed a positive loop through M6, `x` and M7,
  and the open-loop response showed right-half-plane poles.

Both were found in the block's own bench before the receiver was assembled.

## Fixes

- A Miller network from `x` to `y` (77 fF cmim with 2 kohm) gives a left-half-plane zero near the
  input pole.
- M7's gates take vbp through 10 kohm (R7, R7R), which breaks the loop through the line.

The loop bench now reads at least 57.9 degrees, at ff_cold, and the replica's loop
(tb/loop_replica.spice, opened between `yr` and `g1r`) at least 54.7 degrees, also at ff_cold
(`signoff run signoff/tia.toml` at commit 441eee0, schematic). It opens the loop by Middlebrook's double injection between `y` and
`g1`, which the cell joins with a short rsil link. tests/measures.test runs the same measurement
(tb/measure/loop.control) on a two-stage loop whose margin is known in closed form, at two gains,
and with a 10 ohm link across the injection point.

## On the drawn core

With the extracted tia_front the Miller network is now C1 9.6 um (about 140 fF) with a 3.9 um R3,
and the replica's 6 um with 6 um (doc/notes/layout-parasitics.md). The loop bench reads 57.9
degrees at ff_cold and the replica 61.5 degrees, also at ff_cold (`signoff sim signoff/tia.toml
loop loop_replica` at every corner, commit 422e135). The sign-off run of .ci/run at commit e468a51
read 47.9 and 59.7 degrees on the first drawing.

At ss_cold and 5 uA the loop bench's operating point converges only through ngspice's transient
fallback (gmin and source stepping fail with the injection source across R1), and signoff notes
it. Its node voltages (`x`, `y`, `in`, `inr`, `yr`, `o1`, `o1r`, vbn, outp, outn) were compared
with those of the same deck without the injection source, which converges by gmin stepping: they
agree within 1 uV (ngspice run outside signoff on that corner's deck from the sign-off run before
commit 9270a48).
