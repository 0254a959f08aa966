# Sequencer bench

The seq_sim bench (tb/seq_sim.tcl) compiles rtl/tia_seq.sv with two testbenches in Icarus
(`iverilog -g2012`) into the run's own folder and runs each with vvp, so a patched copy of the
RTL is always what runs. It prints `failures` for the seq_bench row and `unknowns` for the
seq_reset row, each summed over both testbenches. A failed compile or run, or a log without
exactly one well-formed line for either count, makes the script exit non-zero. The rows are
judged at tt only, because a logic simulation takes no process, supply or temperature corner.
`make seq-test` runs the same script into build/seq_sim.

## Reference model

tb/seq_tb.sv carries its own model of the wake sequence as the datasheet gives it. The model
never reads the sequencer's internals, so a wait miscounted in the RTL cannot follow into the
expectation.

| Event | Expected outputs |
|---|---|
| pd high or rst_n low | every output low at once, with or without a clock, and both synchroniser flops preset |
| pd low | taken through two flops, so bias_en and fast rise on the third edge that samples pd low |
| bias wait | stage_en max(cnt, 8) cycles after bias_en |
| fast | low 2 cycles after stage_en |
| ready | high 9 cycles after stage_en |

The outputs are compared with the model 0.1 ns after every rising clock edge, at every falling
edge, 0.1 ns after every clear (pd rising or rst_n falling), 0.1 ns after any output change, and
every nanosecond while the clock is stopped. Wakes that run uninterrupted are also checked at
every edge against the closed-form schedule above, and every wake must end with bias_en,
stage_en and ready high and fast low. An X or Z at any check counts as an unknown, and also as a
failure because it differs from the model.

## Cases

| Case | Runs |
|---|---|
| rst_n released under pd = 1 at cnt 0 and 15, every output low for 40 cycles | 2 |
| reset while awake (cnt 7 and 0), then a full wake | 2 |
| rst_n pulsed low for 3 ns after each edge of a wake at cnt 8 | 23 |
| full wake at every cnt from 0 to 15, pd falling 1 ns after an edge and 1 ns before one | 32 |
| pd rising after each edge of a wake (2 ns after it or 1 ns before the next) at cnt 0, 7 and 15 | 152 |
| pd pulsing high after each edge of a wake at cnt 0, 7 and 15: 0.3 and 3 ns between two edges, 4 ns across the next | 228 |
| pd dipping low while asleep: 0.3 and 3 ns between edges, across one, two and three edges | 5 |
| clock stopped awake, pd raised with no clock for 500 ns, clock restarted and a wake (cnt 7 and 0) | 2 |
| clock stopped asleep, low pd pulses of 100 and 2 ns with no clock, then pd falling with no clock (cnt 7 and 0) | 2 |

Each wake is followed for three edges past ready, so the rising pd, the pulses and the reset
pulses fall in the synchroniser's two edges, the bias wait, the two cycles of fast after
stage_en, the rest of the ready wait, and after ready. Dips seen by fewer than three edges must
not change any output.

## Reset test

tb/seq_reset_tb.sv holds ten sequencers with their own inputs, so each one starts with every
input and flop unknown. rst_n falls at 6 ns, because a reset already low at time 0 gives the
flops no event in Icarus. The outputs must still be unknown just before that, or the test would
start from a known state. From the fall of rst_n every output must be a known 0 through four
edges of reset and the two edges after the release. With pd high they must stay low for twelve
edges after the release, and with pd low they need only be known for the ten edges after the
synchroniser's two.

| Cases | pd | cnt | Notes |
|---|---|---|---|
| 0 to 7 | 0 and 1 | 0, 5, 10, 15 | clock running before reset at cnt 5 and 15 |
| 8, 9 | 0, 1 | 8, 3 | pd unknown until 1 ns before the release; clock before reset in case 9 |

## Planted fault

tests/faults/ready_wait_short.patch writes the bound of the ready compare as READY_WAIT - 1, so
ready rises 8 cycles after stage_en. Its [[fault]] entry rebuilds the d_cosim image with
`make vvp`, so that every view of the patched copy uses the patched RTL, and it must fail
seq_bench.

## Figures

| Run | failures | unknowns | Checks |
|---|---|---|---|
| `signoff sim signoff/tia.toml seq_sim --corner tt` at commit ace1a7a | 0 | 0 | 48195 in seq_tb (170.4 us), 358 in seq_reset_tb |
| tb/seq_sim.tcl on a copy of ace1a7a with ready_wait_short.patch applied | 2020 | 0 | |

`signoff sim` on that patched copy reported seq_bench missed and seq_reset met. The fault entry
itself was not run through `signoff run`.

We also ran each testbench on scratch copies of rtl/tia_seq.sv with one edit each (at commit
ace1a7a):

| Edit | seq_tb failures | seq_reset_tb |
|---|---|---|
| BIAS_FLOOR 7 | 4032 | clean |
| READY_WAIT 10 | 1462 | clean |
| FAST_CYCLES 3 | 1686 | clean |
| pd left out of the clear | 15552 | clean |
| one synchroniser flop (pd_sync from pd) | 9775 | 10 failures |
| `>` for `>=` in the bias wait compare | 10325 | clean |
| pd_meta preset to pd in place of 1 | 400 | 10 failures |
| ready not cleared | 10810 (264 unknowns) | 235 unknowns |
| wake flops without the asynchronous clear | 3633 | 30 unknowns |
| `cnt <= BIAS_FLOOR` for `cnt < BIAS_FLOOR` | 0 | clean |

The last edit does not change the logic (cnt = 8 gives a wait of 8 either way), so no bench can
catch it.
