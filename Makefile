SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

BUILD := build
LEAVES := tia_front tia_gain tia_buf tia_bias
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
XSCHEM_HOME := $(BUILD)/home
STIMULUS := $(BUILD)/stim/prbs7.spice
CONFIG := signoff/tia.toml

.PHONY: all netlists vvp stimulus demo test unit-tests seq-test signoff noise-shares datasheet plots clean
all: netlists vvp stimulus

# LEAF NETLISTS
netlists: $(NETLISTS)

# xschem needs a writable HOME with .xschem, and undo_type memory when many start at once
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(BUILD)/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# SEQUENCER
RTL := rtl/tia_seq.sv rtl/tia_seq_cosim.sv
IVERILOG := iverilog -g2012

vvp: $(BUILD)/tia_seq_cosim.vvp

$(BUILD)/tia_seq_cosim.vvp: $(RTL)
	@mkdir -p $(BUILD)
	$(IVERILOG) -o $@ -s tia_seq_cosim $(RTL)

$(BUILD)/seq_tb.vvp: rtl/tia_seq.sv tb/seq_tb.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -o $@ -s seq_tb $^

# STIMULUS
stimulus: $(STIMULUS)

$(STIMULUS): tools/stimulus.tcl tools/prbs.tcl
	@mkdir -p $(dir $@)
	tclsh tools/stimulus.tcl $@

# RUNS
# whole receiver at typical, woken by its sequencer, PRBS7 at 5 and 50 uA
demo: all
	signoff sim $(CONFIG) prbs --corner tt --at iavg=5e-6,50e-6

unit-tests:
	tclsh tests/eye.test
	tclsh tests/stimulus.test
	tclsh tests/measures.test
	tclsh tests/noise_shares.test

seq-test: $(BUILD)/seq_tb.vvp
	vvp -n $(BUILD)/seq_tb.vvp | tee $(BUILD)/seq_tb.log
	grep -qx 'failures = 0' $(BUILD)/seq_tb.log
	grep -qx 'unknowns = 0' $(BUILD)/seq_tb.log

# only SIGNOFF PASS is signed off; OPEN means that every miss is in signoff/pending
signoff: all
	signoff run $(CONFIG) | tee $(BUILD)/signoff.log
	tail -n 1 $(BUILD)/signoff.log | grep -qE '^SIGNOFF (PASS|OPEN)'

test: all
	@passed=0; failed=0; \
	for target in unit-tests seq-test signoff; do \
	  if $(MAKE) --no-print-directory $$target; then passed=$$((passed + 1)); \
	  else failed=$$((failed + 1)); echo "test target $$target failed"; fi; \
	done; \
	echo "test: $$passed passed, $$failed failed"; \
	test $$failed -eq 0

# NOISE SHARES
# input-referred share of every device and group at one corner and 5 uA, from the noise bench's summary
CORNER ?= tt
noise-shares: all
	signoff sim $(CONFIG) noise --corner $(CORNER) --at iavg=5e-6 --samples 0
	tclsh tools/noise_shares.tcl $(BUILD)/signoff/tia.sim.noise/spec/noise/$(CORNER)_iavg_5e-06/noise_shares.txt 30

# DATASHEET
# both read the last sign-off run; RUN names it, for example RUN="signoff run signoff/tia.toml at commit 441eee0"
datasheet:
	tclsh tools/datasheet.tcl $(BUILD)/signoff/tia/spec/values.csv doc/results.md "$(RUN)"

plots:
	tclsh tools/plots.tcl $(BUILD)/signoff/tia/spec doc/plots

clean:
	rm -rf $(BUILD)
