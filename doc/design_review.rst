Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it step by step and reported only faults that they could show. A second
reading of the plan added cases 10 to 13. The review of the first cut added 14 to 25, and the
review of the plan's second pass 26 to 30. The review of the drawn core, the model and the flow
read and ran the landed design and added 31 to 45, and the review of the offset-cancellation
loop's plan 46 to 50. Findings 1 to 43 are fixed in the design, and the last column names the
row, bench or part that covers it. Findings 44 to 50 are not repaired yet: their fix column says
what is planned and their last column says so. Rows are those of signoff/tia.toml.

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
     - RC low-pass on ``o1r`` in tia_gain (2.5 kohm rppd and 2 pF cmim, 32 MHz)
     - noise row at every corner, 5 and 50 uA; the row is still missed (426 to 621 nA) for other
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
     - headroom row at every corner; planted fault level_resistor_long (R2 of the vbg line
       13.6 um long, ``in`` about 50 mV higher) fails the headroom row
   * - 6
     - One count for both waits breaks the settle row at cnt = 15
     - major
     - stage_en at 24 + 8 (cnt + 1) ns puts the settle at 212 ns; at cnt = 0 ready rises before the
       bias has started
     - cnt sets only the bias wait, floored at 8 cycles; ready follows stage_en by 9 cycles
     - settle row at cnt 0 and 15 at every corner; ready_after_settle row at cnt 0, 4 and 15
   * - 7
     - The supply-ramp start-up figure can neither pass on a working bias nor fail on a dead one
     - major
     - timed from the ramp's start a healthy bias reads 8800 ns, timed from its end -1200 ns
     - the ramp case is timed from the end of the ramp as the last exit from a 10% band; a third
       case raises ``en`` at 0.6 V
     - bias_startup row at every corner; planted fault no_startup_device (MN5 removed) fails it
   * - 8
     - The synchroniser resets to the wake level
     - minor
     - releasing rst_n with pd = 1 and cnt = 0 gives bias_en for 16 ns and stage_en for 8 ns while
       asleep
     - synchroniser flops preset to the sleep level by rst_n; pd has priority over every count
     - seq_bench and seq_reset rows (seq_sim bench): rst_n released under ``pd`` = 1 at cnt 0 and
       15 with every output low for 40 cycles, then a reset while awake and a full wake
   * - 9
     - A configuration of kind models alone never draws, checks or extracts the core
     - major
     - kind models runs no DRC, LVS or extraction, so the bandwidth row stays on the schematic
     - tia_front is drawn (layout/tia_front.tcl) and gets its layout key in signoff/tia.toml, so
       every bench simulates the extracted core; signoff/tia_front.toml of kind analog judges
       DRC, LVS and extraction, with the front_bw row on the core alone
     - signoff/tia_front.toml (drc, lvs, pex, front_bw, the planted layout fault) and every row
       of signoff/tia.toml on the extracted core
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
     - a switch across the filter resistor, closed from bias_en until two cycles after stage_en
       (the sequencer's ``fast`` output)
     - settle_5ua row (5 uA, cnt 0 and 15)
   * - 14
     - Signal-path devices in triode inside the specified ranges
     - high
     - ff, 105 C, 1.08 V, 5 uA: tia_buf M3 and M4 at -11 and -7 mV of VDS - VDSAT; ss_hot: M3 +3 mV, M4A +21, M1A +48; ff_hot: M2 +22
     - vbp diode doubled for 0.23 V of overdrive, followers at half current, and the level that sets ``in`` given an rsil share, so ``in`` is lower at cold
     - vdsat row (at least 20 mV at every corner, 5 and 50 uA) and vdsat_low_supply row (ff_hot at 1.08 V)
   * - 15
     - M1 starved at the one level
     - medium
     - ss_cold, 50 uA: the 91 uA one level leaves M1A 16 uA; the bandwidth with 91 uA held was 570 MHz
     - bias core flat over temperature with its floor set at the slow corners, and M2's current cut to 0.7
     - zt_one and bw_one rows (91 uA held) at every corner
   * - 16
     - Bias current 2.3 times from ss_cold to ff_hot, 8.2 mW at ff_hot
     - medium
     - core 25.0, 38.2 and 57.4 uA at ss_cold, tt and ff_hot; power judged at tt only
     - moderate-inversion core on an all-rsil resistor (flat over temperature, 1.7 times over process), 3:1 pair with 410 ohm loads, followers at half current
     - power_corners row (at most 7 mW at every corner)
   * - 17
     - ``pd`` does not sleep without a clock
     - medium
     - clock stopped, ``pd`` high for 500 ns: bias_en, stage_en and ready stay high, about 4 mA drawn
     - a high ``pd`` presets the synchroniser and clears every output through one gate with rst_n; the exit stays synchronous
     - seq_bench row (clock-stop cases of the seq_sim bench); sleep_stopped row (clock stopped,
       then ``pd`` raised)
   * - 18
     - ``ready`` before the output is valid at counts 0 to 3
     - medium
     - ready margin -36.1 ns at ss_cold, 5 uA, cnt = 0
     - bias wait floored at 8 cycles; ready 9 cycles after stage_en, the worst settle after stage_en at 5 uA (58 ns, ss_cold) plus a cycle
     - ready_after_settle row at cnt 0, 4 and 15, at 5 and 50 uA
   * - 19
     - Ideal bridge outputs drive the analog enables
     - low
     - the dac_bridge is an ideal source on bias_en, stage_en and fast
     - the kit's sg13g2_buf_1 and sg13g2_buf_2 from its transistor netlist, on vddd
     - every bench of tia_top (wake, entry, sleep, prbs)
   * - 20
     - The eye row cannot see interference hidden by excess gain
     - medium
     - at 62.8 dBohm an eye 32% open against its own swing passes the 56 dBohm swing
     - tools/eye.tcl also divides the opening by the judged bits' own swing (eye_own_pct)
     - eye_own row at every corner; tests/eye.test cases with excess gain and interference, and with a disturbed first period
   * - 21
     - Headroom judged at 5 uA only
     - medium-low
     - ss_cold reads 100 mV at 5 uA and 75 mV at 50 uA
     - headroom bench run at both currents
     - headroom_50ua row
   * - 22
     - The replica's booster loop is not shown stable
     - low-medium
     - its own compensation and no bench (61.2 deg at ff_cold, opened in a scratch deck)
     - tb/loop_replica.spice on the same double-injection measurement
     - replica_pm row (at least 45 deg)
   * - 23
     - The start-up bench loads the bias with lumped gates
     - low
     - vbp sees 150 um of gate against 370 um in the receiver
     - tia_front, tia_gain and tia_buf in the deck, with the replica running as it does during the count
     - bias_startup row
   * - 24
     - Inline measurements without known-answer tests
     - medium
     - noise conversion, ac scaling, -3 dB crossing and peaking window, headroom steps, ready margin, sleep sign, prbs power average
     - each moved into tb/measure
     - tests/measures.test, on circuits with known answers
   * - 25
     - The xschem sheets carry no wires
     - medium
     - every pin is a label on a grid of devices
     - sheets redrawn in their topology with wires
     - doc/plots/sheet_*.png from ``make sheets``; the netlists compared line by line before and after
   * - 26
     - A cap on vbn held at 0 V until stage_en breaks the wake
     - blocker
     - with 10 pF the wake reads 272 ns (tt, cnt 0, 5 uA)
     - 5 pF on vbn, released with bias_en and charged during the count by a boost leg three times MP7 and MN10, switched onto vbn while ``fast`` is high; the leg always runs, so switching it kicks no line
     - settle and settle_5ua rows at cnt 0 and 15; ready_after_settle
   * - 27
     - A 5 pF replica filter breaks the wake at cnt 15
     - blocker
     - ``o1f`` falls 0.7 V after stage_en: 416 ns at ss_hot, cnt 15, 5 uA
     - the replica runs from bias_en, so ``o1f`` reaches its level during the count; 2 pF, which the replica slews in time at the floor
     - settle_5ua row at cnt 0 and 15
   * - 28
     - The wait floor guards the wrong wait
     - major
     - the stage_en-to-ready wait was a fixed 8 cycles with 7.6 ns of margin at cnt 15
     - the ready wait is sized from the worst settle after stage_en at 5 uA plus a cycle (9 cycles)
     - ready_after_settle row at the floor and at cnt 15
   * - 29
     - A flat bias costs bandwidth at ss_hot
     - major
     - M4A at 94.5 uA gives 723 MHz at ss_hot, 50 uA
     - floor set from the bandwidth with the one level at ss_hot (887 MHz), ceiling from power at ff_hot (6.5 mW)
     - bw and bw_one rows at every corner
   * - 30
     - Entering sleep under light drives ``in`` above vdd
     - major
     - ``pd`` rising with 50 uA: peak of ``in`` 1.16 V at ss_hot, 1.63 V with the one level held
     - M18 pulls ``hold`` up within a nanosecond of the enable falling, before vbn and M4 let go of ``in``
     - vin_entry row (peak of ``in`` at most 500 mV, 50 and 91 uA)
   * - 31
     - The active-inductor load is a diode load
     - high
     - R8 was 100 ohm against 1/gm5 of about 520 ohm, so the load's impedance was flat from 10 MHz
       to 30 GHz at ss_hot, tt and ff_cold
     - R8 1.15 kohm with a 20 fF gate capacitor C5 (R8R and C5R on the replica), so the load
       turns inductive below the band edge; the loads sit on a supply pin of their own,
       vdd_load, so that their current can be read in place; the lift is spent on the one-level
       bandwidth at ss_hot (722 MHz with R8 shorted, 858 MHz with the load) and the booster's
       Miller capacitor grew to 140 fF; R8 costs 286 nA of noise at tt in quadrature
     - ai_lift row (at least 1.2 at every corner, 5 and 50 uA; tb/ai_lift.spice and
       tests/measures.test); doc/notes/active-inductor.md compares it with R8 shorted
   * - 32
     - The drawn enables couple, and bias_en rises above its supply
     - medium
     - 9.4 fF between en and ren; at stage_en bias_en jumped to 1.44 V at ff_hot, 120 mV above vddd
     - en and its complements in the main half and left channel, ren and its complements in the
       replica half and right channel; the extraction writes no capacitor between them
     - enable_peak row (each enable's peak over vddd, at most 50 mV, wake bench at every corner);
       bias_en's own peak printed (2 mV at ff_hot)
   * - 33
     - The bias_en buffer is too small
     - low
     - 418 ps from 10 to 90% at ss_hot into 11.7 um of gate
     - the kit's sg13g2_buf_8 on bias_en and sg13g2_buf_4 on stage_en and ``fast``: 54, 79 and
       127 ps at ss_hot
     - rise times printed by the wake bench (tb/measure/edge.control, tested); enable_peak row
   * - 34
     - Releasing the stages makes a large output transient
     - medium
     - at ff_hot outp - outn swung -455 and +413 mV and outn reached 1.24 V; at ss_hot ``o1`` rose
       38 mV above vdd
     - M13 lets go of ``o1`` through ``holdb``, after the ``in`` clamp has let go and M1 conducts,
       and M13R of ``o1r`` through ``renbb``, after the replica's own clamps; the count's own
       differential state (about 0.4 V, outp high) is left and quoted for the limiting amplifier
     - wake_peak row (highest of ``o1``, ``o1r``, outp and outn above vdd, at most 50 mV); the
       largest outp - outn printed beside it
   * - 35
     - The vbn boost leg is always on
     - low
     - MP7B and MN10B carried 100 uA at ss_hot and 149 uA at ff, 1.08 V, 105 C after ``fast`` fell
     - MP7B's gate taken from pgate through MN16 and MP12 while ``fast`` is high and pulled to vdd
       by MP13 after, so no switch carries the leg's current and pgate sees only the switches' charge
     - power and power_corners rows; settle, settle_5ua and ready_after_settle rows
   * - 36
     - Supply lanes of the drawn core through single vias
     - high
     - the booster row's vss lane carried 575 uA and the M5 row's vdd lane 487 uA at ff_hot through
       one Via3 cut each, against 0.4 mA a cut
     - every lane sized for twice its current at ff_hot in width and cuts, from the kit's tech LEF
     - the lane table of doc/notes/layout-current.md (operating point at ff_hot, the drawing
       script's cut counts in its log); there is no automatic current-density check in CI
   * - 37
     - Antenna violation on ``ren`` that the sign-off's DRC does not run
     - medium
     - the kit's antenna deck failed Ant.b at the M10R gate: ratio 205 against 200
     - ``ren`` to M10R routed short (worst ratio 117 on the drawing of commit 462c65b); the kit's antenna deck runs on every
       drawn cell as a check of the project's own
     - ``make antenna`` in ``make test`` (tools/antenna.tcl, tests/antenna.test); the tool_antenna
       row of signoff/pending
   * - 38
     - Wiring on the input node and main-to-replica coupling
     - medium
     - ``in`` 50.7 fF, ``x`` 37.0 and ``y`` 37.5 fF; ``in`` to ``inr`` 4.1 fF, ``g1`` to ``g1r`` 3.4 fF
     - main and replica halves with channels of their own, facing rows sharing their lanes, and M1
       with its replica in common centroid with the replica's strips on lanes of their own: ``in``
       24.8 fF, ``in`` to ``inr`` 0.77 fF, ``g1`` to ``g1r`` 0.28 fF
     - bw, bw_one and front_bw rows; the extracted capacitances in doc/notes/layout-parasitics.md
   * - 39
     - The wake is never timed at its worst ``pd`` phase
     - medium
     - ``pd`` fell 5 ns before a clock edge in every case
     - the wake and entry benches let ``pd`` fall just after a clock edge (97.1 ns)
     - settle, settle_5ua and ready_after_settle rows; ``make wake-phase`` (16 phases over a
       period, run once, doc/notes/wake-release.md)
   * - 40
     - Measures written inline in decks, while this table said they were moved
     - medium
     - the vin_sleep and vin_wake windows, vin_entry and its gating, the clock-stop gating of the
       sleep bench, the start-up events, the offset print and the awake floor
     - each moved into tb/measure (window, entry, awake, clock_stop, startup_events, offset)
     - tests/measures.test, on circuits with known answers
   * - 41
     - Headroom read in 25 mV steps
     - low
     - ss_cold, 5 uA read 50 mV where the steps give about 69 mV
     - 25 mV steps to the first that fails, then bisection to 1 mV between the last two
     - headroom and headroom_50ua rows; tests/measures.test; planted fault level_resistor_long
       still fails the headroom row
   * - 42
     - A transient of the whole receiver longer than 500 ns stops
     - high
     - "timestep too small" on the logic supply's branch at about 520 ns: a sum of 10 ps steps
       fell 1.5e-20 s short of a breakpoint, and the forced step did not converge in the kit's
       standard cells
     - the prbs bench's largest step is 2^-36 s, which adds without rounding
       (doc/notes/long-transient-timestep.md)
     - prbs bench to 1.5 us at every corner, the eye judged on every bit after the first PRBS7
       period (function, function_tt, eye_own, power and power_corners rows; tests/eye.test)
   * - 43
     - A new configuration in signoff/ would not be run by CI
     - low
     - the Makefile listed the configurations by name
     - ``make signoff`` runs every ``signoff/*.toml`` that no other configuration includes
     - .ci/run (``make test``)
   * - 44
     - The model's agreement is partly by construction and its band shape is off
     - medium
     - two real poles sit on the fit's bound at every corner, 1.4 dB low at 1.2 GHz at tt and
       2.0 dB at ff_cold; the wake is fitted at one count only
     - planned: a complex pole pair, the wake fitted over the counts, every long-eye miss marked
     - not repaired yet; the model bench prints zt_band_error_db (2.6 dB at ff_cold now)
   * - 45
     - The datasheet's source column is inferred, not read
     - low
     - a run on other netlists would still be labelled extracted
     - planned: the source taken from the run's own netlist column
     - not repaired yet
   * - 46
     - A 10 MHz acquisition on live data breaks the settle row
     - blocker
     - ss_hot, cnt 15, 5 uA: settling would land at 212 to 264 ns
     - planned: settle rows judged with the offset loop off, and a wake row of the loop's own on data
     - the offset-cancellation loop is not built yet
   * - 47
     - Precharging ``vdc`` from vbn strands it at the count floor
     - blocker
     - ss_cold, cnt 0: ``vdc`` at 0.24 to 0.31 V when ``fast`` falls, M4 off, ``in`` lifted
     - planned: the integrating capacitor returned to vbn and shorted, so ``vdc`` rides on vbn
     - the offset-cancellation loop is not built yet
   * - 48
     - Taking M4A and M4B off vbn undoes the cancellation of the vbn line's noise
     - major
     - about 170 nA added against a 50 nA budget
     - planned: ``vdc`` is vbn plus the correction
     - the offset-cancellation loop is not built yet
   * - 49
     - The loop's extra sink current leaves M4 and M1 near triode
     - major
     - ss_hot, 50 uA: 11 to 16 mV of VDS - VDSAT left
     - planned: M4 sized for its dark current, 50 uA and the 3-sigma offset current
     - the offset-cancellation loop is not built yet
   * - 50
     - Raising ``dcoc_en`` while awake gets no acquisition
     - major
     - 102 mV of offset would take about 13 us at a 30 kHz corner
     - planned: ``dcoc_en`` a static strap read at each wake
     - the offset-cancellation loop is not built yet
