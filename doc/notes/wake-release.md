# Release order of the wake

The sequencer raises bias_en and `fast` together, waits the count, raises stage_en and drops
`fast` two cycles later. During the count the bias core, the vbn boost and the replica run, and
the main stage is held: its `x` and `y` clamps keep M1 off, the `in` clamp M14 holds `in`, and M13
holds `o1` at vdd. The replica's own clamps let go at bias_en, and M13R lets go of `o1r` one gate
later. At stage_en the main stage's clamps let go, `hold` falls once vbn is up, and M13 lets go of
`o1` after it.

The failures below were measured on the wake bench (tb/wake.spice) through a scratch
configuration: every block from its sheet, and tia_front from the extraction of the drawn core at
commit 7524cc5 with the sizes and devices of this pass edited in (R8, R8R, M13 and M13R gates,
M22 to M25). That drawing still had its 9.4 fF from en to ren.

## Failures

The wake bench at every corner, 5 and 50 uA, cnt 0 and 15, before this pass (working tree with
the new R8 only, pd just after a clock edge):

| Figure | Worst | Where |
|---|---|---|
| highest of `o1`, `o1r`, outp, outn above vdd | 66 mV | ss_cold, `o1` at stage_en |
| highest enable above vddd | 120 mV | ff_hot, bias_en at stage_en |
| bias_en 10-90% rise | 422 ps | ss_hot |
| largest outp - outn | 457 mV | ss_cold, cnt 0, 5 uA |

- `o1` above vdd. At stage_en the booster drives `g1` from 0 to about 0.4 V within a nanosecond,
  before M1 conducts, and M1's gate-drain capacitance lifts `o1`. M13 let go at the same edge,
  so nothing held `o1`.
- `o1r` above vdd at bias_en, by the same mechanism on the replica (up to 42 mV at ff_hot once
  bias_en's edge was made fast).
- bias_en above vddd. stage_en couples into ren in the drawn core, and the buf_1 that drove
  bias_en could not hold it.
- The differential output swings most during the count, when the replica drives outp to its
  operating level while `o1` sits at vdd and outn at its floor. At stage_en `o1` undershoots,
  because the booster overshoots as it starts, and outn overshoots.

## Fixes

- M13's gate is `holdb`, the inverse of the `in` clamp's `hold` (M22, M23), so M13 lets go of
  `o1` only after M14 has let go of `in`, when M1 already conducts. The kick at stage_en falls
  from 66 to 19 mV at ss_cold.
- M13R's gate is `renbb`, renb inverted again (M24, M25), so M13R lets go after the replica's
  `yr` clamp. The kick at bias_en falls from 42 to 24 mV at ff_hot.
- The enable buffers are buf_8 on bias_en, buf_4 on stage_en and buf_4 on `fast`. buf_8 on `fast`
  was faster, but its output rose 62 mV above vddd at ss_cold just before falling, through its
  own output stage.

Holding `o1` at its operating level during the count with a vbn-biased sink was tried and
dropped: the main side then settled within the count while the replica at ss_cold still slewed,
and the swing grew to 507 mV.

## Results

The wake bench at every corner, 5 and 50 uA, cnt 0 and 15, pd just after a clock edge, on the
redrawn core with the final active-inductor load (`signoff sim signoff/tia.toml wake ...
--samples 0` at commit 422e135, extracted tia_front, the other blocks from their sheets):

| Figure | Row | Worst | Where |
|---|---|---|---|
| highest of `o1`, `o1r`, outp, outn above vdd | wake_peak, at most 50 mV | 22.0 mV | ss_cold, cnt 15 |
| highest enable above vddd | enable_peak, at most 50 mV | 40.1 mV | ss_cold (`fast`, the buffer's own step) |
| bias_en above vddd | | 2.0 mV | ff_hot |
| largest outp - outn | printed | 414 mV | ff_hot, cnt 15 |
| lowest outp - outn, a few ns after stage_en | | -344 mV | ff_cold (from the waveforms of the sign-off run of .ci/run at commit d5833a3) |
| bias_en, stage_en, `fast` 10-90% rise | | 54, 79, 127 ps | ss_hot |
| settle at 5 uA | settle_5ua, at most 200 ns | 188.0 ns | ss_hot, cnt 15 |
| ready after settle | ready_after_settle, at least 0 | 8.4 ns | ss_cold, cnt 0, 5 uA |

bias_en no longer rises with stage_en, since the drawn core keeps en and ren apart
(doc/notes/layout-parasitics.md). The largest outp - outn is the count's own state (about 0.4 V,
outp high) at every corner: the replica drives outp to its operating level while `o1` is held at
vdd. At stage_en the main stage's start kicks the difference to the other sign for a few ns, down
to -344 mV against -455 mV before this pass. Both go in the datasheet for the limiting amplifier,
which sees them until ready rises. A release that keeps the difference small through the count
(both sides held, or the gain stage's outputs joined until stage_en) was not tried.

## Phase of pd

Every wake and entry case now lets pd fall at 97.1 ns, just after the clock edge at 97.05 ns, so
that pd waits almost a full period for the edge that takes it (the edge at 105.05 ns took it at
the old 100 ns too). This adds 2.9 ns to every settle figure (tt, cnt 0, 5 uA: 114.8 ns at
100 ns, 117.7 ns at 97.1 ns).

`make wake-phase` sweeps pd over one clock period in 16 steps of 0.5 ns (97.1 to 104.6 ns) at
5 uA, cnt 0 and 15. It ran once at ss_hot and ss_cold, the worst corners of settle_5ua, on the
design of commit 422e135 (`make wake-phase JOBS=8`, extracted tia_front):

| Corner, cnt | Settle, best to worst | Worst at | Ready margin |
|---|---|---|---|
| ss_hot, 0 | 131.9 to 139.4 ns | 97.1 ns | 20.6 ns |
| ss_hot, 15 | 180.5 to 188.0 ns | 97.1 ns | 28.0 ns |
| ss_cold, 0 | 144.1 to 151.6 ns | 97.1 ns | 8.4 ns |
| ss_cold, 15 | 180.0 to 187.5 ns | 97.1 ns | 28.5 ns |

An earlier run on the design of commit 7967ebc, before the active-inductor load and the redrawn
core, gave the same phase dependence within 0.5 ns.

The settle moves by one step for each step of pd and is worst just after the edge, where the
bench now sits. The ready margin does not move, because ready and the output both follow the
edge that first takes pd. A synchroniser that misses that edge would add a period (8 ns) to both
and leave the margin as it is.
