# Active-inductor load

The load of the input stage is M5A and M5B (two 8u/0.13u PMOS) with their gates joined to `o1`
through R8, and C5 from the gates to the load supply. Below 1/(2 pi R8 Cg) the load is 1/gm5,
about 460 ohm at tt. Above it the gate lags `o1` and the load tends to R8, so with R8 above 1/gm5
the load is inductive, L = R8 Cg / gm5, where Cg is C5 with the gate capacitance of M5. The
replica's M5R takes R8R and C5R, twice the resistor and half the capacitor for half the device,
so that both loads have the same time constants.

| Device | Size | Value | Reason |
|---|---|---|---|
| R8 | rppd 0.5u by 2.0u | 1.15 kohm | about 2.5/gm5 at tt, the lift at the fast corners |
| C5 | cap_cmim 3.7u by 3.7u | about 20 fF | the inductance with half the resistor, so half its noise power |
| R8R | rppd 0.5u by 4.2u | 2.3 kohm | twice R8 |
| C5R | cap_cmim 2.6u by 2.6u | about 10 fF | half C5 |

M5A, M5B, M5R and their clamps M13 and M13R sit on a load supply pin, vdd_load, with a well of
their own in the drawn core. tia_analog ties it to vdd. The pin lets a bench read the load's
own current.

## Lift

The ai_lift bench (tb/ai_lift.spice) runs the enabled receiver, dark, with vdd_load on a source
of its own. It injects an AC current into `o1` and prints the load's impedance in place,
v(o1) over the AC current of vdd_load, at its peak below 3 GHz over its value at 10 MHz. The
replica's load is read the same way from `o1r`. The node impedance of `o1` is printed beside it
(ai_node_lift).

Figures from `signoff sim signoff/tia.toml ai_lift --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0` at commit 422e135 (extracted tia_front, the other blocks from their sheets):

| Corner | Load, 5 uA | Load, 50 uA | Replica's load | Node impedance of `o1`, 5 / 50 uA |
|---|---|---|---|---|
| tt | 1.317 | 1.302 | 1.359 | 1.010 / 1.009 |
| ss_cold | 1.386 | 1.356 | 1.444 | 1.010 / 1.008 |
| ss_hot | 1.364 | 1.326 | 1.432 | 1.007 / 1.006 |
| ff_cold | 1.264 | 1.259 | 1.257 | 1.023 / 1.014 |
| ff_hot | 1.256 | 1.248 | 1.280 | 1.010 / 1.009 |

With R8 shorted the same bench reads 1.000 at tt, ss_hot and ff_cold (1.002 to 1.008 before C5
was added), the flat diode load of the earlier design. The node impedance of `o1` stays within
2.5% of flat, because the node's own pole (the gain stage's gates, M1's drain and the wiring)
sets it. The load's inductance shows in the bandwidth instead.

## What the load gives

The same stage with R8 shorted (R8 and R8R removed and each gate joined to its drain in both the
sheet's and the extraction's netlist, C5 and C5R then hanging on `o1` and `o1r`), against the
load as drawn, from the ac and noise benches (scratch configuration for the shorted case; both at
commit 422e135, extracted tia_front):

| Figure | tt, R8 shorted | tt | ss_hot, R8 shorted | ss_hot |
|---|---|---|---|---|
| zt at 100 MHz, 5 uA | 60.41 dBohm | 60.42 dBohm | 61.15 dBohm | 61.17 dBohm |
| bandwidth, 5 uA | 1531 MHz | 1773 MHz | 977 MHz | 1157 MHz |
| bandwidth, 50 uA | 1393 MHz | 1649 MHz | 872 MHz | 1039 MHz |
| bandwidth, 91 uA one level | 1218 MHz | 1486 MHz | 722 MHz | 858 MHz |
| input noise, 5 uA | 528 nA | 596 nA | 553 nA | 604 nA |
| input noise, 50 uA | 510 nA | 565 nA | 538 nA | 576 nA |

The worst peaking, at ff_cold and 5 uA, is 0.01 dB shorted and 0.76 dB with the load. The load
leaves the transimpedance at 100 MHz as it is and buys 17% of bandwidth at ss_hot, which we
spend on the one-level bandwidth there: without it that row would read 722 MHz against its
800 MHz limit. It also let the booster's Miller capacitor grow from 100 to 140 fF (C1 9.6u), which
takes the booster margin at ff_cold from 52 to 58 degrees.

## Noise

R8's thermal noise reaches `o1` as a source in series with the diode, sqrt(4kT R8) gm5, up to
the gate's pole at 1/(2 pi R8 Cg). Its share in the noise bench's summary (`make noise-shares`,
on the sheets, 5 uA, working tree at commit 422e135) is:

| Corner | Total | R8 | R8R | M5A |
|---|---|---|---|---|
| tt | 596 nA | 286 nA | 73 nA | 185 nA |
| ss_hot | 594 nA | 269 nA | 61 nA | 182 nA |
| ff_hot | 708 nA | 342 nA | 96 nA | 222 nA |

R8 is now the largest single source. The noise row was already missed (out of reach after three
recorded attempts, 627 nA at ff_hot before this load) and stays in signoff/pending with the new
figures.

## Failures

- A gate resistor alone, 0.9 kohm, was tried first and judged by the node impedance of `o1` in
  place. That figure stays within 1% of flat for any R8 that keeps the peaking at ff_cold under
  1 dB, because the node's own pole dominates it (1.7 kohm read 1.01 with 1.43 dB of peaking on the
  drawing of commit 7524cc5, 4.2 kohm 1.29 with 3.9 dB). The bench now reads the load's own
  impedance from its supply, which is the property the row asks for.
- Reading the load's current from tia_front's whole supply, before the load had a pin of its
  own, gave 1.08 to 1.14 for a shorted R8: the booster's loads M6 and M7 return part of the
  injected current to the same supply. The separate pin took that to 1.002 to 1.008.
- A resistor alone, 2.15 kohm (0.5u by 4u) with C1 9u, met the lift (1.229 at ff_cold) and the
  peaking (0.80 dB) with 885 MHz at ss_hot with the one level, but read 653 nA at tt and 777 nA at
  ff_hot. The gate capacitor gives the same lift with half the resistance for 596 and 708 nA, at
  858 MHz with the one level.
