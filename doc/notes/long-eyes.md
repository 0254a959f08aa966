# Long PRBS eyes

The figures below are the Verilog-A model's (model/tia.va), not the transistors'. They were written by `make eye-long` at commit f36cc08, from the eye_long bench of model/eye_long.toml at every corner, and by model/eye_report.tcl from that run.

At each corner the model is fitted to that corner's own transistor runs (ac, noise and wake at 5 and 50 uA, extracted tia_front) by model/fit.tcl, as the model bench does. It then receives PRBS7 (one period of warm-up, then 16 periods, 2032 bits, judged) and one whole PRBS15 period (its last 127 bits as warm-up, then 32767 bits judged) at 1.25 Gb/s with 150 ps edges and 10 dB extinction, the light of tb/prbs.spice. The model is awake from the start. Input noise is a trrandom Gaussian current held for 100 ps (seed 1 of the header), white with the rms of the fitted 10 kHz to 1 GHz noise. It reaches the model's poles as a flat density, so it also carries noise above 1 GHz at that density. The eye is measured by tools/eye.tcl's vertical and horizontal openings over the judged bits. The function row holds eye_pct (the opening against the 56 dBohm swing) to at least 70%. The PRBS7 runs are repeated without noise, which is what the transistors' own prbs bench sees, because ngspice's devices are silent in a transient.

## PRBS7, 2032 bits

| corner | iavg (uA) | eye_pct (%) | eye_own_pct (%) | eye_ui | eye_mv | against 70% | eye_pct without noise (%) |
|---|---|---|---|---|---|---|---|
| tt | 5 | 84.1 | 50.5 | 0.761 | 4.34 | pass | 166.9 |
| tt | 50 | 166.9 | 95.2 | 0.984 | 86.14 | pass | 175.1 |
| ss_cold | 5 | 104.9 | 59.3 | 0.803 | 5.42 | pass | 177.3 |
| ss_cold | 50 | 181.8 | 96.0 | 0.986 | 93.83 | pass | 188.7 |
| ss_hot | 5 | 96.7 | 53.5 | 0.762 | 4.99 | pass | 179.6 |
| ss_hot | 50 | 181.2 | 94.8 | 0.978 | 93.54 | pass | 188.4 |
| ff_cold | 5 | 65.9 | 44.3 | 0.730 | 3.40 | fail | 149.3 |
| ff_cold | 50 | 147.1 | 94.7 | 0.981 | 75.94 | pass | 155.5 |
| ff_hot | 5 | 62.2 | 40.2 | 0.714 | 3.21 | fail | 155.0 |
| ff_hot | 50 | 151.4 | 94.1 | 0.981 | 78.17 | pass | 161.0 |

## PRBS15, 32767 bits

| corner | iavg (uA) | eye_pct (%) | eye_own_pct (%) | eye_ui | eye_mv | against 70% |
|---|---|---|---|---|---|---|
| tt | 5 | 62.1 | 37.3 | 0.687 | 3.21 | fail |
| tt | 50 | 164.2 | 93.9 | 0.977 | 84.75 | pass |
| ss_cold | 5 | 86.9 | 49.2 | 0.761 | 4.49 | pass |
| ss_cold | 50 | 179.3 | 94.7 | 0.980 | 92.55 | pass |
| ss_hot | 5 | 77.5 | 43.3 | 0.667 | 4.00 | pass |
| ss_hot | 50 | 177.4 | 92.7 | 0.974 | 91.59 | pass |
| ff_cold | 5 | 43.1 | 29.1 | 0.650 | 2.23 | fail |
| ff_cold | 50 | 144.6 | 93.0 | 0.973 | 74.62 | pass |
| ff_hot | 5 | 36.2 | 23.4 | 0.544 | 1.87 | fail |
| ff_hot | 50 | 149.0 | 92.6 | 0.972 | 76.91 | pass |

## Time per bit

Both are wall-clock times on one core of the machine that ran `make eye-long`, per bit of simulated time (run length over 800 ps). The model's time is its ngspice run alone. The transistors' time is the whole `signoff sim signoff/tia.toml prbs --corner tt --at iavg=5e-6 --samples 0`, which includes the extraction of tia_front and the wake before the data, over its 470 ns run.

| run | bits simulated | time per bit (ms) |
|---|---|---|
| transistors, prbs bench, tt, 5 uA | 588 | 182.6 |
| model, PRBS7, tt, 5 uA | 2188 | 0.78 |
| model, PRBS7, tt, 50 uA | 2188 | 0.59 |
| model, PRBS15, tt, 5 uA | 32923 | 1.67 |
| model, PRBS15, tt, 50 uA | 32923 | 1.26 |

The transistors' prbs run printed: power=0.0042521, power_mw=4.2521, eye_pct=165.63, eye_ui=0.99508, eye_mv=8.5507, eye_own_pct=97.958
