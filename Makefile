# ============================================================================
# Makefile  Dahlix build, benches and sign-off
# ============================================================================

PYTHON  ?= python3
NGSPICE ?= ngspice
VLNGGEN ?= $(shell dirname $$(dirname $$(command -v $(NGSPICE))))/share/ngspice/scripts/vlnggen

RTL       = rtl/dahlix_clock_gate.sv rtl/dahlix_ctrl.sv rtl/dahlix_cosim.sv
COSIM_DIR = build/cosim
COSIM     = $(COSIM_DIR)/dahlix_cosim.so
CONFIGS   = $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps cosim layout flow logic run test pytest signoff pending tables lint review crossings offset_draws datasheet clean

all: cosim layout

# ----------------------------------------------------------------------------
# Controller model for d_cosim
# ----------------------------------------------------------------------------

# vlnggen compiles the objects but stops short of the shared library on this
# ngspice, so the library is linked here from its objects.
$(COSIM): $(RTL)
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) -b $(VLNGGEN) -- --top-module dahlix_cosim \
		$(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1
	cd $(COSIM_DIR) && g++ --shared _obj_dir/verilator_shim.o _obj_dir/verilated.o \
		_obj_dir/verilated_threads.o _obj_dir/Vlng__ALL.a -pthread -lpthread -o dahlix_cosim.so
	test -s $(COSIM)

cosim: $(COSIM)

lint:
	verilator --lint-only -Wall --top-module dahlix_cosim $(RTL)

# ----------------------------------------------------------------------------
# Drawn ladder
# ----------------------------------------------------------------------------

LADDER_GDS = build/gds/dahlix_ladder.gds

$(LADDER_GDS): layout/dahlix_ladder.py cells/dahlix_ladder.spice
	$(PYTHON) layout/dahlix_ladder.py --output $@

layout: $(LADDER_GDS)

# ----------------------------------------------------------------------------
# Controller through the OpenROAD flow
# ----------------------------------------------------------------------------

FLOW_NETLIST = build/flow/dahlix_ctrl.spice
FLOW_FILES   = flow/config.mk flow/constraint.sdc flow/flow.sh flow/timing.tcl flow/netlist.py

# The netlist is written last, so a failed run leaves no target behind.
$(FLOW_NETLIST): rtl/dahlix_clock_gate.sv rtl/dahlix_ctrl.sv $(FLOW_FILES)
	flow/flow.sh

flow: $(FLOW_NETLIST)

# ----------------------------------------------------------------------------
# Controller testbenches in Icarus
# ----------------------------------------------------------------------------

logic:
	$(PYTHON) -m tb.run_bench logic
	$(PYTHON) -m tb.run_bench logic_reset

# ----------------------------------------------------------------------------
# Main job: the staircase at the typical corner
# ----------------------------------------------------------------------------

run: cosim layout
	signoff sim signoff/dahlix.toml staircase --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps cosim layout lint pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout flow
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Review runs: block testbenches at every corner and seeded mismatch runs
# ----------------------------------------------------------------------------

REVIEW_DIR     = build/review
REVIEW_BENCHES = bias_dc bias_loop bias_wake ladder_dc mirror_dc track_step input_loop \
                 held_noise held_coupling comparator_cycle
CORNERS        = tt ss_cold ff_hot
JOBS          ?= 2

# One logged run: configuration, bench, corner, extra options, log name. Every
# run is logged with its exit status, so misses are recorded as well.
review_run = signoff sim $(1) $(2) --corner $(3) $(4) -j $(JOBS) --out $(REVIEW_DIR)/runs/$(5) \
	> $(REVIEW_DIR)/$(5).log 2>&1; \
	echo "exit status $$?" >> $(REVIEW_DIR)/$(5).log; \
	echo "$(5): $$(head -n 1 $(REVIEW_DIR)/$(5).log)"

review: cosim layout
	@mkdir -p $(REVIEW_DIR)
	@for bench in $(REVIEW_BENCHES); do for corner in $(CORNERS); do \
		$(call review_run,review/blocks.toml,$$bench,$$corner,,$$bench.$$corner); \
	done; done
	@for run in "wakeup_pulse ss_cold" "wakeup_pulse ff_hot" "gate_line_step tt" "gate_line_step ff_hot"; do \
		set -- $$run; $(call review_run,review/blocks.toml,$$1,$$2,,$$1.$$2); \
	done
	@for bench in mirror_dc comparator_cycle; do for corner in $(CORNERS); do \
		$(call review_run,review/blocks.toml,$$bench,$$corner,--samples 8,$$bench.$$corner.samples); \
	done; done
	@$(call review_run,review/blocks.toml,bias_dc,tt,--samples 8,bias_dc.tt.samples)
	@for corner in $(CORNERS); do for offset in "1 up" "-1 down"; do \
		set -- $$offset; \
		$(call review_run,review/blocks.toml,comparator_cycle,$$corner,-D source_offset_mv=$$1,comparator_cycle.$$corner.source_$$2); \
	done; done
	@$(call review_run,review/blocks.toml,reset_source_op,ss_cold,,reset_source_op.ss_cold)

# ----------------------------------------------------------------------------
# Endpoints over 24 mismatch draws a corner, once outside CI
# ----------------------------------------------------------------------------

# The offset and gain_error rows hold eight draws a corner in CI. This run
# takes 24 draws of the same seeds at each corner; its figures and misses are
# recorded in the design notes.
offset_draws: cosim layout
	@mkdir -p $(REVIEW_DIR)
	@for corner in $(CORNERS); do \
		$(call review_run,signoff/dahlix.toml,endpoints,$$corner,--samples 24,endpoints.$$corner.samples24); \
	done

# ----------------------------------------------------------------------------
# Crossings of the specification's ranges, once outside CI
# ----------------------------------------------------------------------------

CROSSINGS         = ss_hot_low ff_hot_low ss_cold_low_rc ff_hot_high_rc
CROSSING_BENCHES  = bias_loop input_loop mirror_dc track_step ladder_dc comparator_cycle

crossings: cosim
	@mkdir -p $(REVIEW_DIR)
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
		$(call review_run,review/crossings.toml,$$bench,$$corner,,crossing.$$bench.$$corner); \
	done; done

# ----------------------------------------------------------------------------
# Datasheet curves from the last sign-off run
# ----------------------------------------------------------------------------

datasheet:
	$(PYTHON) -m measure.plots build/signoff/dahlix/spec --out doc

# ----------------------------------------------------------------------------
# Device tables for sizing
# ----------------------------------------------------------------------------

tables:
	$(PYTHON) sizing/sweep_devices.py

clean:
	rm -rf build
