# Headroom row at ss_cold

## Failure

With a bias current flat over temperature, the headroom row read 25 mV at ss_cold, 5 uA
(headroom bench on scratch copies of the revised netlists): 50 mV below 1.08 V the bandwidth
fell 10.3% (1528 to 1370 MHz).

## Cause

At -40 C M5's threshold is higher, so `o1` sits lower, while `in` stayed where the level
resistor put it. M1 had 43 mV of VDS - VDSAT, and a 50 mV drop took it into its linear region.

## Fix

The resistor that sets vbg, and so `in`, is now part rppd and part rsil. The rsil share lowers `in`
by about 27 mV at -40 C and leaves it near its old value at 105 C, where M4 has the least room.
M1 then has 85 mV at ss_cold and the row reads 50 mV there (75 mV at 50 uA), with M4 and M1 at
30 and 40 mV at ss_hot (sign-off run at commit 441eee0).
