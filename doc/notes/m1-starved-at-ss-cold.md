# M1 starved at ss_cold under 50 uA

## Failure

With the first bias core (a constant-gm cell with a single rppd resistor) the whole receiver
failed at ss_cold with 50 uA average light: bandwidth 524 MHz and an eye of -46% of the 56 dBohm
swing (`signoff run signoff/tia.toml` at commit b26370e, schematic). Every other corner passed.

## Cause

A constant-gm core holds gm, not current. rppd has a tempco of only +170 ppm/K, so the core
current followed the mobility: 139 uA at ss_cold against 392 uA at ff_hot (startup bench,
tia_bias alone). M4 and M2 scale with it. At ss_cold M4 - M2 left M1 about 45 uA at 50 uA average,
and close to nothing at the 91 uA one level, so the input impedance and the input pole
collapsed.

## Fix

- The core resistor is now rppd (1.5 kohm) in series with rsil (0.96 kohm). The rsil share has
  +3100 ppm/K, which offsets most of the mobility's fall with temperature, so the current and the
  `in` level (the core current in an rppd) stay much flatter over the corners.
- M4 grew from 26u to 32u a unit, so M1 keeps current at the one level at ss_cold.

After the fix the same run gives 928 MHz and a positive eye at ss_cold, 50 uA (commit 0e62f9d).

## Second pass

The one level still starved M1 at ss_cold with this core (570 MHz with 91 uA held). The core is now
a moderate-inversion beta multiplier on an all-rsil resistor, flat over temperature, and M2 takes
0.7 of its old current, so the bandwidth with the one level held is at least 887 MHz (ss_hot) in
the sign-off run at commit 441eee0, judged by the rows zt_one and bw_one.
