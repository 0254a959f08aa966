# Sequencer through the stock flow

tia_seq is a small block (ten flops, a four-bit wait count and a few gates), and we take it
through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) unchanged. flow/seq_flow.tcl
runs the flow once from flow/config.mk, with its work folder in build/seq_flow (`make seq-flow`)
or in the bench's own folder under signoff, so nothing is written in the flow's installation.
It then times the routed netlist with OpenSTA once for each Liberty corner, slow and fast, each
with that corner's library alone, the extracted SPEF and the final SDC. The seq_flow bench in
signoff/tia.toml runs the script, and the rows seq_setup, seq_hold and seq_route judge the
figures it prints.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | Yosys reads the SystemVerilog through read_slang |
| CORNERS | slow fast | the flow then repairs setup against the slow library and hold against the fast one in one session |
| SLOW_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C.lib | the platform's own copy, also used by the script's STA |
| FAST_LIB_FILES | sg13g2_stdcell_fast_1p32V_m40C.lib | as above |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired with some room above zero at the fast corner |
| CORE_UTILIZATION | 25 | leaves space for the port and repair buffers |
| PLACE_DENSITY | 0.6 | |
| CTS_CLUSTER_SIZE | 8 | the Liberty fanout limit of 8 binds the clock tree as well |
| CTS_BUF_DISTANCE | 100 | |
| MAKE_TRACKS | flow/make_tracks.tcl | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the cells' own grid |
| FASTROUTE_TCL | flow/fastroute.tcl | global routing layer adjustment of 0.3 |
| NUM_CORES | 2 | set by the script |

The platform's tracks miss the cells' grid. A run of a scratch copy of the same commit without
MAKE_TRACKS and FASTROUTE_TCL took 62 s instead of 48 s, with 8 s of global and 16 s of detailed
routing against 3 s and 7 s, and needed four router iterations instead of three to reach zero DRC
errors. Its slacks were within 0.05 ns of the figures below.

## Constraints

flow/tia_seq.sdc holds the constraints for the flow and for the script's STA, which reads them
back from the flow's 6_final.sdc.

- clk is a 125 MHz (8 ns) clock from the bench.
- The 5% derate is `set_timing_derate -early 0.95` and `-late 1.05`, because the flow has no
  derate setting. The script fails if 6_final.sdc no longer carries at least that derate.
- rst_n and cnt arrive 2 ns (a quarter period) after the clock edge, driven by an sg13g2_buf_1.
  The outputs carry a 2 ns output delay and 5 fF of load, because each drives one of the kit's
  enable buffers (sg13g2_buf_2 takes 2.8 fF at the fast corner).
- pd is asynchronous and its paths are cut. It clears the sequence at once through the flops'
  clear and preset pins, and only the two-flop synchroniser samples it. After pd falls, the
  synchroniser holds every other flop at its reset value for two edges.
- rst_n is released in step with the clock, so its recovery and removal checks are timed (the
  asynchronous path group in OpenSTA).
- cnt is static while a wake runs, but it is timed as an ordinary input, without an exception.

## Figures

All figures come from `signoff sim signoff/tia.toml seq_flow --corner tt` at commit 64b35a8.

| Figure | Slow (1.08 V, 125 C) | Fast (1.32 V, -40 C) | Worst | Limit |
|---|---|---|---|---|
| Setup slack | 4.7786 ns | 5.4975 ns | 4.7786 ns | >= 0 ns |
| Hold slack | 0.2985 ns | 0.1258 ns | 0.1258 ns | >= 0 ns |

| Figure | Value |
|---|---|
| Router DRC errors | 0 |
| Antenna violations (nets) | 0 |
| Violations | 0 |
| Standard cells (without fillers) | 83 |
| Cell area | 1168.47 um2 |
| Die area | 10032 um2 |
| Flow run time, NUM_CORES 2 | 48 s wall (15 s in the flow's steps) |

The worst setup path runs from cnt[1] through the wait compare into stage_en's flop. The worst
hold path is the synchroniser's own pd_meta to pd_sync at the fast corner. `report_checks` on
the same run's outputs gave a recovery slack of 5.17 ns (slow) and a removal slack of 2.12 ns
(fast) on rst_n, and OpenSTA found every driver annotated from the SPEF at both corners. The
flow's own finish report gave 4.779 ns of setup and 0.125 ns of hold slack, in line with the
script's STA.

The script's parsing is tested by tests/seq_flow.test (in `make unit-tests`), with cases in
tests/cases/seq_flow.

## What the flow leaves out

- The flow's `make lvs` checks nothing as installed (it writes "LVS not supported" and exits 0),
  so it is not run. The routed block has no LVS.
- The flow's `make drc` is not run, because the flow's KLayout deck reports chip-level density
  rules on a block this small. The violation count is the detailed router's own DRC count plus
  the antenna checker's violating nets.
- The detailed router skips the kit's LEF58_ENCLOSURE via rules (warning DRT-0349), so via
  enclosures are not part of its DRC count.
- No typical corner is timed.
- The receiver's benches run tia_seq as RTL in d_cosim. The routed netlist is not simulated.
