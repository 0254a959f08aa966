# Replica filter capacitor

The first filter on `o1r` was 1 kohm into 5 pF. After a sleep the filter node starts at vdd, and
the replica's 75 uA alone needs about 40 ns to pull 5 pF down (scratch bench of the gain stage), which used the whole stage settle
budget. The filter is now 5 kohm into 1 pF, with the same 32 MHz corner. The smaller capacitor raises
the resistor's kT/C share (about 55 uV at the filter node at tt, scratch bench of the gain stage),
which is part of the noise miss in input-noise.md.
