# Wake settling past 200 ns

## Failure

The settle row reached 202 ns at ss_cold, cnt = 15, and the 5 uA row 229 ns at ss_hot,
cnt = 15 (`signoff run signoff/tia.toml` at commit b26370e, schematic).

## Causes

- vbp was fed from a 60 uA diode and loads about 3.5 pF of gates (M6, M7 and the followers'
  sources), so it crept to its final value over some 60 ns after stage_en.
- The replica filter switch (0.5u NMOS, 1u PMOS) was hardly stronger than the 5 kohm filter
  resistor. The NMOS is off while the filter node is near vdd and the PMOS is weak, so the filter
  node still trailed `o1r` when the switch opened at ready. At 5 uA the 10% band is only 0.6 mV,
  so the step at the opening alone cost about 10 ns.

## Fix

- The vbp diode carries 120 uA.
- The filter switch is 4u NMOS and 4u PMOS, and the sequencer holds `fast` for the first five
  cycles after stage_en only. The filter then follows `o1r` closely while the replica settles,
  and its resistor removes the rest before ready.

Both rows now hold at every corner: 179 ns at 50 uA and 197 ns at 5 uA, the worst at cnt = 15
(`signoff run signoff/tia.toml` at commit 3420505, schematic). With `fast` held four cycles the
5 uA row still read 202 ns at ss_cold, because the switch opened while `o1r` was moving.

## Tried and dropped

Releasing the bias lines with bias_en (`rel` tied to bias_en) let every line settle during the
count and brought the 5 uA row to 185 ns. It also let M6 and M7 overpower the small clamps on `x`
and `y` during the count, so the input stage ran half-way with `o1` near 0.43 V and `y` near
1.04 V. In one sign-off run at tt, cnt = 15, the stage stayed in that state after stage_en and the
output never reached its proper value, while a rerun of the same deck woke normally. The settle
measure read that stuck output as settled (63 ns), so the wake bench now fails any case whose
final output is below half of what 56 dBohm gives for its photocurrent. We went back
to releasing the lines with stage_en, where the clamps hold every node until the stage is
enabled.

Doubling the vbp diode again (240 uA) made ss_cold slower (211 ns), so vbp is no longer what
limits the wake there. The remaining time is the replica's own settling after stage_en, which
trails the main stage by about 10 ns.

## Second pass

The bias lines are now released with bias_en, the replica runs during the count and `fast` is
high from bias_en until two cycles after stage_en, with the main stage's x and y clamps widened to
2u and 4u so that M6 and M7 cannot lift them during the count. wake-floor.md has the waits that
follow from the filtered vbn line.
