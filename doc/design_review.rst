Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults that they could show. A second
reading of the plan added cases 10 to 13. Each finding below is fixed in the design, and the
last column names the row, bench or part that covers it. Rows are those of signoff/tia.toml.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 26 26 16

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - DC levels from ``o1`` to the output do not close with an NMOS pair and NMOS followers
     - blocker
     - ``o1`` sits one PMOS VSG below vdd (about 0.37 V at ss_cold), so an NMOS pair's tail would
       sit below vss and NMOS followers would leave the outputs near 0.1 V
     - PMOS pair with sources on vdd and no tail (a 4:1 mirror of M5 and M5r), rppd loads to vss,
       PMOS followers
     - headroom row at every corner; ac rows at ss_cold
   * - 2
     - The half-current replica doubles the noise at the gain stage's reference input
     - blocker
     - the replica's noise current meets twice the impedance at ``o1r``, so the receiver reaches
       about 490 nA at tt against 400 nA
     - RC low-pass on ``o1r`` in tia_gain (5 kohm rppd and 1 pF cmim, 32 MHz)
     - noise row at every corner, 5 and 50 uA; the row is still missed (443 to 709 nA) for other
       sources and is listed in signoff/pending
   * - 3
     - M4 at 0.8 mA is too noisy
     - blocker
     - with ``in`` near 0.25 V the overdrive of M4 is at most 0.15 V, so its noise alone is
       about 340 nA
     - M4 carries only M1 and M2; the booster branch does not load ``in``
     - noise row at every corner (missed, see doc/notes/input-noise.md)
   * - 4
     - ``in`` has no DC path while asleep under light
     - major
     - a PON downstream stays lit in power save, so 50 uA charges ``in`` towards 1.9 V, beyond
       the lv devices' rating
     - NMOS clamp from ``in`` to vss while asleep, sized for 100 uA below 100 mV
     - vin_sleep row (wake bench, lit from t = 0) at every corner; sleep row counts its leakage
   * - 5
     - M7 runs out of headroom at ss_cold, and a headroom figure on zt at 100 MHz cannot see it
     - major
     - y near 0.98 V leaves M7 0.1 V at 1.08 V; the input resistance triples while zt at 100 MHz
       moves 0.12 dB
     - y kept low with a long M1; margin_mv judges zt, bw and peaking together
     - headroom row at every corner; the planted fault that raises ``in`` is not built yet
       (signoff/pending)
   * - 6
     - One count for both waits breaks the settle row at cnt = 15
     - major
     - stage_en at 24 + 8 (cnt + 1) ns puts the settle at 212 ns; at cnt = 0 ready rises before the
       bias has started
     - cnt sets only the bias wait; ready follows stage_en by 8 cycles
     - settle row at cnt 0 and 15 at every corner; ready_after_settle row at the datasheet's least
       count (4)
   * - 7
     - The supply-ramp start-up figure can neither pass on a working bias nor fail on a dead one
     - major
     - timed from the ramp's start a healthy bias reads 8800 ns, timed from its end -1200 ns
     - the ramp case is timed from the end of the ramp as the last exit from a 10% band; a third
       case raises ``en`` at 0.6 V
     - bias_startup row at every corner; the fault that removes the start-up device is not built
       yet (signoff/pending)
   * - 8
     - The synchroniser resets to the wake level
     - minor
     - releasing rst_n with pd = 1 and cnt = 0 gives bias_en for 16 ns and stage_en for 8 ns while
       asleep
     - synchroniser flops preset to the sleep level by rst_n; pd has priority over every count
     - tb/seq_tb.sv (make test); the seq_sim bench of the sign-off is not built yet
   * - 9
     - A configuration of kind models alone never draws, checks or extracts the core
     - major
     - kind models runs no DRC, LVS or extraction, so the bandwidth row stays on the schematic
     - tia_front gets its layout key, and signoff/tia_front.toml of kind analog judges DRC, LVS
       and extraction
     - the layout is not built yet (signoff/pending)
   * - 10
     - At low wait counts the ``in`` clamp opens before the bias runs
     - major
     - asleep with 50 uA of light and cnt = 0, stage_en rises with the bias still starting, so
       nothing sinks the photocurrent and ``in`` passes 1.2 V within a few ns
     - the clamp's gate comes from a current comparator on vbn (M15 against M16 and M17), so it
       releases only once M4's bias carries current, whatever the count
     - vin_wake row (peak of ``in`` through the whole wake, 50 uA, cnt 0 and 15)
   * - 11
     - A bias that never starts after the supply ramp can score 0 ns
     - major
     - with the band centred on the run's own final value, a dead core sits inside it throughout
     - the band is centred on the conducting-state current from a separate operating point, and a
       final current outside it fails the case
     - bias_startup row at every corner
   * - 12
     - Output polarity is ambiguous, and no bench would catch inverted data
     - major
     - zt is a magnitude, the eye of inverted data is as open, and the model comparison is in dB
     - ``gn`` and ``outn`` are the ``o1`` side, so outp - outn rises with photocurrent; the eye
       measurement compares the sign with the transmitted bits
     - polarity row (ac phase at 100 MHz); function rows (inverted data gives a negative eye);
       tests/eye.test
   * - 13
     - Settling is checked only at 50 uA, where the 10% band is ten times wider than at 5 uA
     - major
     - the o1r filter needs about 42 ns at 5 uA against 30 ns at 50 uA, which puts the wake past
       200 ns at cnt = 15
     - a switch across the filter resistor, closed for the first five cycles after stage_en (the
       sequencer's ``fast`` output)
     - settle_5ua row (5 uA, cnt 0 and 15)
