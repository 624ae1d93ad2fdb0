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

export PDK PDK_ROOT

.PHONY: all cells clean

all: cells ctrl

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
# Tests
# ----------------------------------------------------------------------------

.PHONY: test

test:
	python3 -m pytest -q tests

# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------
# d_cosim runs the compiled image through ivlng, so the module itself is the
# top level. seq-check needs the seq_check bench in signoff/sikrail.toml.

.PHONY: ctrl seq-check

ctrl: $(BUILD)/ctrl/sikrail_ctrl.vvp

$(BUILD)/ctrl/sikrail_ctrl.vvp: rtl/sikrail_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s sikrail_ctrl -o $@ $<

seq-check: ctrl
	signoff sim runs/sikrail_runs.toml seq_check --corner tt

# ----------------------------------------------------------------------------
# Level shifter and string checks
# ----------------------------------------------------------------------------
# Short decks for the two leaf cells, outside the sign-off rows.

CELL_CHECK_CONFIG  := runs/sikrail_runs.toml
CELL_CHECK_CORNERS := tt ss_cold ff_hot
CELL_CHECK_CELLS   := $(BUILD)/cells/sikrail_lshift.spice \
                      $(BUILD)/cells/sikrail_fbstring.spice

.PHONY: lshift-check fbstring-check

lshift-check: $(CELL_CHECK_CELLS)
	for corner in $(CELL_CHECK_CORNERS); do \
	  signoff sim $(CELL_CHECK_CONFIG) lshift_check --corner $$corner || exit 1; \
	done

fbstring-check: $(CELL_CHECK_CELLS)
	for corner in $(CELL_CHECK_CORNERS); do \
	  signoff sim $(CELL_CHECK_CONFIG) fbstring_check --corner $$corner || exit 1; \
	done

# ----------------------------------------------------------------------------
# Sign-off and checks
# ----------------------------------------------------------------------------
# signoff exits 1 on FAIL and 2 on ERROR, and 0 on OPEN or PASS.

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: signoff function gain startup check

signoff: cells ctrl
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

function: cells ctrl
	signoff sim signoff/sikrail.toml function --corner tt

gain: cells
	signoff sim signoff/sikrail.toml gain --corner tt

startup: cells
	signoff sim signoff/sikrail.toml startup --corner tt

check: signoff test

# ----------------------------------------------------------------------------
# Design-review runs
# ----------------------------------------------------------------------------
# Recorded runs outside sign-off. Their results are kept in
# doc/design_review.rst.

RUNS := runs/sikrail_runs.toml

.PHONY: review-gm review-noise review-wake-gain8

# A missed row does not stop the other runs of a target, but still fails it.

review-gm: cells
	status=0; \
	for supply in 3.0 3.3 3.6; do \
	  signoff sim $(RUNS) gm --corner tt --at vdd=$$supply || status=1; \
	done; \
	for corner in ss_cold ff_hot; do \
	  signoff sim $(RUNS) gm --corner $$corner || status=1; \
	done; \
	exit $$status

review-noise: cells
	status=0; \
	for corner in tt ss_hot ff_hot; do \
	  signoff sim $(RUNS) noise_shares --corner $$corner || status=1; \
	done; \
	exit $$status

review-wake-gain8: cells ctrl
	status=0; \
	for corner in tt ss_hot; do \
	  signoff sim $(RUNS) wake_gain8 --corner $$corner || status=1; \
	done; \
	exit $$status
