# Output offset and its contributors

The receiver has no offset trim, so the limiting amplifier sees the mismatch of the input stage
against its replica, of the gain pair and of the followers as a differential DC voltage at
outp - outn, together with the DC part of the photocurrent. Every figure below comes from the
schematic at commit 9188806 (the circuits of 441eee0).

## Sampled offset

The offset bench (tb/offset.spice) reads outp - outn in a dark operating point. Its 30 mismatch
samples at tt were run with

```
signoff sim signoff/tia.toml offset --corner tt --samples 30 -j 3
```

| Figure | Value |
|---|---|
| Mean | 1.6 mV |
| Sigma | 14.3 mV |
| Mean - 3 sigma, mean + 3 sigma | -41.2 mV, +44.4 mV |
| Least and greatest sample | -28.2 mV, +23.7 mV |
| Offset without mismatch, tt and the five corners | within 0.013 mV of zero |

The sign-off run of .ci/run at commit 43cde58, whose sheets were redrawn with the same devices in
another order, drew other samples: mean -1.9 mV, sigma 16.3 mV, mean - 3 sigma and mean + 3 sigma
-50.6 and +46.9 mV, samples from -29.9 to +27.5 mV. The two sigmas differ by about the spread
that 30 samples allow (some 13%). The datasheet quotes the later run.

## Kit mismatch

The sampled runs use the kit's `_mismatch` library sections. Their one-sigma values are:

| Device | Parameter | Sigma | File |
|---|---|---|---|
| sg13_lv_nmos | threshold (delvto) | 3.9 mV um / sqrt(W L) | sg13g2_moslv_mismatch.lib, `sg13g2_lv_nmos_delvto_mm` |
| sg13_lv_pmos | threshold (delvto) | 2.2 mV um / sqrt(W L) | same, `sg13g2_lv_pmos_delvto_mm` |
| sg13_lv_nmos, pmos | current factor (factuo) | 0.5 and 0.33 % um / sqrt(W L) | same, `_factuo_mm` |
| sg13_lv_nmos, pmos | drawn L | 2 nm, whatever the area | same, `_dl_mm` |
| sg13_lv_nmos, pmos | drawn W | 4 nm, whatever the area | same, `_dw_mm` |
| rppd | sheet resistance | 1.5 % um / sqrt(W L) | resistors_mod_mismatch.lib, `smm_rsh` |
| rppd | W and L | 0.01 um^1.5 / sqrt(L), / sqrt(W) | same, `smm_w`, `smm_l` |

W and L are the device totals (`w` is the width over all fingers). The kit applies the
threshold, current factor, L and W terms through `agauss` in sg13g2_moslv_mod_mismatch.lib, and
the resistor terms in r3_cmc.va of the kit's Verilog-A folder.

## Contributors

A scratch copy of the offset deck, outside the repository, ran one operating point at tt, dark,
for each device, with one parameter of that device moved while the rest stayed nominal. For a
transistor we set the PSP instance's delvto to 1 mV (the same as 1 mV in series with its gate),
then factuo to 1.01, L up by 2 nm and W up by 4 nm. For a resistor we set its r3_cmc instance to
`sw_mman = 1` with one of `nsmm_rsh`, `nsmm_w` and `nsmm_l` at 1, which is exactly one kit sigma.
Each shift of outp - outn, scaled to the device's own sigma, is its share, and a device's total
is the root-sum-square of its four shares.

| Device | W / L (um) | Threshold sigma (mV) | Offset per mV of threshold | From threshold (mV) | From L (mV) | From current factor (mV) | Total (mV) |
|---|---|---|---|---|---|---|---|
| tia_gain M1 | 48 / 0.13 | 0.88 | 2.31 | 2.03 | 7.40 | 0.34 | 7.68 |
| tia_gain M2 | 48 / 0.13 | 0.88 | 2.31 | 2.03 | 7.40 | 0.34 | 7.68 |
| tia_front M5R | 8 / 0.13 | 2.16 | 2.18 | 4.70 | 5.83 | 0.76 | 7.53 |
| tia_front M5A | 8 / 0.13 | 2.16 | 1.09 | 2.35 | 2.88 | 0.38 | 3.74 |
| tia_front M5B | 8 / 0.13 | 2.16 | 1.09 | 2.35 | 2.88 | 0.38 | 3.74 |
| tia_front M4R | 32 / 1 | 0.69 | 3.29 | 2.27 | 0.36 | 0.28 | 2.31 |
| tia_gain R1 (rppd) | 2 / 2.93 | | | 1.47 (sheet) | 0.62 | 0.13 (W) | 1.60 |
| tia_gain R2 (rppd) | 2 / 2.93 | | | 1.47 (sheet) | 0.62 | 0.13 (W) | 1.60 |
| tia_buf M1 | 96 / 0.13 | 0.62 | 0.95 | 0.59 | 1.46 | 0.05 | 1.58 |
| tia_buf M2 | 96 / 0.13 | 0.62 | 0.95 | 0.59 | 1.46 | 0.05 | 1.58 |
| tia_front M4A | 32 / 1 | 0.69 | 1.64 | 1.13 | 0.18 | 0.14 | 1.16 |
| tia_front M4B | 32 / 1 | 0.69 | 1.64 | 1.13 | 0.18 | 0.14 | 1.16 |
| tia_front M2R | 8 / 0.25 | 2.76 | 0.14 | 0.38 | 0.09 | 0.03 | 0.39 |
| tia_front M6R | 14 / 1 | 0.59 | 0.61 | 0.36 | 0.13 | 0.07 | 0.39 |
| tia_front M2A, M2B | 8 / 0.25 | 2.76 | 0.07 | 0.19 | 0.04 | 0.02 | 0.20 each |
| tia_front M6A, M6B | 14 / 1 | 0.59 | 0.30 | 0.18 | 0.07 | 0.03 | 0.19 each |
| tia_buf M3, M4 | 125 / 1 | 0.20 | 0.48 | 0.09 | 0.10 | 0.02 | 0.14 each |

The W terms of the transistors are below 0.13 mV and are left out of the table. The common-gate
devices M1A, M1B and M1R, the M3 and M7 devices, the switches and every device and resistor of
tia_bias give less than 0.1 mV each: the bias lines feed the stage and its replica alike, so
their mismatch moves o1 and o1r together.

The root-sum-square over every device is 14.9 mV, against 14.3 mV sampled, which agrees within
the spread of a 30-sample sigma. The threshold terms alone give 7.1 mV. The kit's 2 nm length
mismatch does not shrink with area, and it dominates on the 0.13 um devices: the gain pair, M5
and the followers' M1 and M2.

## Cheaper offset

The large contributors are all small in area, so more W L costs little silicon. A second
scratch run with the same method, on a copy of the netlists where only these geometries were
changed (W and L both doubled on the transistors, W and L both doubled on the loads), gave:

| Device | Now | Changed to | Added area | Total share now | Total share changed |
|---|---|---|---|---|---|
| tia_gain M1, M2 | 48 / 0.13 | 96 / 0.26 | 19 um2 each | 7.68 mV each | 1.83 mV each |
| tia_front M5R | 8 / 0.13 | 16 / 0.26 | 3 um2 | 7.53 mV | 2.77 mV |
| tia_front M5A, M5B | 8 / 0.13 | 16 / 0.26 | 3 um2 each | 3.74 mV each | 1.38 mV each |
| tia_gain R1, R2 | 2 / 2.93 | 4 / 5.86 | 18 um2 each | 1.60 mV each | 0.81 mV each |

Together these bring the estimated sigma from 14.9 to 5.8 mV for about 80 um2. M4R (2.3 mV) and
the followers' M1 and M2 (1.6 mV each) then lead. The change was run for its offset only: the
gain pair's gate area grows fourfold on o1 and o1f, and M5 with R8 is the stage's active-inductor
load, so zt, bandwidth, peaking, noise and headroom were not run on it and must be before any of
it is taken up.

We did not take it up in this pass. The pair's gate area sets the pole at `o1`: a copy with the
pair at 66u/0.18u (1.9 times the gate area) gave 758 MHz at ss_hot with the 91 uA one level held,
against 887 MHz now and the limit of 800 MHz, and 530 nA of noise at tt against 526 (ac and noise
benches on a scratch copy of the netlists of commit 441eee0). A longer M5 takes voltage that the
input stack at ss_hot does not have (input-noise.md), and the loads alone would take the sigma
from 14.9 to 14.6 mV. The offset stays quoted untrimmed, and its cancellation is left to the
offset loop after this IP.

## Interface to the limiting amplifier

outp - outn rises with the photocurrent. Its DC value with light was read from the wake bench's
final value (cnt 0) at tt and at the five corners, with the dark value subtracted (below
0.013 mV at every corner):

```
signoff sim signoff/tia.toml wake --corner C --at iavg=5e-6,50e-6 --at cnt=0 --samples 0 -j 2
signoff sim signoff/tia.toml offset --corner C --samples 0 -j 2
```

| Corner | DC shift at 5 uA average | DC shift at 50 uA average |
|---|---|---|
| tt | 5.2 mV | 53.3 mV |
| ss_cold | 5.5 mV | 57.2 mV |
| ss_hot | 5.7 mV | 58.6 mV |
| ff_cold | 4.7 mV | 47.6 mV |
| ff_hot | 4.8 mV | 49.3 mV |

The limiting amplifier's offset cancellation must therefore take a differential DC input from
-41 mV (the offset's mean - 3 sigma, dark) to +103 mV (its mean + 3 sigma plus the 58.6 mV shift
at 50 uA average, ss_hot), without the input pair limiting. With the samples of the run at commit
43cde58 the range is -51 to +106 mV, which the datasheet quotes. Note that the mismatch was sampled at
tt only, so the bounds carry no corner spread of the offset itself.
