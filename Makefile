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

.PHONY: all netlists layout layout-plot antenna vvp stimulus model eye-long demo test unit-tests seq-test seq-flow signoff noise-shares wake-phase datasheet plots sheets clean
all: netlists layout vvp stimulus model

# LEAF NETLISTS
netlists: $(NETLISTS)

# xschem needs a writable HOME with .xschem, and undo_type memory when many start at once
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(BUILD)/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# LAYOUT
# Magic draws the input stage from the kit's generators; a second Magic session with the kit's
# GDS layer set adds EXTBlock over the rppd bodies and the port labels in a top cell of its own.
MAGIC := magic -dnull -noconsole
LAYOUT := $(BUILD)/layout/tia_front.gds

layout: $(LAYOUT)

$(LAYOUT): layout/tia_front.tcl layout/gds_finish.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/*.mag $(BUILD)/layout/*.gds
	cd $(BUILD)/layout && $(MAGIC) -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  $(abspath layout/tia_front.tcl) > draw.log 2>&1
	@test -s $(BUILD)/layout/tia_front_drawn.gds || { echo "Magic drew no layout, see $(BUILD)/layout/draw.log"; exit 1; }
	cd $(BUILD)/layout && $(MAGIC) -T $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-GDS.tech \
	  $(abspath layout/gds_finish.tcl) > finish.log 2>&1
	@test -s $@ || { echo "Magic wrote no top cell, see $(BUILD)/layout/finish.log"; exit 1; }

# ANTENNAS
# signoff leaves antennas out on drawn blocks, so the kit's antenna deck runs here on every cell
# that a layout/tia_*.tcl script draws, one thread each. A cell joins with its layout rule above.
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/tia_*.tcl))

antenna: $(DRAWN:%=$(BUILD)/layout/%.gds)
	@failed=0; \
	for cell in $(DRAWN); do \
	  tclsh tools/antenna.tcl $(BUILD)/layout/$$cell.gds $$cell $(BUILD)/antenna/$$cell || failed=1; \
	done; \
	test $$failed -eq 0

# generates doc/plots/layout_tia_front.png from the drawn cell; the PNG is committed
layout-plot: $(LAYOUT)
	cd $(BUILD)/layout && xvfb-run -a magic -d XR -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(abspath layout/plot.tcl) > plot.log 2>&1
	@test -s $(BUILD)/layout/tia_front.pnm || { echo "Magic wrote no plot, see $(BUILD)/layout/plot.log"; exit 1; }
	convert $(BUILD)/layout/tia_front.pnm -trim +repage -resize 320x -colors 32 -strip \
	  -define png:exclude-chunks=date,time PNG8:doc/plots/layout_tia_front.png

# SEQUENCER
RTL := rtl/tia_seq.sv rtl/tia_seq_cosim.sv
IVERILOG := iverilog -g2012

vvp: $(BUILD)/tia_seq_cosim.vvp

$(BUILD)/tia_seq_cosim.vvp: $(RTL)
	@mkdir -p $(BUILD)
	$(IVERILOG) -o $@ -s tia_seq_cosim $(RTL)

# STIMULUS
stimulus: $(STIMULUS)

$(STIMULUS): tools/stimulus.tcl tools/prbs.tcl
	@mkdir -p $(dir $@)
	tclsh tools/stimulus.tcl $@

# BEHAVIOURAL MODEL
# model/tia.va compiled by OpenVAF for ngspice (pre_osdi); the model bench of signoff/tia.toml loads it
MODEL := $(BUILD)/model/tia.osdi

model: $(MODEL)

$(MODEL): model/tia.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@
	@test -s $@ || { echo "OpenVAF wrote no $@"; exit 1; }

# LONG EYES OF THE MODEL (outside CI)
# PRBS7 and PRBS15 at 5 and 50 uA at every corner, each fitted at its corner in the same run,
# beside the time of the transistors' prbs bench; writes doc/notes/long-eyes.md and the tt eyes to doc/plots
EYE_LONG := $(BUILD)/eye_long

eye-long: all
	@mkdir -p $(EYE_LONG)
	run="commit $$(git rev-parse --short HEAD)"; \
	git diff --quiet HEAD || run="$$run with uncommitted changes"; \
	echo "$$run" > $(EYE_LONG)/run
	signoff sim model/eye_long.toml eye_long --samples 0 -j 3 --out $(EYE_LONG)/signoff | tee $(EYE_LONG)/eyes.log
	@! grep -q 'exited with' $(EYE_LONG)/eyes.log
	start=$$(date +%s%N); \
	signoff sim $(CONFIG) prbs --corner tt --at iavg=5e-6 --samples 0 --out $(EYE_LONG)/prbs | tee $(EYE_LONG)/prbs.log; \
	echo "$$(( $$(date +%s%N) - start ))e-9" > $(EYE_LONG)/prbs_seconds
	tclsh model/eye_report.tcl $(EYE_LONG)/signoff/spec/eye_long $$(cat $(EYE_LONG)/prbs_seconds) \
	  $(EYE_LONG)/prbs.log "$$(cat $(EYE_LONG)/run)" doc/notes/long-eyes.md

# RUNS
# whole receiver at typical, woken by its sequencer, PRBS7 at 5 and 50 uA
demo: all
	signoff sim $(CONFIG) prbs --corner tt --at iavg=5e-6,50e-6

# every tests/*.test, each run even when an earlier one fails
TESTS := $(wildcard tests/*.test)

unit-tests: $(MODEL)
	@failed=0; \
	for test in $(TESTS); do \
	  tclsh $$test || { echo "unit-tests: $$test failed"; failed=1; }; \
	done; \
	test $$failed -eq 0

# the sign-off's seq_sim bench, run on its own
seq-test:
	@mkdir -p $(BUILD)/seq_sim
	SIGNOFF_DIR=$(BUILD)/seq_sim tclsh tb/seq_sim.tcl | tee $(BUILD)/seq_sim.log
	grep -qx 'failures = 0' $(BUILD)/seq_sim.log
	grep -qx 'unknowns = 0' $(BUILD)/seq_sim.log

# tia_seq through the kit's stock OpenROAD flow in build/seq_flow, timed at slow and fast
seq-flow:
	tclsh flow/seq_flow.tcl

# Every configuration in signoff/ is run, except the files that another one includes (the
# locked limits), read from their include lines. Only SIGNOFF PASS is signed off, and OPEN
# means that every miss is in signoff/pending.
INCLUDED := $(patsubst ./%,%,$(shell sed -n 's/^include *= *//p' signoff/*.toml | grep -o '"[^"]*"' | tr -d '"'))
CONFIGS := $(filter-out $(INCLUDED),$(wildcard signoff/*.toml))

signoff: all
	@test -n "$(CONFIGS)" || { echo "signoff: no configuration in signoff/"; exit 1; }
	@failed=0; \
	for config in $(CONFIGS); do \
	  log=$(BUILD)/signoff_$$(basename $$config .toml).log; \
	  signoff run $$config | tee $$log || true; \
	  tail -n 1 $$log | grep -qE '^SIGNOFF (PASS|OPEN)' || { echo "signoff: $$config not signed off or open"; failed=1; }; \
	done; \
	test $$failed -eq 0

test: all
	@passed=0; failed=0; \
	for target in unit-tests seq-test antenna signoff; do \
	  if $(MAKE) --no-print-directory $$target; then passed=$$((passed + 1)); \
	  else failed=$$((failed + 1)); echo "test target $$target failed"; fi; \
	done; \
	echo "test: $$passed passed, $$failed failed"; \
	test $$failed -eq 0

# NOISE SHARES
# input-referred share of every device and group at one corner and 5 uA, from the noise bench's summary.
# The extracted core numbers its devices, so the shares are taken on the schematic, where every
# device keeps its name and group.
CORNER ?= tt
# signoff sim exits 1 while the noise row is missed, so its status is not taken; a run that
# wrote no summary fails in noise_shares.tcl
noise-shares: all
	rm -f $(BUILD)/signoff/tia.sim.noise/spec/noise/$(CORNER)_iavg_5e-06/noise_shares.txt
	-signoff sim $(CONFIG) noise --corner $(CORNER) --at iavg=5e-6 --samples 0 --schematic
	tclsh tools/noise_shares.tcl $(BUILD)/signoff/tia.sim.noise/spec/noise/$(CORNER)_iavg_5e-06/noise_shares.txt 30

# WAKE PHASE SWEEP (outside CI)
# pd falls at 16 phases over one clock period (the wake bench's own is just after the edge at
# 97.05 ns), at 5 uA and cnt 0 and 15. The table lists the worst settle and ready margin.
# signoff sim exits non-zero here because the vin_sleep row, written for 50 uA, reads a 5 uA
# figure, so the settle and ready rows are checked for instead.
PHASE_CORNERS ?= ss_hot,ss_cold
JOBS ?= 2
PHASES := 97.1e-9,97.6e-9,98.1e-9,98.6e-9,99.1e-9,99.6e-9,100.1e-9,100.6e-9,101.1e-9,101.6e-9,102.1e-9,102.6e-9,103.1e-9,103.6e-9,104.1e-9,104.6e-9

wake-phase: all
	signoff sim $(CONFIG) wake --corner $(PHASE_CORNERS) --at iavg=5e-6 --at cnt=0,15 \
	  --at tpd=$(PHASES) --samples 0 -j $(JOBS) --out $(BUILD)/wake_phase | tee $(BUILD)/wake_phase.log || true
	@! grep -q 'exited with' $(BUILD)/wake_phase.log
	@grep -q '^row settle_5ua, met' $(BUILD)/wake_phase.log || { echo "wake-phase: settle_5ua missed or not measured"; exit 1; }
	@grep -q '^row ready_after_settle, met' $(BUILD)/wake_phase.log || { echo "wake-phase: ready_after_settle missed or not measured"; exit 1; }
	grep -E '^\| (Row|pd falling|ready rises)' $(BUILD)/wake_phase/spec/table.md

# DATASHEET
# both read the last sign-off run; RUN names it, for example RUN="the sign-off run of .ci/run at commit 441eee0"
datasheet:
	tclsh tools/datasheet.tcl tools/datasheet.md.in doc/datasheet.md doc/results.md "$(RUN)" signoff/pending \
	  signoff/tia.toml $(BUILD)/signoff/tia/spec/values.csv \
	  signoff/tia_front.toml $(BUILD)/signoff/tia_front/spec/values.csv

plots:
	tclsh tools/plots.tcl $(BUILD)/signoff/tia/spec doc/plots

# SHEET PICTURES
# generates doc/plots/sheet_<cell>.png from each leaf sheet; the PNGs are committed
SHEET_PNGS := $(LEAVES:%=doc/plots/sheet_%.png)

sheets: $(SHEET_PNGS)

# ImageMagick's own SVG reader nests every class reference and stops drawing a large sheet
# part way, so the awk step writes each style inline. The kit's resistor symbols print their
# value formula unevaluated in this xschem, as does its MIM capacitor when the sizes carry a
# unit suffix (CN in tia_bias). Those texts are left out of the picture.
doc/plots/sheet_%.png: xschem/%.sch xschem/xschemrc
	@mkdir -p $(BUILD)/sheets $(XSCHEM_HOME)/.xschem
	@rm -f $(BUILD)/sheets/$*.svg
	HOME=$(abspath $(XSCHEM_HOME)) xschem --no_x -q --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command 'xschem print svg $(abspath $(BUILD)/sheets/$*.svg) 1600 4000' $<
	@test -s $(BUILD)/sheets/$*.svg || { echo "xschem wrote no picture for $<"; exit 1; }
	awk '/^\.l[0-9]+\{$$/ { name = substr($$0, 2, length($$0) - 2); css = ""; next } \
	  name != "" && /^\}/ { style[name] = css; name = ""; next } \
	  name != "" { sub(/^ +/, ""); css = css $$0 " "; next } \
	  />R=expr_eng\(/ || />C=\{/ { next } \
	  match($$0, / class="l[0-9]+"/) { \
	    key = substr($$0, RSTART + 8, RLENGTH - 9); \
	    $$0 = substr($$0, 1, RSTART - 1) " style=\"" style[key] "\"" substr($$0, RSTART + RLENGTH); \
	    sub(/" style="/, "") } \
	  { print }' $(BUILD)/sheets/$*.svg > $(BUILD)/sheets/$*.inline.svg
	convert -font DejaVu-Sans -density 96 $(BUILD)/sheets/$*.inline.svg -trim +repage \
	  -bordercolor white -border 20 -resize '1600x>' -colors 32 -strip \
	  -define png:exclude-chunks=date,time PNG8:$@

clean:
	rm -rf $(BUILD)
