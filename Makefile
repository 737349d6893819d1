# =============================================================================
# Makefile  Raglan-Wordline build, benches and sign-off
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/raglan.toml
CORNER  ?= typical
JOBS    ?= 8

.PHONY: setup test benches levels sim signoff logic reset check-generated crossings rules wires gds plot-layout plots flow clean

# -----------------------------------------------------------------------------
# Set-up and tests
# -----------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup check-generated
	$(PYTHON) -m pytest -q tests

# -----------------------------------------------------------------------------
# Generated decks
# -----------------------------------------------------------------------------

benches:
	$(PYTHON) scripts/gen_benches.py

# The committed decks must be what the generator writes now.
check-generated:
	$(PYTHON) scripts/gen_benches.py --check

# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

# The macro's configuration simulates the drawn slice from its extraction,
# so every target that simulates the macro needs the layout.
GDS := build/gds/core.gds

# Whole macro at every level code, typical corner
levels: setup $(GDS)
	@echo "levels: whole macro at the four level codes, $(CORNER) corner, with the"
	@echo "levels: extracted slice; about 20 minutes on one core, silent until the end"
	$(SIGNOFF) sim $(CONFIG) levels --corner $(CORNER)

# Any one bench: make sim BENCH=access CORNER=slow
sim: setup $(GDS)
	@echo "sim: bench $(BENCH) at the $(CORNER) corner; a whole-macro bench takes"
	@echo "sim: 5 to 40 minutes, the io bench's 100 samples a few minutes on every core"
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup $(GDS)
	@echo "signoff: every bench of $(CONFIG) at every corner on $(JOBS) cores, about an hour"
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# -----------------------------------------------------------------------------
# Sequencer logic
# -----------------------------------------------------------------------------

# cocotb bench of the March sequencer around the array model, in Icarus;
# one line per case, then failures = N. Runs in build/logic.
logic: setup
	$(PYTHON) scripts/logic_bench.py build/logic

# Reset test of the sequencer in Icarus; unknown_outputs = N. Runs in build/reset.
reset:
	$(PYTHON) scripts/reset_test.py build/reset

# -----------------------------------------------------------------------------
# Crossing cases
# -----------------------------------------------------------------------------

# Outside CI, one bench at a time on one core, several hours in all. Each
# case and its figures go to build/crossings/summary.txt, failed runs too.
crossings: setup
	@echo "crossings: 45 crossing cases one at a time on one core, several hours"
	$(PYTHON) scripts/crossings.py --signoff $(SIGNOFF)

# -----------------------------------------------------------------------------
# Layout rules
# -----------------------------------------------------------------------------

# LU.b and wide-metal spacing, beside the PDK's own DRC
rules: $(GDS)
	$(PYTHON) layout/layout_rules.py $(GDS)

# -----------------------------------------------------------------------------
# Wire report
# -----------------------------------------------------------------------------

# Wire capacitance and coupling of the slice's extraction, which every bench
# of signoff/core.toml writes: make wires WIRE_NETLIST=build/signoff/...
# The default runs the trip bench, the shortest of them, at typical. Its
# verdict is ignored here, because signoff extracts before the bench runs and
# empties the folder first, so the netlist is missing when extraction fails.
TRIP_NETLIST := build/signoff/core.sim.trip/netlists/core.spice
WIRE_NETLIST ?= $(TRIP_NETLIST)

$(TRIP_NETLIST): $(GDS)
	-$(SIGNOFF) sim signoff/core.toml trip --corner typical

wires: $(WIRE_NETLIST)
	$(PYTHON) scripts/wires.py $(WIRE_NETLIST)

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

DRAW := $(KLAYOUT) -zz -r layout/draw_core.py -rd out=$(GDS)

# gds always draws again, for a planted layout fault applied to a copy
gds:
	$(DRAW)

$(GDS): layout/draw_core.py
	$(DRAW)

plot-layout: $(GDS)
	$(PYTHON) layout/plot_layout.py $(GDS) doc/core_layout.png

# -----------------------------------------------------------------------------
# Datasheet plots
# -----------------------------------------------------------------------------

# From the spec folder of a whole sign-off run and of a loop bench run:
# make plots SPEC=build/signoff/raglan/spec LOOP=build/loop/spec
SPEC ?= build/signoff/raglan/spec
LOOP ?= build/loop/spec

plots: setup
	$(PYTHON) scripts/datasheet_plots.py --spec $(SPEC) --loop $(LOOP)

# -----------------------------------------------------------------------------
# Sequencer flow
# -----------------------------------------------------------------------------

# ORFS on ihp-sg13g2 and STA at the slow and fast libraries, on NUM_CORES (2).
# ORFS does not rebuild a stage when the configuration changes, so the folder
# is cleared first.
flow:
	@echo "flow: ORFS and STA of the sequencer on two cores, about 3 minutes"
	rm -rf build/flow
	$(PYTHON) scripts/flow.py build/flow

clean:
	rm -rf build
