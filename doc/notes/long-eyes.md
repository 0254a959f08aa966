# Long PRBS eyes

The figures below are the Verilog-A model's (model/tia.va), not the transistors'. They were written by `make eye-long` at commit 8c0bb0a, from the eye_long bench of model/eye_long.toml at every corner, and by model/eye_report.tcl from that run.

At each corner the model is fitted to that corner's own transistor runs (ac, noise and wake at 5 and 50 uA, extracted tia_front) by model/fit.tcl, as the model bench does. It then receives PRBS7 (one period of warm-up, then 16 periods, 2032 bits, judged) and one whole PRBS15 period (its last 127 bits as warm-up, then 32767 bits judged) at 1.25 Gb/s with 150 ps edges and 10 dB extinction, the light of tb/prbs.spice. The model is awake from the start. Input noise is a trrandom Gaussian current held for 100 ps (seed 1 of the header), white with the rms of the fitted 10 kHz to 1 GHz noise. It reaches the model's poles as a flat density, so it also carries noise above 1 GHz at that density. The eye is measured by tools/eye.tcl's vertical and horizontal openings over the judged bits. The function row holds eye_pct (the opening against the 56 dBohm swing) to at least 70%. The PRBS7 runs are repeated without noise, which is what the transistors' own prbs bench sees, because ngspice's devices are silent in a transient.

## PRBS7, 2032 bits

| corner | iavg (uA) | eye_pct (%) | eye_own_pct (%) | eye_ui | eye_mv | against 70% | eye_pct without noise (%) |
|---|---|---|---|---|---|---|---|
| tt | 5 | 83.3 | 50.5 | 0.761 | 4.30 | pass | 165.3 |
| tt | 50 | 165.2 | 95.2 | 0.984 | 85.27 | pass | 173.4 |
| ss_cold | 5 | 103.7 | 59.3 | 0.803 | 5.35 | pass | 175.3 |
| ss_cold | 50 | 179.7 | 96.0 | 0.986 | 92.74 | pass | 186.5 |
| ss_hot | 5 | 95.4 | 53.5 | 0.762 | 4.92 | pass | 177.2 |
| ss_hot | 50 | 178.8 | 94.8 | 0.978 | 92.30 | pass | 185.9 |
| ff_cold | 5 | 65.4 | 44.3 | 0.730 | 3.38 | fail | 148.1 |
| ff_cold | 50 | 145.9 | 94.7 | 0.981 | 75.34 | pass | 154.2 |
| ff_hot | 5 | 61.6 | 40.2 | 0.714 | 3.18 | fail | 153.6 |
| ff_hot | 50 | 150.0 | 94.1 | 0.981 | 77.45 | pass | 159.5 |

## PRBS15, 32767 bits

| corner | iavg (uA) | eye_pct (%) | eye_own_pct (%) | eye_ui | eye_mv | against 70% |
|---|---|---|---|---|---|---|
| tt | 5 | 61.5 | 37.3 | 0.687 | 3.17 | fail |
| tt | 50 | 162.5 | 93.9 | 0.977 | 83.89 | pass |
| ss_cold | 5 | 85.9 | 49.2 | 0.761 | 4.44 | pass |
| ss_cold | 50 | 177.2 | 94.7 | 0.980 | 91.48 | pass |
| ss_hot | 5 | 76.4 | 43.3 | 0.667 | 3.95 | pass |
| ss_hot | 50 | 175.1 | 92.7 | 0.974 | 90.38 | pass |
| ff_cold | 5 | 42.8 | 29.1 | 0.649 | 2.21 | fail |
| ff_cold | 50 | 143.4 | 93.0 | 0.973 | 74.02 | pass |
| ff_hot | 5 | 35.8 | 23.3 | 0.545 | 1.85 | fail |
| ff_hot | 50 | 147.6 | 92.6 | 0.972 | 76.20 | pass |

## Time per bit

Both are wall-clock times on one core of the machine that ran `make eye-long`, per bit of simulated time (run length over 800 ps). The model's time is its ngspice run alone. The transistors' time is the whole `signoff sim signoff/tia.toml prbs --corner tt --at iavg=5e-6 --samples 0`, which includes the extraction of tia_front and the wake before the data, over its 470 ns run.

| run | bits simulated | time per bit (ms) |
|---|---|---|
| transistors, prbs bench, tt, 5 uA | 588 | 289.5 |
| model, PRBS7, tt, 5 uA | 2188 | 0.92 |
| model, PRBS7, tt, 50 uA | 2188 | 0.64 |
| model, PRBS15, tt, 5 uA | 32923 | 2.14 |
| model, PRBS15, tt, 50 uA | 32923 | 1.56 |

The transistors' prbs run printed: power=0.0042521, power_mw=4.2521, eye_pct=165.63, eye_ui=0.99508, eye_mv=8.5507, eye_own_pct=97.958

## Plots

![Model eye, PRBS7 with noise, tt, 5 uA](../plots/eye_long_tt_5ua.png)

![Model eye, PRBS7 with noise, tt, 50 uA](../plots/eye_long_tt_50ua.png)

