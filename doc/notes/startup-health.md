# Start-up bench read a healthy core as dead

## Failure

With the revised core, the start-up bench failed every case at ff_hot (499.9 and 601 ns) with
"no conducting operating point".

## Cause

The bench checks its conducting-state reference by the core current and by ngate above 0.25 V.
The revised core runs MN1 in moderate inversion, and ngate sits at 0.23 V at ff_hot (0.37 V at
ss_cold), so the healthy core failed the check.

## Fix

The check takes ngate above 0.15 V, which a dead core (ngate near 0 V) still fails, and the
nodeset starts ngate at 0.3 V. The bench now reads 31.6 ns at ff_hot and at most 52.8 ns at
ss_cold, with the real stages on the lines.
