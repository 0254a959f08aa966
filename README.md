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
        ^ vbn vbp vbg  ^ en ren              ^ fast                 ^ vbp
   +---------------------------+  bias_en, stage_en, fast  +-------------------------+
   | tia_bias                  |<--------------------------| tia_seq (d_cosim),      |<-- clk, rst_n,
   |  beta multiplier, clamps, |   through kit buffers     | kit buffers on vddd     |    pd, cnt[3:0]
   |  vbn filter and boost     |                           |                         |
   +---------------------------+                           +-------------------------+--> ready
```

## Results

Every figure below comes from the sign-off run of .ci/run at commit d5833a3 (`signoff run
signoff/tia.toml` and `signoff run signoff/tia_front.toml`). tia_front is drawn
([layout/tia_front.tcl](layout/tia_front.tcl)) and every bench simulates its layout as Magic
extracts it (capacitance only). tia_gain, tia_buf and tia_bias are schematics, with estimated
wire loads between the blocks. The model rows come from the Verilog-A model fitted at each
corner, and the sequencer's rows from its RTL in Icarus and its routed netlist. The datasheet,
[doc/datasheet.md](doc/datasheet.md), and the per-corner table, [doc/results.md](doc/results.md),
are generated from that run.

| Figure | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| Transimpedance at 100 MHz | >= 56 dBohm | 60.4 dBohm | 59.5 dBohm (ff_cold) | met |
| -3 dB bandwidth, extracted core | >= 800 MHz | 1773 MHz (5 uA), 1649 MHz (50 uA) | 1039 MHz (ss_hot, 50 uA); 858 MHz with the 91 uA one level | met |
| Peaking | <= 1 dB | 0.001 dB | 0.76 dB (ff_cold) | met |
| Input noise, 10 kHz to 1 GHz (.noise estimate) | <= 400 nA | 596 nA | 708 nA (ff_hot) | missed, pending |
| Active power | <= 7 mW | 4.1 mW | 6.2 mW (ff_hot) | met at every corner |
| Wake, pd to 10% settle, 50 uA | <= 200 ns | 151 ns (cnt = 15) | 160 ns (ff_cold, cnt = 15); 188 ns at 5 uA | met |
| Power-down supply current | <= 5 uA | 0.02 uA | 2.3 uA (ff_hot), also with the clock stopped | met |
| PRBS7 eye over 1.5 us, woken by the sequencer | >= 70% | 166% | 148% (ff_cold, 5 uA); 92.4% of its own swing | met |
| Booster loop phase margin | >= 45 deg | 79 deg | 57.9 deg (ff_cold); replica 61.5 deg | met |
| Bias start-up | <= 100 ns | 36 ns | 55 ns (ss_cold) | met |
| Supply headroom, to 1 mV | >= 50 mV | 115 mV | 54 mV (ss_hot); 67 mV at 50 uA | met |
| Least VDS - VDSAT of the signal path | >= 20 mV | 63 mV | 29.3 mV (ss_hot) | met |
| Lift of the active-inductor load, below 3 GHz | >= 1.2 | 1.32 | 1.25 (ff_hot, 50 uA) | met |
| Highest of o1, o1r, outp, outn above vdd in the wake | <= 50 mV | 20 mV | 22 mV (ss_cold) | met |
| Highest enable above vddd in the wake | <= 50 mV | 31 mV | 40 mV (ss_cold, `fast`) | met |
| Model against the transistors, zt at 100 MHz | <= 1 dB | 0.06 dB | 0.06 dB (ss_cold) | met |
| Sequencer testbench failures and unknowns after reset | 0 | 0 and 0 | | met |
| Sequencer slack at slow and fast, 5% derate, 125 MHz | >= 0 ns | | setup 4.78 ns, hold 0.126 ns | met |
| Sequencer routing, DRC and antenna violations | 0 | 0 | | met |
| Bandwidth of tia_front alone into the gain stage, extracted | >= 900 MHz | 1868 MHz (5 uA), 1738 MHz (50 uA) | 1125 MHz (ss_hot, 50 uA) | met |
| Area of the drawn tia_front | quoted | 17202 um2 (about 84 x 204 um) | | quoted |

tia_front passes DRC (the kit's KLayout deck), LVS and the kit's antenna deck (`make antenna`,
which signoff does not run), and its own configuration ends in SIGNOFF PASS. The layout is in
[doc/plots/layout_tia_front.png](doc/plots/layout_tia_front.png). M1 and its replica are in
common centroid, and the other devices share rows with their replicas in halves of their own,
which took the wiring on `in` from 50.7 to 24.8 fF and every supply lane to twice its current at
ff_hot ([doc/notes/layout-parasitics.md](doc/notes/layout-parasitics.md),
[doc/notes/layout-current.md](doc/notes/layout-current.md)).

The input stage's load is an active inductor: R8 (1.15 kohm) and C5 (about 20 fF) on the gates
of M5. Against the same stage with R8 shorted it raises the bandwidth with the one level at
ss_hot from 722 to 858 MHz and costs 286 nA of noise at tt in quadrature
([doc/notes/active-inductor.md](doc/notes/active-inductor.md)). The wake releases the stages in
an order that keeps every node inside the rails; outp - outn swings from -344 to +414 mV before
ready rises ([doc/notes/wake-release.md](doc/notes/wake-release.md)).

The noise row is not met, and the locked limits carry it as out of reach after three recorded
attempts. It is the one row listed in [signoff/pending](signoff/pending), with its figures and
the shares that limit it ([doc/notes/input-noise.md](doc/notes/input-noise.md)), so `signoff run
signoff/tia.toml` ends in SIGNOFF OPEN. The crossings outside the corners, run once on the drawn
core, hold every row but the noise and the headroom and VDS - VDSAT of slow transistors with
fast passives, which are listed too ([doc/notes/crossings.md](doc/notes/crossings.md)). The
model's long PRBS eyes (`make eye-long`, outside CI) are recorded with their failures in
[doc/notes/long-eyes.md](doc/notes/long-eyes.md), from a run before the active-inductor load.

Five planted faults are patches that signoff applies to copies, and each fails its row in the
same run:

| Fault | Slip | Fails |
|---|---|---|
| no_startup_device | tia_bias without its start-up device MN5 | bias_startup |
| level_resistor_long | the vbg level resistor 13.6 um long for 9.6 um, `in` 50 mV higher | headroom |
| gain_load_short | the gain stage's load resistors 0.93 um long for 2.93 um | model_zt_level (the fitted model's own zt) |
| ready_wait_short | ready counted one cycle short after stage_en | seq_bench |
| replica_gate_on_main | a replica gate on the main gate lane of the drawn core | LVS of tia_front |

## Commands

On a fresh machine of this kind, from the project's root:

```
apt-get install -y tcl8.6 make && make demo   # the whole receiver at typical: woken by its sequencer, PRBS7 at 5 and 50 uA, with its eye
bash .ci/run                                  # installs what it needs, then the unit tests, the sequencer's bench, the antenna check and the whole sign-off (make test)
```

`make test` runs the same tests without the installation step, and `make signoff` runs every
configuration in signoff/. `make antenna` runs the kit's antenna deck on every drawn cell, which
signoff does not check (one thread each, in `make test`). `make layout` draws tia_front
and writes its GDS to build/layout, and `make layout-plot` renders it to doc/plots.
`make eye-long` fits the Verilog-A model at every corner and runs its long PRBS7 and PRBS15
eyes, and writes [doc/notes/long-eyes.md](doc/notes/long-eyes.md) (about 15 minutes on three
cores). `make noise-shares CORNER=ff_hot` lists the noise share of every device and group at one corner
(on the schematic, where every device keeps its name), `make sheets` renders the leaf sheets to
doc/plots, `make datasheet RUN=...` writes doc/datasheet.md and doc/results.md from the last
sign-off run, and `make plots` draws its curves.
`make wake-phase` runs the wake bench with `pd` falling at 16 phases over one clock period at
ss_hot and ss_cold (outside CI, [doc/notes/wake-release.md](doc/notes/wake-release.md)).
`make seq-flow` takes tia_seq through the kit's stock OpenROAD flow in build/seq_flow and prints
its slack at the slow and fast corners and its routing violations
([doc/notes/sequencer-flow.md](doc/notes/sequencer-flow.md)).

## Tools

- `signoff`, the sign-off command of this machine. Its last line decides: only `SIGNOFF PASS` is
  signed off, and `SIGNOFF OPEN` means that every failure is on signoff/pending.
- ngspice 45 with OSDI and XSPICE d_cosim, OpenVAF (for the Verilog-A model), Icarus Verilog 13,
  xschem, Magic 8.3, Tcl 8.6 with tcllib.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, with its standard cells' transistor netlist
  for the enable buffers.
- The OpenROAD flow (ORFS) under `$FLOW_HOME`, with OpenROAD, Yosys with read_slang, OpenSTA
  (`sta`) and KLayout, for the sequencer's flow.
- The kit's KLayout antenna deck, run by the Python in `$PYTHON_EXE` (which must have KLayout's
  module), for `make antenna`.
- gnuplot, for `make plots` only, ImageMagick's convert, for `make sheets` and
  `make layout-plot`, and xvfb-run, for `make layout-plot` only (Magic colours a plot only with
  a display).

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (tia_front, tia_gain, tia_buf, tia_bias) and xschemrc |
| spice/ | tia_analog.spice (the leaves wired), tia_top.spice (with the sequencer) |
| layout/ | tia_front.tcl (the drawn input stage), gds_finish.tcl (its GDS top cell), plot.tcl |
| rtl/ | tia_seq.sv and its d_cosim wrapper |
| flow/ | the sequencer's flow settings and constraints, and seq_flow.tcl, which runs the flow and times the routed block |
| tb/ | benches, their shared measurements (tb/measure), photodiode model, sequencer testbenches and their command bench (seq_sim.tcl) |
| model/ | Verilog-A model (tia.va), its fit, the model bench and the long-eye runs |
| tools/ | stimulus writer, eye measurement, noise shares, antenna check, datasheet and plot scripts |
| tests/ | tests of every measurement in tb/measure, of the eye, noise-share, VDS - VDSAT, antenna, stimulus, datasheet and flow scripts, of the seq_sim bench's log reader and of the model's fit, with their cases; the planted faults in tests/faults |
| signoff/ | configurations (tia.toml for the receiver, tia_front.toml for the drawn core), the specification's limits, open items |
| crossings/ | configuration of the crossings outside the corners, run outside CI |
| doc/ | datasheet, results, design review, design notes, plots |
