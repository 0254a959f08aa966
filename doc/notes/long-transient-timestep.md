# Long transients of the whole receiver

## Failure

A transient of tia_top receiving PRBS7 for longer than about 500 ns stopped with `Timestep too
small` on `vvddd#branch`, the logic supply. The prbs bench's deck at tt, 5 uA, run to 800 ns with
16 periods of data from 260 ns and its 10 ps largest step, stopped at 564.675 ns, a breakpoint of
the light's PWL. The deck was the one that `signoff sim signoff/tia.toml prbs --corner tt --at
iavg=5e-6 --samples 0` wrote at commit 7524cc5 (extracted tia_front), changed by hand in a scratch
folder.

## Cause

While the circuit is quiet, every step is the largest step, and the time is the running sum of
the steps. Between 2^-21 and 2^-20 s (477 to 954 ns) 10 ps is 94447329657.39 ulps of the time, so
each sum rounds 0.39 ulp short. After the 390 full steps of a 3.9 ns clock phase the time was
1.5e-20 s (140 ulps) short of the next breakpoint. ngspice merges a breakpoint only within 100 ulps
or 10 delmin (1e-21 s here), so it forced a step of 1.5e-20 s to reach it. At that step the kit's
standard-cell buffers on vddd do not converge, and each cut by 8 down to delmin failed as well.

The steps around the failure were printed to 17 digits to see this, on a copy of the deck with
the analog blocks replaced by capacitors, which stopped at the same time. That copy ran to 1.5 us
with resistors in place of the buffers, without the light's PWL, or with the data moved 3 ps
later. Trapezoidal integration and the default reltol stopped at the same point. Below 477 ns a
sum of 10 ps steps falls short by 0.14 ulp a step at most, which stays inside the 100 ulps within
a clock phase, and from 954 ns it rounds up and lands past the breakpoint, which does no harm.

## Fix

The prbs bench's largest step is 2^-36 s (14.55 ps). It is a whole number of ulps at every time
of the run, so the sum of full steps carries no rounding, and a breakpoint on the 5 ps grid of the
clock and the light is met exactly or a real fraction of a step away. The bench now runs to 1.5 us.

The step was chosen against the eye of the same run (tt, 5 uA, 1.5 us, extracted tia_front, the
prbs deck of commit c73d579), with the deck's largest step changed and nothing else:

| Largest step | eye_pct (%) | eye_own_pct (%) | eye_ui | power_mw | ngspice time |
|---|---|---|---|---|---|
| 2^-37 s (7.28 ps) | 165.635 | 97.955 | 0.9952 | 4.2527 | 8 min 19 s |
| 2^-36 s (14.55 ps) | 165.635 | 98.013 | 0.9948 | 4.2527 | about 4 min 50 s |
| 2^-35 s (29.1 ps) | 165.633 | 96.690 | 0.9934 | 4.2527 | 2 min 49 s |

14.55 ps agrees with half its step within 0.06 points, while 29.1 ps reads the opening against the
own swing 1.3 points low. The times are wall-clock on one core.

The other benches of tia_top stop before their largest steps fall short by that much. Sums of
50 ps (wake to 500 ns, entry to 460 ns) round up from 60 to 954 ns. Sums of 100 ps (sleep to
820 ns) round up from 119 to 954 ns, and below that fall 17 ulps short at most over a clock phase.
