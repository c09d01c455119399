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

.PHONY: all deps cosim layout run test pytest signoff pending tables lint review crossings clean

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
# Main job: the staircase at the typical corner
# ----------------------------------------------------------------------------

run: cosim
	signoff sim signoff/dahlix.toml staircase --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps cosim layout lint pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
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
REVIEW_BENCHES = bias_dc ladder_dc mirror_dc track_step comparator_cycle
CORNERS        = tt ss_cold ff_hot

# One logged run: bench, corner, extra options, log suffix. Every run is
# logged with its exit status, so misses are recorded as well.
review_run = signoff sim review/blocks.toml $(1) --corner $(2) $(3) > $(REVIEW_DIR)/$(1).$(2)$(4).log 2>&1; \
	echo "exit status $$?" >> $(REVIEW_DIR)/$(1).$(2)$(4).log; \
	echo "$(1) $(2)$(4): $$(head -n 1 $(REVIEW_DIR)/$(1).$(2)$(4).log)"

# The held-output run compares the mirror with a copy that has no held cascode.
$(REVIEW_DIR)/dahlix_mirror_bare.spice: cells/dahlix_mirror.spice
	@mkdir -p $(REVIEW_DIR)
	sed -e 's/^.subckt dahlix_mirror /.subckt dahlix_mirror_bare /' \
		-e 's/^.ends dahlix_mirror$$/.ends dahlix_mirror_bare/' \
		-e 's/^xmh   drh /xmh   cdh /' -e '/^xch   cdh/d' $< > $@
	grep -q '^xmh   cdh ' $@ && ! grep -q '^xch ' $@

review: cosim $(REVIEW_DIR)/dahlix_mirror_bare.spice
	@mkdir -p $(REVIEW_DIR)
	@for bench in $(REVIEW_BENCHES); do for corner in $(CORNERS); do \
		$(call review_run,$$bench,$$corner,,); \
	done; done
	@for run in "wakeup_pulse ss_cold" "wakeup_pulse ff_hot" "gate_line_step tt" \
		"gate_line_step ff_hot" "held_coupling tt" "held_coupling ss_cold"; do set -- $$run; \
		$(call review_run,$$1,$$2,,); \
	done
	@for run in "comparator_cycle tt" "comparator_cycle ss_cold" "comparator_cycle ff_hot" \
		"bias_dc tt" "ladder_dc ss_cold"; do set -- $$run; \
		$(call review_run,$$1,$$2,--samples 8,.samples); \
	done

# ----------------------------------------------------------------------------
# Device tables for sizing
# ----------------------------------------------------------------------------

tables:
	$(PYTHON) sizing/sweep_devices.py

clean:
	rm -rf build
