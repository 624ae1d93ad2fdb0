# ============================================================================
# Makefile  -  Sikrail build, benches and tests
# ============================================================================

PDK          := ihp-sg13g2
XSCHEMRC     := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD        := build
CELLS        := sikrail_bias sikrail_input sikrail_summing sikrail_output \
                sikrail_fbstring sikrail_lshift
NETLISTS     := $(CELLS:%=$(BUILD)/cells/%.spice)
LVS_NETLISTS := $(CELLS:%=$(BUILD)/lvs/%.spice)

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must point at the process kits)
endif

PYTHON_EXE ?= python3

export PDK PDK_ROOT

.PHONY: all cells clean inputs

all: inputs

# Every target that runs a bench builds all that the configurations name
# (leaf cells, the sequencer's image, the GDS of each drawn cell), because
# signoff stops on a missing file before it runs anything.

inputs: cells ctrl layout

# ----------------------------------------------------------------------------
# Leaf cells, netlisted from xschem
# ----------------------------------------------------------------------------
# xschem needs its own folder under HOME, and a memory undo buffer to run
# several netlisters at once.

XSCHEM = HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x -r --rcfile $(XSCHEMRC)

cells: $(NETLISTS) $(LVS_NETLISTS)

$(BUILD)/home/.xschem:
	mkdir -p $@

$(BUILD)/cells/%.spice: cells/%.sch | $(BUILD)/home/.xschem
	mkdir -p $(dir $@)
	$(XSCHEM) -o $(dir $@) -N $(notdir $@) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $< > $@.log 2>&1
	grep -q '^\.subckt $*' $@

$(BUILD)/lvs/%.spice: cells/%.sch | $(BUILD)/home/.xschem
	mkdir -p $(dir $@)
	$(XSCHEM) -o $(dir $@) -N $(notdir $@) \
	  --tcl 'set top_is_subckt 1; set lvs_netlist 1; set lvs_ignore 1; set undo_type memory' \
	  $< > $@.log 2>&1
	grep -q '^\.subckt $*' $@

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Drawn cells
# ----------------------------------------------------------------------------
# Magic writes its own files into the folder it runs in, so it runs in
# build/gds. It stops without a GDS on a script error, so the old GDS is
# removed first. Magic writes the same layers for rhigh and rppd and leaves
# EXTBlock and nSD off both; draw_layout.tcl lists each resistor body with
# its type beside the GDS, and resistor_layers.py adds the layers. The LEF
# abstract comes from the same Magic run.

MAGICRC      := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_CELLS := sikrail_summing sikrail_input sikrail_output sikrail_fbstring sikrail_bias sikrail_lshift
LAYOUT_GDS   := $(LAYOUT_CELLS:%=$(BUILD)/gds/%.gds)
LAYOUT_LEF   := $(LAYOUT_CELLS:%=$(BUILD)/lef/%.lef)

.PHONY: layout rule-check layout-plot

layout: $(LAYOUT_GDS) $(LAYOUT_LEF)

$(BUILD)/gds/%.gds: layout/draw_layout.tcl layout/resistor_layers.py
	mkdir -p $(dir $@) $(BUILD)/lef
	rm -f $@ $(BUILD)/gds/$*.resistors $(BUILD)/lef/$*.lef
	cd $(dir $@) && LAYOUT_CELL=$* LAYOUT_DIR=. LEF_DIR=$(abspath $(BUILD)/lef) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1
	test -s $@
	$(PYTHON_EXE) layout/resistor_layers.py $@ --bodies $(BUILD)/gds/$*.resistors

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds
	test -s $@

# LU.b and the wide-metal spacing rules, measured apart from the kit's deck

rule-check: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/rule_check.py $^

layout-plot: $(LAYOUT_GDS)
	for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON_EXE) layout/plot_layout.py $(BUILD)/gds/$$cell.gds \
	    doc/plots/$${cell}_layout.png || exit 1; \
	done

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

.PHONY: test

test:
	python3 -m pytest -q tests

# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------
# d_cosim runs the compiled image through ivlng, so the module itself is the
# top level.

.PHONY: ctrl seq-check

ctrl: $(BUILD)/ctrl/sikrail_ctrl.vvp

$(BUILD)/ctrl/sikrail_ctrl.vvp: rtl/sikrail_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s sikrail_ctrl -o $@ $<

seq-check: inputs
	signoff sim runs/sikrail_runs.toml seq_check --corner tt

# The sequencer's Icarus benches by hand, as the ctrl_tb and ctrl_reset
# benches of signoff/sikrail.toml run them. Only a signoff run can write the
# model's parameter file, because its block runs need the corner's header,
# so ctrl-tb takes the one of the last signoff run or ctrl_tb or model
# bench at tt, with that file's supply.

MODEL_PARAMS ?= $(firstword $(wildcard \
                  $(BUILD)/signoff/sikrail/spec/ctrl_tb/tt/model_params.txt \
                  $(BUILD)/signoff/sikrail.sim.ctrl_tb/spec/ctrl_tb/tt/model_params.txt \
                  $(BUILD)/signoff/sikrail.sim.model/spec/model/tt/model_params.txt))

.PHONY: ctrl-tb ctrl-reset

ctrl-tb:
	@test -n "$(MODEL_PARAMS)" || { echo "ctrl-tb: no model_params.txt, run" \
	  "signoff sim signoff/sikrail.toml ctrl_tb --corner tt first"; exit 1; }
	SIGNOFF_VDD=$$(awk '$$1 == "vdd" { print $$2 }' $(MODEL_PARAMS)) \
	  MODEL_PARAMS=$(MODEL_PARAMS) scripts/ctrl_bench.sh tb $(BUILD)/ctrl

ctrl-reset:
	scripts/ctrl_bench.sh reset $(BUILD)/ctrl

# ----------------------------------------------------------------------------
# Sequencer layout
# ----------------------------------------------------------------------------
# The stock OpenROAD flow into build/flow, up to the final reports. The
# ctrl_flow bench runs the same script in its own folder.

.PHONY: ctrl-flow

ctrl-flow:
	$(PYTHON_EXE) scripts/ctrl_flow.py

# ----------------------------------------------------------------------------
# Level shifter and string checks
# ----------------------------------------------------------------------------
# Short decks for the two leaf cells, outside the sign-off rows.

CELL_CHECK_CONFIG  := runs/sikrail_runs.toml
CELL_CHECK_CORNERS := tt ss_cold ff_hot

.PHONY: lshift-check fbstring-check

lshift-check: inputs
	for corner in $(CELL_CHECK_CORNERS); do \
	  signoff sim $(CELL_CHECK_CONFIG) lshift_check --corner $$corner || exit 1; \
	done

fbstring-check: inputs
	for corner in $(CELL_CHECK_CORNERS); do \
	  signoff sim $(CELL_CHECK_CONFIG) fbstring_check --corner $$corner || exit 1; \
	done

# ----------------------------------------------------------------------------
# Sign-off and checks
# ----------------------------------------------------------------------------
# signoff exits 1 on FAIL and 2 on ERROR, and 0 on OPEN or PASS.

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: signoff function gain startup check

# The drawn cells' configurations take turns in DRAWN_LANES lanes of one job
# each, beside the macro's, which takes the rest of SIGNOFF_CORES. Its
# ctrl_flow bench runs OpenROAD on one thread, so no more than SIGNOFF_CORES
# processes run at once, however many cells are drawn. Below six cores
# there is one lane, and the macro's configuration keeps at least one job.
# Each configuration logs to its own file, printed once all have ended, and
# the worst exit status is kept.

SIGNOFF_CORES ?= $(shell nproc)
DRAWN_LANES   ?= $(shell [ $(SIGNOFF_CORES) -ge 6 ] && echo 2 || echo 1)
MACRO_CONFIG  := signoff/sikrail.toml
DRAWN_CONFIGS := $(filter-out $(MACRO_CONFIG),$(CONFIGS))
MACRO_JOBS    := $(shell jobs=$$(( $(SIGNOFF_CORES) - $(DRAWN_LANES) )); \
                   [ $$jobs -ge 1 ] && echo $$jobs || echo 1)

signoff: inputs
	@mkdir -p $(BUILD)/logs
	@rm -f $(BUILD)/logs/*.status
	@run() { \
	  name=$$(basename $$2 .toml); \
	  signoff run -j $$1 $$2 > $(BUILD)/logs/$$name.log 2>&1; \
	  echo $$? > $(BUILD)/logs/$$name.status; \
	}; \
	run $(MACRO_JOBS) $(MACRO_CONFIG) & \
	for lane in $$(seq $(DRAWN_LANES)); do \
	  ( index=0; \
	    for config in $(DRAWN_CONFIGS); do \
	      index=$$((index + 1)); \
	      if [ $$((index % $(DRAWN_LANES))) -eq $$((lane % $(DRAWN_LANES))) ]; then \
	        run 1 $$config; \
	      fi; \
	    done ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat $(BUILD)/logs/$$name.log; \
	  code=$$(cat $(BUILD)/logs/$$name.status 2>/dev/null || echo 2); \
	  [ "$$code" -gt "$$status" ] && status=$$code; \
	done; \
	exit $$status

function: inputs
	signoff sim signoff/sikrail.toml function --corner tt

gain: inputs
	signoff sim signoff/sikrail.toml gain --corner tt

startup: inputs
	signoff sim signoff/sikrail.toml startup --corner tt

check: signoff test rule-check

# ----------------------------------------------------------------------------
# Design-review runs
# ----------------------------------------------------------------------------
# Recorded runs outside sign-off. Their results are kept in
# doc/design_review.rst.

RUNS := runs/sikrail_runs.toml

.PHONY: review-gm review-noise review-wake-gain8 review-crossings review-noise-device review-lead-cap \
        review-tg-width review-schematic review-settling review-psrr

# A missed row does not stop the other runs of a target, but still fails it.

# Crossings that the ranges allow: slow and cold at 3.6 V, fast and hot at
# 3.0 V, and the passives against the transistors (corners of the runs
# configuration).

SUPPLY_CROSSINGS  := "ss_cold --at vdd=3.6" "ff_hot --at vdd=3.0"
PASSIVE_CROSSINGS := ss_bcs_hot ff_wcs_cold

# The five corners, tt at both supply ends, and the two supply crossings.
# Runs of one bench share a folder, so they go one after another.

GM_CASES := tt ss_cold ss_hot ff_cold ff_hot "tt --at vdd=3.0" "tt --at vdd=3.6" \
            $(SUPPLY_CROSSINGS)

review-gm: inputs
	status=0; \
	for case in $(GM_CASES); do \
	  signoff sim $(RUNS) gm --corner $$case || status=1; \
	done; \
	exit $$status

# Each gain's worst point at both hot corners, as the noise bench finds them

NOISE_CASES := "ss_hot --at gain=1 --at inp=2.85" "ss_hot --at gain=2 --at inp=1.15" \
               "ss_hot --at gain=4 --at inp=0.7"  "ss_hot --at gain=8 --at inp=0.35" \
               "ff_hot --at gain=1 --at inp=3.45" "ff_hot --at gain=2 --at inp=1.7" \
               "ff_hot --at gain=4 --at inp=0.85" "ff_hot --at gain=8 --at inp=0.4"

review-noise: inputs
	status=0; \
	for case in $(NOISE_CASES); do \
	  signoff sim $(RUNS) noise_shares --corner $$case \
	    --out $(BUILD)/review-noise/$$(echo $$case | tr -d ' -' | tr '=' '_') || status=1; \
	done; \
	exit $$status

review-wake-gain8: inputs
	status=0; \
	for corner in tt ss_hot; do \
	  signoff sim $(RUNS) wake_gain8 --corner $$corner || status=1; \
	done; \
	exit $$status

review-noise-device: inputs
	signoff sim $(RUNS) noise_device --corner tt

review-lead-cap: inputs
	signoff sim $(RUNS) lead_cap --corner ff_cold

review-tg-width: inputs
	status=0; \
	for corner in ss_cold ss_hot; do \
	  signoff sim $(RUNS) tg_width --corner $$corner || status=1; \
	done; \
	exit $$status

# Full-scale step settling and PSRR from VDD at gains 1 and 8, as the ADC
# behind the buffer sees them

ADC_CORNERS := tt ss_hot

review-settling: inputs
	status=0; \
	for corner in $(ADC_CORNERS); do \
	  signoff sim $(RUNS) settling --corner $$corner \
	    --out $(BUILD)/review-settling/$$corner || status=1; \
	done; \
	exit $$status

review-psrr: inputs
	status=0; \
	for corner in $(ADC_CORNERS); do \
	  signoff sim $(RUNS) psrr --corner $$corner \
	    --out $(BUILD)/review-psrr/$$corner || status=1; \
	done; \
	exit $$status

# The rows that move with device sizes (gm, loop, loops, noise, thd) and the
# level shifter's and string's own checks at every crossing, each crossing
# in a folder of its own

CROSSING_BENCHES := gm loop loops noise thd lshift_check fbstring_check
CROSSING_JOBS    ?= 4

review-crossings: inputs
	status=0; \
	for crossing in $(SUPPLY_CROSSINGS) $(PASSIVE_CROSSINGS); do \
	  signoff sim -j $(CROSSING_JOBS) $(RUNS) $(CROSSING_BENCHES) --corner $$crossing \
	    --out $(BUILD)/review-crossings/$$(echo $$crossing | tr -d ' -' | tr '=' '_') || status=1; \
	done; \
	exit $$status

# Every analog row of the macro at its own corners and samples with every
# cell as schematic, to read beside signoff/sikrail.toml's run on the
# extracted cells. The sequencer's rows see no layout and are left out.

ANALOG_BENCHES := gm loop loops thd noise wakeup function startup gain powerdown quiescent \
                  cmrr offset model
REVIEW_JOBS    ?= 2

review-schematic: inputs
	signoff sim -j $(REVIEW_JOBS) $(MACRO_CONFIG) $(ANALOG_BENCHES) --schematic \
	  --out $(BUILD)/review-schematic

# ----------------------------------------------------------------------------
# Datasheet curves
# ----------------------------------------------------------------------------
# Drawn from the bench folders of the last signoff run of
# signoff/sikrail.toml. Needs matplotlib from PyPI.

.PHONY: plots

plots:
	python3 scripts/plot_datasheet.py

# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------
# Long runs of the real-number model, alone or around the sequencer, kept as
# records outside sign-off. A figure that breaks a limit is printed as MISS
# and written to the CSV, and the target still exits 0, because the records
# are kept whatever they show. A failed run or measurement fails the target.
# The parameter files come from the model bench, one corner at a time. Its
# own row may miss and the parameters are still kept, so its exit status is
# not checked, only its parameter file.

MODEL         := $(BUILD)/model
MODEL_CASES   := tt tt_3v0 tt_3v6 ss_hot ff_hot
MODEL_PARAMS  := $(MODEL_CASES:%=$(MODEL)/%/model_params.txt)
MODEL_RECORDS := python3 model/model_records.py
MODEL_INPUTS  := $(NETLISTS) $(LAYOUT_GDS) $(wildcard spice/*.spice) \
                 benches/model_blocks.sp benches/model_wake.sp \
                 rtl/sikrail_model.sv model/sikrail_model.py

model_corner_tt     := tt
model_corner_tt_3v0 := tt --at vdd=3.0
model_corner_tt_3v6 := tt --at vdd=3.6
model_corner_ss_hot := ss_hot
model_corner_ff_hot := ff_hot

model_case = $(foreach case,$(1),--case $(case)=$(MODEL)/$(case)/model_params.txt)

.PHONY: model-params model-sfdr model-settling model-wake
.SECONDARY: $(MODEL_PARAMS) $(MODEL)/thd/thd.log

model-params: $(MODEL_PARAMS)

$(MODEL)/%/model_params.txt: $(MODEL_INPUTS) | inputs
	mkdir -p $(dir $@)
	rm -f $@
	-signoff sim signoff/sikrail.toml model --corner $(model_corner_$*) \
	  --out $(MODEL)/$*/run > $(MODEL)/$*/model.log 2>&1
	cat $(MODEL)/$*/model.log
	cp $(MODEL)/$*/run/spec/model/*/model_params.txt $@

# The transistors' THD point, read from the thd bench's folder

$(MODEL)/thd/thd.log: $(NETLISTS) $(LAYOUT_GDS) $(wildcard spice/*.spice) benches/thd.sp | inputs
	mkdir -p $(dir $@)
	-signoff sim signoff/sikrail.toml thd --corner tt --out $(MODEL)/thd/run > $@ 2>&1
	cat $@

model-sfdr: $(MODEL)/tt/model_params.txt $(MODEL)/thd/thd.log
	$(MODEL_RECORDS) sfdr $(call model_case,tt) --thd-run $(MODEL)/thd/run \
	  --folder $(MODEL)/sfdr --csv $(MODEL)/model_sfdr.csv --plot doc/plots/model_sfdr.png

model-settling: $(MODEL_PARAMS) rtl/sikrail_ctrl.sv
	$(MODEL_RECORDS) settling $(call model_case,$(MODEL_CASES)) \
	  --folder $(MODEL)/settling --csv $(MODEL)/model_settling.csv

model-wake: $(MODEL_PARAMS) rtl/sikrail_ctrl.sv
	$(MODEL_RECORDS) wake $(call model_case,$(MODEL_CASES)) \
	  --folder $(MODEL)/wake --csv $(MODEL)/model_wake.csv --plot doc/plots/model_wake.png
