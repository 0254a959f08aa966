# Behavioural model

model/tia.va stands in for tia_top, the analog core with its wake-up sequencer, in system runs
such as the long PRBS eyes. OpenVAF compiles it (`make model`, build/model/tia.osdi), and ngspice
loads it with `pre_osdi`. Its pins are in, outp, outn, vdd, gnd and pd, as an instance
`ndut in outp outn vdd 0 pd tia_fit`.

## Equations

The photocurrent is sensed through a low input resistance around the input level, and the
differential output follows it through two poles. Every state is an internal node with ddt,
because OpenVAF has no working event or delay operators.

| Quantity | Equation |
|---|---|
| sensed current | i_s = (V(in) - vin) / rin, drawn from in to gnd |
| first pole | x1 + ddt(x1) / (2 pi fp1) = zt0 (i_s + i_n) |
| second pole | x2 + ddt(x2) / (2 pi fp2) = x1 |
| enable | e = 1 / (1 + exp((V(pd) - vpd) / vpd_width)) |
| wake lags | w1 + tau1 ddt(w1) = e, w2 + tau2 ddt(w2) = w1 |
| differential output | vd = vmax tanh(w2 x2 / vmax) |
| outputs | V(outp, outn) = vo +- vd / 2 through rout, vo = vcm_sleep + (vcm - vcm_sleep) w2 |
| supply | I(vdd, gnd) = idd_sleep + (idd_awake - idd_sleep) w1 |

i_n is the input-referred noise current, with the density in_white^2 + in_flicker^2 / f
(white_noise and flicker_noise on an internal node). It is added to the sensed current, so the
photodiode's own impedance does not divide it. pd is a continuous input: the enable is a smooth
step at vpd (the sequencer's input threshold, vddd / 2) and the wake is the state w2, so a slow or
partial pd edge is modelled too.

| Parameter | Unit | Fitted from |
|---|---|---|
| zt0, fp1, fp2 | ohm, Hz | ac magnitude of the transistors |
| in_white, in_flicker | A/sqrt(Hz), A/sqrt(Hz) at 1 Hz | input-referred noise density |
| tau1, tau2 | s | wake transient of the transistors |
| idd_awake, idd_sleep | A | supply current of the wake transient, awake and asleep |
| vin, vcm, vcm_sleep | V | input and output levels of the same runs |
| vpd, vpd_width | V | vddd / 2 and vddd / 50 |
| vmax, rin, rout | V, ohm, ohm | not fitted (10 V, 10 ohm, 1 ohm) |

## Fit

The model bench (`[[bench]] model` in signoff/tia.toml, model/bench.tcl) runs at each corner.
It writes its own transistor decks with signoff's header and netlist, the rigs
tb/analog_rig.spice and tb/top_rig.spice and the measures in tb/measure, at 5 and 50 uA. Each
current gets its own parameter set, because zt and the bandwidth move with the average
photocurrent and the model does not carry that dependence. model/fit.tcl then fits:

- zt0, fp1 and fp2 from the ac magnitude. The -3 dB point against the 100 MHz value is met
  exactly, and the pole ratio takes the least rms dB error down to 10 dB below. zt0 is read at
  10 MHz, the start of the sweep in the flat band, so the model's value at 100 MHz is a
  prediction that the bench compares. The photodiode's 250 fF through 50 ohm and rin is a pole of the rig
  (10.6 GHz), so it is divided out before the fit.
- in_flicker from the lowest decade of the density (10 to 100 kHz), in_white so that the
  integral from 10 kHz to 1 GHz matches the transistors'.
- tau1 and tau2 from the differential output after pd falls. The settle time (the last time
  outside 10% of the final value, as tb/measure/settle.control reads it) is met exactly, and the
  ratio of the settle time to the first 10% move picks the lag ratio. The wake is run at cnt 15,
  the longest wait.

The bench then runs the model on the same three benches with the same measures. The rows judge
zt_error_db (at most 1 dB, locked) and zt_dbohm (at least 56 dBohm, project row model_zt_level).

## Results

Figures of `signoff sim signoff/tia.toml model --samples 0 -j 5` over all five corners at
commit 5b4e4b2, with tia_front from its extracted layout and the other blocks from their
schematics. Each is the worst of 5 and 50 uA, except zt_dbohm, the least.

| Corner | zt_error_db | zt_dbohm | zt_band_error_db | bw_error_pct | noise_error_pct | settle_error_ns | idd_awake_error_pct |
|---|---|---|---|---|---|---|---|
| tt | 0.089 | 60.36 | 1.39 | 0.002 | 0.64 | 0.62 | 0.05 |
| ss_cold | 0.102 | 60.89 | 1.42 | 0.003 | 0.67 | 0.97 | 0.07 |
| ss_hot | 0.116 | 61.11 | 0.96 | 0.002 | 0.83 | 1.08 | 0.07 |
| ff_cold | 0.070 | 59.41 | 2.01 | 0.003 | 0.44 | 0.40 | 0.03 |
| ff_hot | 0.081 | 59.72 | 1.49 | 0.002 | 0.60 | 0.47 | 0.04 |

idd_sleep_error_pct is at most 0.004% at every corner. One corner takes about one minute on
one core, most of it in the two wake transients.

## Limits

- The -3 dB point agrees by construction of the fit, so bw_error_pct only shows that the fit and
  the model carry it through. zt at 100 MHz is not fitted: the model reads 0.07 to 0.12 dB
  under the transistors there, because the two poles already fall where the transistors are
  still flat.
- The transistors roll off faster than two real poles can. The fit settles on two equal poles at
  every corner, and the response then differs by up to 2.0 dB (ff_cold) between 10 MHz and
  the -3 dB point (zt_band_error_db), most of it near that point. Peaking is not modelled.
- The wake is two lags, fitted to the settle time. At tt and 5 uA the transistors stay still for
  about 55 ns, swing to about 0.3 V while the bias runs without the stages, and settle after
  stage_en. Their supply current rises in two steps (bias, then stages). The model reproduces
  neither.
- The noise density of the transistors rises again towards 1 GHz (from 13.6 to 17.2 pA/sqrt(Hz)
  between 300 MHz and 1 GHz at tt, 5 uA), while the model's is white and flicker only. The integral is matched, not the shape between 1 and 100 MHz.
- The parameters hold at one average photocurrent. The output is linear up to vmax, which is not
  fitted, and the input level does not move with the wake or the light.
- Devices are silent in a transient. The long eyes add noise from a seeded trrandom source sized
  from this fit (doc/notes/long-eyes.md).

## A bench failure met in CI

The first CI run of the model bench, in a clone whose folder name had capitals, failed at every
corner. ngspice lowercases each netlist line, so the d_cosim image path in the transistor wake
deck no longer existed, Icarus started with no design, and the outputs never moved (at tt the run
stalled instead). The normal wake bench did not fail, because signoff links the image into its
run folder. The model decks now do the same (model/decks.tcl), and the bench also fails on
ngspice's "unable to open" and "mismatched XSPICE" messages, which it had let pass.
