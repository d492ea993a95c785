# ==============================================================================
# Makefile  Build, simulate and sign off acacia-gauge
# ==============================================================================

PYTHON  ?= python3
JOBS    ?= $(shell nproc)
BUILD   := build

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

# ------------------------------------------------------------------------------
# Counter for ngspice d_cosim (Icarus)
# ------------------------------------------------------------------------------

RTL        := rtl/acacia_counter.sv
COUNTER    := $(BUILD)/acacia_counter
# the system bench opens a 64-cycle window after 128 cycles, 2.56 us at 50 MHz
BENCH_CNT  := $(BUILD)/acacia_counter_w6

.PHONY: all rtl gds rules area pictures run test search crossings logic flow fit plots clean

all: rtl
	$(MAKE) run

rtl: $(COUNTER) $(BENCH_CNT)

$(COUNTER): $(RTL) | $(BUILD)
	iverilog -g2012 -o $@ $<

$(BENCH_CNT): $(RTL) | $(BUILD)
	iverilog -g2012 -P acacia_counter.W=6 -P acacia_counter.SETTLE=128 -o $@ $<

$(BUILD):
	mkdir -p $@

# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

CELLS    := divider ota ldo ring lshift
GDS      := $(CELLS:%=$(BUILD)/gds/%.gds)
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

gds: $(GDS)

# KLayout exits with 0 and prints nothing when a script raises SystemExit,
# so the scripts raise ValueError, which KLayout prints before exiting with
# 1, and the rule also fails on a missing GDS.
$(BUILD)/gds/%.gds: layout/%.py
	rm -f $@
	$(KLAYOUT) -r $<
	test -f $@ || { echo "$< wrote no $@"; exit 1; }

# the divider's script draws the chain that the netlist gives
$(BUILD)/gds/divider.gds: analog/divider.spice

rules: $(GDS)
	$(PYTHON) layout/rules.py $(GDS)

pictures: $(GDS)
	for cell in $(CELLS); do $(KLAYOUT) -rd cell=$$cell -r layout/cell_png.py; done

# ------------------------------------------------------------------------------
# Whole circuit at typical
# ------------------------------------------------------------------------------

run: rtl gds
	signoff sim signoff/acacia.toml system --corner tt

# ------------------------------------------------------------------------------
# Counter: testbench, reset test and stock flow
# ------------------------------------------------------------------------------

logic:
	$(PYTHON) rtl/tb/logic.py

flow:
	bash flow/run.sh

# ------------------------------------------------------------------------------
# Model table over every corner, and the datasheet's curves
# ------------------------------------------------------------------------------

fit:
	$(PYTHON) model/fit.py --jobs $(JOBS)

plots:
	$(PYTHON) doc/plot_results.py --run $(BUILD)/signoff/acacia

# ------------------------------------------------------------------------------
# Ring search
# ------------------------------------------------------------------------------

search:
	$(PYTHON) search/search.py --jobs $(JOBS)

# ------------------------------------------------------------------------------
# Corner crossings, recorded in crossings/results.csv
# ------------------------------------------------------------------------------

crossings: rtl gds
	$(PYTHON) crossings/run.py --jobs $(JOBS)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The drawn cells' configurations all start at once beside the monitor's,
# with two jobs each, and their logs follow the monitor's verdict. Each has
# its own verdict and status. The monitor's runs start in the order of its
# rows, so the model bench, whose row comes last, starts last. With the whole
# core extracted, 27 jobs on 8 cores stretched whole-chain runs past their
# 30-minute time-outs, so the monitor takes one job a core. A wire check
# that fails is printed in full and fails the target unless its open item
# stands in signoff/pending.
CELL_CONFIGS := $(filter-out signoff/acacia.toml %.limits.toml,$(wildcard signoff/*.toml))
CELL_JOBS    := 2
MONITOR_JOBS := $(JOBS)

test: rtl gds
	$(PYTHON) -m pytest -q tests
	$(PYTHON) layout/rules.py $(GDS)
	rm -f $(BUILD)/cells.status
	status=0; \
	for config in $(CELL_CONFIGS); do \
	  ( log=$(BUILD)/$$(basename $$config .toml).log; \
	    signoff run $$config -j $(CELL_JOBS) > $$log 2>&1; \
	    echo "$$config $$?" >> $(BUILD)/cells.status ) & \
	done; \
	signoff run signoff/acacia.toml -j $(MONITOR_JOBS) || status=1; \
	wait || status=1; \
	for config in $(CELL_CONFIGS); do cat $(BUILD)/$$(basename $$config .toml).log; done; \
	cat $(BUILD)/cells.status; \
	test "$$(awk '$$2 == 0' $(BUILD)/cells.status | wc -l)" -eq $(words $(CELL_CONFIGS)) || status=1; \
	$(PYTHON) layout/wire_caps.py $(BUILD)/signoff/ring/netlists/ring.spice \
	  || grep -q '^ring_wire_partners ' signoff/pending || status=1; \
	$(PYTHON) layout/wire_caps.py $(BUILD)/signoff/lshift/netlists/lshift.spice \
	  --nets na,nb --tolerance 5 --detail || status=1; \
	$(PYTHON) layout/wire_caps.py --total \
	  $(foreach cell,$(CELLS),$(BUILD)/signoff/$(cell)/netlists/$(cell).spice) || status=1; \
	$(PYTHON) layout/floorplan.py || status=1; \
	exit $$status

# cell areas and the core's estimate
area: $(GDS)
	$(PYTHON) layout/floorplan.py

clean:
	rm -rf $(BUILD)
