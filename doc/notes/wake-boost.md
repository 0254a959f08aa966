# vbn boost leg kicked every bias line

## Failure

The first boost leg for the filtered vbn line was a PMOS four times MP7 with a series switch,
and a diode four times MN10 with another series switch, both closed while the bias was
counting. The wake at tt, 5 uA, cnt 15 read 282 ns (wake bench on scratch copies of the revised
netlists, schematic). When `fast` fell, vbn dropped 5.6 mV, vbg 46 mV and `in` 30 mV, and the
output took 60 ns to come back into its 10% band.

## Cause

Opening the series switch let the boost PMOS's drain rise to vdd. The gate-drain capacitance of
that 64 um device pushed charge into pgate, so the core's current, and every line mirrored from it,
jumped for tens of nanoseconds.

## Fix

The boost PMOS and its diode are joined at their own node (`bnode`) and run whenever the core
runs. bnode sits at the vbn level because both legs have the same density, and a single NMOS
(MS1, with a half-size dummy MS2 on vbn to take back its channel charge) joins bnode to vbn while
`fast` is high. Nothing swings when the switch opens. The same run then read 192 ns, and the
switch, widened from 1u to 8u so that its on-resistance did not limit the boost at ss_cold, gave
the wake figures of the results table. The leg costs about 130 uA at tt.
