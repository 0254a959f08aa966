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

## Leg switched with fast

Running whenever the core ran, the leg drew 125 uA at tt, 100 uA at ss_hot and 163 uA at ff_hot
after the wake, for nothing (supply current of the enabled receiver with `fast` low, operating
point of the ac bench on the scratch configuration of doc/notes/wake-release.md). MP7B's gate is
now switched instead of its drain: MN16 and MP12 pass pgate to `bgate` while `fast` is high, and
MP13 pulls `bgate` to vdd once it falls. The switches carry no DC current, and nothing moves on
pgate but their channel charge.

The switches lag pgate while the core starts, because at ss_cold pgate spends the count near
the middle of the supply, where both of them are weak. With 1u switches `bgate` trailed pgate by
up to 70 mV and vbn charged later. The wake bench at 5 uA, cnt 0 (settle at ss_hot, ready margin
at ss_cold) on the same scratch configuration:

| Switches | Settle, ss_hot | Ready margin, ss_cold |
|---|---|---|
| none (leg always on) | 133.6 ns | 13.6 ns |
| MN16 2u, MP12 2u | 147.5 ns | |
| MN16 4u, MP12 8u | 145.2 ns | 3.1 ns |
| MN16 8u, MP12 8u | 139.4 ns | 8.6 ns |

At cnt 15 the count is long enough and the switches cost nothing (187.0 against 186.5 ns at
ss_hot). A weaker pull-up (0.15u by 2u) changed nothing, so the switches' own charge is not what
costs the time. A leg a third stronger (64u and 32u) was slower still (145.1 ns at ss_hot), since
it adds gate to the lagging node. The switches stay at 8u.
