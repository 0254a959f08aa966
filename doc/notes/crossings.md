# Crossings outside the corners

The five corners pair fast transistors with fast passives and a high supply. The crossings
below were run once, outside CI, with `signoff sim signoff/tia.toml BENCH --corner C --at ...`
at commit 080e9dd (schematic). None of them is a row yet, because the corners are not closed
while the noise row is open.

## Fast and hot at the low supply (ff_hot, vdd = vddd = 1.08 V)

| Bench | Result |
|---|---|
| ac | 59.4 dBohm, 1486 MHz, peaking 0.05 dB at 5 uA; 59.9 dBohm, 1442 MHz at 50 uA |
| loop | 72 and 71 degrees |
| noise | 681 and 661 nA (the noise row misses here as at every corner) |
| sleep | 2.13 uA |
| headroom | 50 mV; the least VDS - VDSAT on the signal path is -11 mV |
| wake | 155 ns at 50 uA and 190 ns at 5 uA (cnt = 15) |
| prbs | eye 146% and 154%, 5.7 mW |

Every row except noise holds. One signal-path device is 11 mV into its linear region at the
corner's own supply, the followers' current sources as at ss_hot, and the headroom row still
reads 50 mV because zt, bw and peaking move less than their bounds.

## Logic supply apart from the analog supply

| Case | Result |
|---|---|
| ss_cold, vddd = 1.32 V | settle 168 ns, 5 uA settle 198 ns, ready after the settle by 6.7 ns at cnt = 4 |
| ff_hot, vddd = 1.08 V | settle 159 ns, 5 uA settle 181 ns, power-down current 2.45 uA |

## Not run

Passives against transistors (slow transistors with fast passives and the reverse) was not run:
the corners of the configuration tie the passive corner to the process, and no configuration of
ours splits them yet.
