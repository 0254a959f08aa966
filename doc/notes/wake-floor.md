# Wait floor and ready wait for the filtered bias

## Failure

With the bias wait floored at 4 cycles, the 5 uA wake read 285 ns at ss_cold and 305 ns at
ss_hot at cnt 0 (wake bench, scratch copies of the revised netlists, sequencer with the floor at
4). ready rose up to 188 ns before the output had settled.

## Cause

The count must cover the core's start (35 ns at tt, 53 ns at ss_cold), the charge of vbn through
its 5 pF filter and the replica's slew of `o1r` and `o1f` from vdd to about 0.45 V. At ss_cold
that takes about 100 ns after bias_en. With a shorter count the main stage starts while vbn and
the replica still move, and the output follows them.

## Fix

The bias wait is floored at 8 cycles, and `fast` (the boost and the filter switch) is high from
bias_en until two cycles after stage_en. With five cycles after stage_en the opening switches put
a 1.6 mV step on the output just as it had settled. The worst settle after stage_en at 5 uA is
58 ns (ss_cold, at the floor), so ready follows stage_en by 9 cycles. In the sign-off run at
commit 441eee0 the 5 uA wake is at most 183 ns (ss_hot, cnt 15) and ready follows the settle by at
least 13.6 ns (ss_cold, cnt 0).
