# Time reversal in the Icarus shim

## Failure

One wake run (ss_cold, cnt = 0, 5 uA) stopped with `Error: time reversal
(1.61085e-07->1.610834318e-07) in Icarus Shim VPI!`, which voids the run in the sign-off.

## Cause

ngspice rejected a time step after Icarus had already advanced to its end. The shim reports a
reversal when SPICE backs up by more than one Verilog tick, and with `timescale 1ns / 1ps` a tick
is 1 ps, so a back-up of 1.6 ps was enough.

## Fix

The d_cosim wrapper uses `timescale 1ns / 100ps`. Back-ups stay below the largest transient step
of the benches (100 ps), and the sequencer's outputs, which change on clock edges, move by at most
one tick. The same run then completes.
