# Rebanto: build, simulate and sign off the 2.45 GHz differential PA driver.
#   make sim     every bench at the typical corner, then the results table
#   make test    the measurement package's tests
#   make check   what CI runs: install, tests, then signoff run on every configuration, and the pending list
#   make layout  the drawn core (build/layout/rebanto_core.gds, doc/layout.png); needs Magic on PATH
#   make lvs-netlist  the core's schematic without its estimated wire loads, for LVS and extraction
# signoff (a required tool, on PATH) decides: only its last line SIGNOFF PASS is a sign-off.

PYTHON ?= python3
CONFIG := signoff/rebanto.toml
BENCHES := sp kt comp iq tran loop
export MPLBACKEND := Agg

.PHONY: setup sim test check signoff pending plots layout lvs-netlist signoff-core
setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }

sim: setup
	@set -e; for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt; done
	@echo; echo "Results at tt (schematic):"; head -n 2 build/signoff/rebanto.sim.sp/spec/table.md; \
	  for b in $(BENCHES); do tail -n +3 build/signoff/rebanto.sim.$$b/spec/table.md; done

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

pending:
	@echo "Pending (signoff/pending):"; cat signoff/pending

check: test layout lvs-netlist
	@$(MAKE) --no-print-directory pending
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

# docs/sp_CORNER.png: GT and Mu of the sp bench, schematic, from the last `make signoff` (or CI) run folders
plots:
	@set -e; for c in tt ss_hot ff_cold; do \
	  $(PYTHON) -m rebanto.plots build/signoff/rebanto/spec/sp/$$c docs/sp_$$c.png \
	    "sp bench, $$c, schematic (signoff run signoff/rebanto.toml; made by make plots)"; done

# ---- drawn core (architecture, section 7)
# layout/core.py runs under $(PYTHON_EXE) (the Python with klayout.db) and calls Magic (on PATH, also in CI) for
# the kit's device generators; it writes build/layout/rebanto_core.gds and doc/layout.png.
CORE_CONFIG := signoff/rebanto_core.toml
PYTHON_EXE ?= python3
LVS_NETLIST := build/lvs/rebanto_core.spice
CORE_CELLS := cells/rebanto_output.spice cells/rebanto_stab.spice cells/rebanto_bias.spice cells/rebanto_core.spice

layout:
	@command -v magic >/dev/null || { echo "error: magic is not on PATH"; exit 1; }
	$(PYTHON_EXE) layout/core.py

# The netlist that LVS and extraction match: the core's blocks in one file, without the estimated wire loads
# (every capacitor whose instance name starts with Cw) and without the .include lines.
lvs-netlist: $(LVS_NETLIST)
$(LVS_NETLIST): $(CORE_CELLS) Makefile
	@mkdir -p $(@D)
	{ echo "* rebanto_core for LVS: made by make lvs-netlist from $(CORE_CELLS); estimated wire loads (Cw*) left out"; \
	  sed -e '/^\.include/d' -e '/^[Cc][Ww]/d' $(CORE_CELLS); } > $@

signoff-core: layout lvs-netlist
	signoff run $(CORE_CONFIG)
