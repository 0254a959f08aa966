# Replica filter capacitor

The filter on `o1r` sets how much of the replica's noise and of its own kT/C reaches the pair.
Its corner stays at 32 MHz. The first cut used 5 kohm into 1 pF, because after a sleep the filter
node starts at vdd and the replica's 75 uA needed about 40 ns to pull 5 pF down after stage_en.
The 1 pF filter's kT/C share was 107 nA at tt (noise bench with a summary, first cut).

## Second pass

The replica now runs from bias_en (its clamps take `ren`, and M13R its inverse twice over), so `o1r` and `o1f` reach their
operating level during the count while the main stage is still held off, and `fast` shorts the
filter resistor from bias_en on. A 5 pF capacitor then slewed too slowly for the count floor at
ss_hot (wake bench at 5 uA, scratch copies of the revised netlists: 272 ns at cnt 4 with the
floor at 4). The filter is 2.5 kohm into 2 pF, whose kT/C share is 82 nA at tt
(`make noise-shares`, commit fec95de). 5 pF would take the total from 526 to about 520 nA.
