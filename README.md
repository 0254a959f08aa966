# letlight-frontend

The receive front end of a 1.25 Gb/s PON ONU transceiver on IHP SG13G2. It is a power-gated
transimpedance amplifier that turns the current of a 250 fF photodiode into a differential
voltage for the limiting amplifier, sleeps during the ONU's power-save intervals and wakes in a
known time. A feedforward regulated common-gate stage takes the photocurrent at a low input
impedance, a resistor-loaded PMOS pair amplifies it against a half-current replica of that stage,
and PMOS followers drive the 100 fF limiting-amplifier inputs. A beta-multiplier bias feeds every
stage, and a SystemVerilog sequencer, run inside ngspice through d_cosim, powers the receiver up
after a sleep.

```
   photodiode (250 fF, 50 ohm, 5 to 50 uA)
        | in
   +---------------------------+  o1   +------------+  gn,gp  +-----------+  outn,outp
   | tia_front                 |------>| tia_gain   |-------->| tia_buf   |-----------> 100 fF each
   |  feedforward RGC stage    |  o1r  |  PMOS pair |         |  PMOS     |
   |  half-current replica     |------>|  RC on o1r |         |  followers|
   +---------------------------+       +------------+         +-----------+
        ^ vbn vbp vbg      ^ en              ^ fast                 ^ vbp
   +---------------------------+  bias_en, stage_en, fast  +-------------------------+
   | tia_bias                  |<--------------------------| tia_seq (d_cosim)       |<-- clk, rst_n,
   |  beta multiplier, clamps  |                           |                         |    pd, cnt[3:0]
   +---------------------------+                           +-------------------------+--> ready
```

## Results

Every figure below comes from the schematic (xschem netlists with estimated wire loads), in the
sign-off run `signoff run signoff/tia.toml` at commit 3420505. No block is drawn yet, so nothing
here is from an extracted layout. The per-corner table is [doc/results.md](doc/results.md), and
the datasheet is [doc/datasheet.md](doc/datasheet.md).

| Figure | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| Transimpedance at 100 MHz | >= 56 dBohm | 61.0 dBohm | 60.0 dBohm (ff_hot) | met |
| -3 dB bandwidth | >= 800 MHz | 1510 MHz (5 uA), 1317 MHz (50 uA) | 936 MHz (ss_cold, 50 uA) | met on the schematic |
| Peaking | <= 1 dB | 0.01 dB | 0.03 dB (ff_hot) | met |
| Input noise, 10 kHz to 1 GHz (.noise estimate) | <= 400 nA | 573 nA | 709 nA (ff_hot) | missed, pending |
| Active power | <= 7 mW | 4.7 mW | | met |
| Wake, pd to 10% settle, 50 uA | <= 200 ns | 162 ns (cnt = 15) | 179 ns (ss_cold, cnt = 15) | met |
| Power-down supply current | <= 5 uA | 0.02 uA | 2.4 uA (ff_hot) | met |
| PRBS7 eye, woken by the sequencer | >= 70% | 176% | 156% (ff_hot, 5 uA) | met |
| Booster loop phase margin | >= 45 deg | 70 deg | 63 deg (ff_cold) | met |
| Bias start-up | <= 100 ns | 28 ns | 42 ns (ss_cold) | met |
| Supply headroom | >= 50 mV | 100 mV | 50 mV (ss_hot) | met |

The noise row is not met. It is listed in [signoff/pending](signoff/pending) with its figures,
together with the parts not built yet: the Verilog-A model, the sequencer's sign-off benches, the
layout of tia_front and the planted faults. `signoff run` therefore ends in SIGNOFF OPEN.

## Commands

On a fresh machine of this kind, from the project's root:

```
apt-get install -y tcl8.6 make && make demo   # the whole receiver at typical: woken by its sequencer, PRBS7 at 5 and 50 uA, with its eye
bash .ci/run                                  # installs what it needs, then the unit tests, the sequencer's bench and the whole sign-off
```

`make test` runs the same tests without the installation step.

## Tools

- `signoff`, the sign-off command of this machine. Its last line decides: only `SIGNOFF PASS` is
  signed off, and `SIGNOFF OPEN` means that every failure is on signoff/pending.
- ngspice 45 with OSDI and XSPICE d_cosim, Icarus Verilog 13, xschem, Tcl 8.6 with tcllib.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- gnuplot, for `make plots` only.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (tia_front, tia_gain, tia_buf, tia_bias) and xschemrc |
| spice/ | tia_analog.spice (the leaves wired), tia_top.spice (with the sequencer) |
| rtl/ | tia_seq.sv and its d_cosim wrapper |
| tb/ | benches, their shared measurements (tb/measure), photodiode model, sequencer testbench |
| tools/ | stimulus writer, eye measurement, datasheet and plot scripts |
| tests/ | tests of the eye, loop, settling and start-up measurements and of the stimulus, with their cases |
| signoff/ | configuration, the specification's limits, open items |
| doc/ | datasheet, results, design review, design notes, plots |
