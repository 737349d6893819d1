# =============================================================================
# Makefile  Raglan-Wordline build, benches and sign-off
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/raglan.toml
CORNER  ?= typical
JOBS    ?= 8

.PHONY: setup test benches levels sim signoff check-generated crossings clean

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

# Whole macro at every level code, typical corner
levels: setup
	$(SIGNOFF) sim $(CONFIG) levels --corner $(CORNER)

# Any one bench: make sim BENCH=access CORNER=slow
sim: setup
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
