# Rebanto: build, simulate and sign off the 2.45 GHz differential PA driver.
#   make sim     every bench at the typical corner, then the results table
#   make test    the measurement package's tests
#   make check   what CI runs: install, the pending list, then the tests and signoff run on every configuration
#                side by side
#   make layout  the drawn core, build/layout/rebanto_core.gds (layout/core.py; needs Magic on PATH, in CI too)
#   make lvs-netlist  the core's schematic without its estimated wire loads, for LVS and extraction
#   make layout-png   doc/layout.png from the built layout ($(PYTHON) with matplotlib and klayout)
#   make crossings   the crossing runs (outside CI), one signoff sim each, and their table doc/crossings.md
#   make convergence the convergence record of comp and tran (outside CI) and its table doc/convergence.md
#   make datasheet   after a sign-off run of the three configurations (make signoff, or CI): doc/plots/*.png from
#                    the run folders of signoff/rebanto.toml, and the rows of doc/datasheet.md (rebanto.datasheet)
#   make oip3-transistors  the two-tone record (outside CI, before each release): the transistors' and the model's
#                    OIP3 at every corner, side by side, doc/oip3.md
#   make model-params  the model's parameter file of each corner, model/corners/, from the last sign-off run
#   make model-speed    the two model variants' simulated time per wall second and their ratio (Verilator only)
#   make model-example  builds and runs model/examples/rebanto_example.sv, a top that includes both variants
#   make touchstone  after a sign-off run (or, with TOUCHSTONE_FROM=sim, after `signoff sim` of the sp bench at the
#                    four corners): doc/touchstone/rebanto_CORNER.s4p from the sp bench's run folders
# signoff (a required tool, on PATH) decides: only its last line SIGNOFF PASS is a sign-off.

PYTHON ?= python3
CONFIG := signoff/rebanto.toml
SCHEMATIC_CONFIG := signoff/rebanto_schematic.toml
BENCHES := sp kt comp iq tran loop model
export MPLBACKEND := Agg

.PHONY: setup sim test check check-tests check-rebanto check-schematic check-core signoff pending plots datasheet crossings convergence layout lvs-netlist layout-png signoff-core coupling \
  oip3-transistors model-params model-speed model-example touchstone
setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }

sim: setup layout lvs-netlist
	@set -e; for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt; done
	@echo; echo "Results at tt (extracted core, schematic input stage):"; head -n 2 build/signoff/rebanto.sim.sp/spec/table.md; \
	  for b in $(BENCHES); do tail -n +3 build/signoff/rebanto.sim.$$b/spec/table.md; done

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout lvs-netlist
	signoff run $(CONFIG)
	signoff run $(SCHEMATIC_CONFIG)
	signoff run $(CORE_CONFIG)

pending:
	@echo "Pending (signoff/pending):"; cat signoff/pending

# check: the tests and the three sign-off runs side by side (each run's output printed whole when it ends), then the
# coupling table; any failure fails it.
check: setup layout lvs-netlist
	@$(MAKE) --no-print-directory pending
	@$(MAKE) --no-print-directory -j 4 --output-sync=target check-tests check-rebanto check-schematic check-core
	@$(MAKE) --no-print-directory coupling

check-tests:
	$(PYTHON) -m pytest -q tests

check-rebanto:
	signoff run $(CONFIG)

check-schematic:
	signoff run $(SCHEMATIC_CONFIG)

check-core:
	signoff run $(CORE_CONFIG)

# doc/sp_CORNER.png: GT and Mu of the sp bench, extracted core, from the last `make signoff` (or CI) run folders
plots:
	@set -e; for c in tt ss_hot ff_cold; do \
	  $(PYTHON) -m rebanto.plots build/signoff/rebanto/spec/sp/$$c doc/sp_$$c.png \
	    "sp bench, $$c, extracted core (signoff run signoff/rebanto.toml; made by make plots)"; done

# The datasheet (after `make signoff` or a CI run): the plots doc/plots/*.png from the run folders of
# `signoff run signoff/rebanto.toml` (extracted core, schematic input stage; model_vs_transistors from the model
# bench), the Touchstone files doc/touchstone/*.s4p from its sp runs (rebanto.touchstone), then the rows of
# doc/datasheet.md from spec/values.csv of all three configurations (python3 -m rebanto.datasheet; it fails on a row
# with no value that signoff/pending does not list). A missing run folder fails the target and says which run to
# make.
SIGNOFF_BUILD := build/signoff
RUN := $(SIGNOFF_BUILD)/rebanto/spec
RUN_NOTE := (signoff run $(CONFIG); make datasheet)
DATASHEET_RUNS := $(RUN)/sp/tt $(RUN)/sp/ss_hot $(RUN)/sp/ss_cold $(RUN)/sp/ff_cold $(RUN)/comp/ss_hot $(RUN)/comp/tt \
  $(RUN)/iq/tt \
  $(RUN)/model/tt $(RUN)/model/ss_hot $(RUN)/model/ss_cold $(RUN)/model/ff_cold
datasheet:
	@for d in $(DATASHEET_RUNS); do [ -d $$d ] || { echo "error: $$d is missing: make the sign-off run first," \
	  "signoff run $(CONFIG) (make signoff runs all three configurations)"; exit 1; }; done
	@mkdir -p doc/plots
	$(PYTHON) -m rebanto.plots gt_mu doc/plots/gt_mu.png \
	  "GT and Mu (worst inductor form), sp bench at tt, ss_hot, ff_cold; extracted core, schematic input stage $(RUN_NOTE)" \
	  $(RUN)/sp/tt $(RUN)/sp/ss_hot $(RUN)/sp/ff_cold
	$(PYTHON) -m rebanto.plots pout_gain doc/plots/pout_gain.png \
	  "Pout and GT against Pav, comp bench at ss_hot and tt; extracted core, schematic input stage $(RUN_NOTE)" \
	  $(RUN)/comp/ss_hot $(RUN)/comp/tt
	$(PYTHON) -m rebanto.plots iq_temp doc/plots/iq_temp.png \
	  "Output-stage Iq against temperature, iq bench at tt; extracted core, schematic input stage $(RUN_NOTE)" \
	  $(RUN)/iq/tt
	$(PYTHON) -m rebanto.plots model_vs_transistors doc/plots/model_vs_transistors.png \
	  "Model (dashed) against transistors, extracted core (solid), model bench at the four corners $(RUN_NOTE)" \
	  $(RUN)/model/tt $(RUN)/model/ss_hot $(RUN)/model/ss_cold $(RUN)/model/ff_cold
	@$(MAKE) --no-print-directory touchstone TOUCHSTONE_FROM=run
	$(PYTHON) -m rebanto.datasheet doc/datasheet.md --build $(SIGNOFF_BUILD)

# Touchstone files of the whole driver, one a corner (rebanto.touchstone): the four single-ended ports of the sp
# bench's third inductor form, from the run folders of the last `signoff run $(CONFIG)` or, with
# TOUCHSTONE_FROM=sim, of `signoff sim $(CONFIG) sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0`. Every corner's
# folder is checked before any file is written; a missing or garbled one fails the target and writes nothing.
TOUCHSTONE_FROM ?= run
touchstone:
	$(PYTHON) -m rebanto.touchstone --build $(SIGNOFF_BUILD) --out doc/touchstone $(if $(filter sim,$(TOUCHSTONE_FROM)),--sim)

# Crossings (outside CI): each block's shortest bench (sp, kt for input, output and stabilization; loop and iq for
# the bias) once at every crossing corner of benches/crossings/crossings.toml, iq at both supply ends, the comp
# crossing at ff_cold, and sp, kt and comp with the inductors at their tolerance limits. Each run's output, exit
# code and run folder are kept in build/crossings, with the commit and any uncommitted change recorded before the
# runs (build/crossings/tree.txt); the runs go side by side, CROSS_JOBS at once, each in its own folder; a failed
# run does not stop the others. doc/crossings.md is then generated from
# them (python3 -m rebanto.crossings), failures included; the target fails if any run failed or if the tree had
# uncommitted changes or moved during the runs (the table then says at its top that it is no reproducible record).
CROSS_CONFIG := benches/crossings/crossings.toml
CROSS_CORNERS := ss_cold_hrlc ff_hot_1v62 ff_cold_lrhc ss_hot_hrlc sf fs
# every off-core inductor at its tolerance limit, both signs (D3): sp and kt at ss_hot and ff_cold, comp at ss_hot
# (the compression row's corner) and at ff_cold (the device peaks)
CROSS_IND_CORNERS := ss_hot_lhi ss_hot_llo ff_cold_lhi ff_cold_llo
CROSS_IND_RUNS := $(foreach c,$(CROSS_IND_CORNERS),sp@$(c) kt@$(c) comp@$(c))
CROSS_RUNS := $(foreach c,$(CROSS_CORNERS),$(foreach b,sp kt loop iq,$(b)@$(c))) iq@tt_1v62 iq@tt_1v98 \
  comp_ext@ff_cold $(CROSS_IND_RUNS) sp@ff_cold_ret0p5 kt@ff_cold_ret0p5 tran@ff_cold_ret0p5
CROSS_JOBS ?= 8
crossings: setup layout lvs-netlist
	@rm -rf build/crossings build/signoff/crossings.* && mkdir -p build/crossings doc
	$(PYTHON) -m rebanto.crossings --tree build/crossings/tree.txt doc/crossings.md
	@printf '%s\n' $(CROSS_RUNS) | xargs -P $(CROSS_JOBS) -I{} sh -c 'r={}; b=$${r%@*}; c=$${r#*@}; \
	  signoff sim $(CROSS_CONFIG) $$b --corner $$c --samples 0 -j 1 --out build/signoff/crossings.$$b.$$c \
	    > build/crossings/$$b.$$c.log 2>&1; \
	  echo $$? > build/crossings/$$b.$$c.rc; echo "$$r: $$(head -n 1 build/crossings/$$b.$$c.log)"; \
	  if [ -d build/signoff/crossings.$$b.$$c/spec ]; then cp -r build/signoff/crossings.$$b.$$c/spec build/crossings/$$b.$$c; fi'
	$(PYTHON) -m rebanto.crossings $(CROSS_CONFIG) build/crossings doc/crossings.md $(CROSS_RUNS)

# Convergence record (outside CI; E3): comp and tran at their CI setting, at half, a quarter and (comp) an eighth of
# their largest step, with tighter tolerances (reltol, trtol) and with gear integration, and comp with each drive
# step held longer (up to about 60 ns, three bias memories), at ss_hot (the compression row's corner) and tt. The variant decks are
# made from the committed benches/comp.sp and benches/tran.sp into build/convergence (python3 -m rebanto.convergence
# decks); each run is one `signoff sim` of benches/convergence/convergence.toml in its own folder
# (build/convergence/sim), at most four at once; about 330 CPU-minutes with the extracted core, an hour and a half
# with four at once. Each run's output, exit code, tree and small files are kept in build/convergence/runs, and
# doc/convergence.md is written from them, failures included; the target fails if any run failed.
CONV_CONFIG := benches/convergence/convergence.toml
CONV_CORNERS := ss_hot tt
CONV_VARIANTS := comp_tol5_h8 comp_tol_h8 comp_tol_h4 comp_h4 comp_tol_hold comp_hold comp_tol_h2_hold25 comp_tol_s3_hold30 tran_tol_h4 tran_h4 \
  comp_tol_hold30 comp_tol_h2 comp_h2 comp_tol_hold25 tran_tol_h2 tran_h2 comp_tol5 comp_tol comp_gear tran_tol tran_gear comp_def tran_def comp_ci tran_ci
CONV_JOBS := 4
convergence: setup layout lvs-netlist
	@rm -rf build/convergence && mkdir -p build/convergence/runs doc
	$(PYTHON) -m rebanto.convergence decks build/convergence
	$(PYTHON) -m rebanto.convergence run $(CONV_CONFIG) build/convergence/runs $(CONV_JOBS) "$(CONV_CORNERS)" \
	  $(CONV_VARIANTS)
	$(PYTHON) -m rebanto.convergence report build/convergence/runs doc/convergence.md \
	  $(foreach v,$(CONV_VARIANTS),$(foreach c,$(CONV_CORNERS),$(v)@$(c)))

# Two-tone record (outside CI, before each release): the bench oip3 of benches/oip3/oip3.toml at the four corners
# of its rows, four at once (each runs the transistors' two-tone deck, about nine minutes, beside the model bench's
# two decks), then doc/oip3.md from the run folder (python3 -m rebanto.oip3report), which fails when a figure or a
# corner is missing. The rows' verdicts are signoff's, in its table.
OIP3_CONFIG := benches/oip3/oip3.toml
oip3-transistors: setup layout lvs-netlist
	signoff sim $(OIP3_CONFIG) oip3 --samples 0 -j 4
	$(PYTHON) -m rebanto.oip3report

# The committed parameter files of the model (model/corners/rebanto_CORNER.svh) from the model bench's run folders
# of the last sign-off run (make signoff or CI); the model bench compares each fresh fit with them (params_drift).
MODEL_RUNS ?= build/signoff/rebanto/spec/model
model-params:
	$(PYTHON) -m rebanto.modelbench install $(MODEL_RUNS) model/corners

# ---- the behavioural model's two variants (Verilator only; one build at a time, -j 1)
# model-speed: both variants built with MODEL_PARAMS and driven by the same two-tone envelope, one run each; prints
# each one's simulated time per wall second and their ratio (python3 -m rebanto.modelspeed).
# model-example: the include example, model/examples/rebanto_example.sv, built and run.
# MODEL_PARAMS is a corner's parameter file, the typical corner's unless given.
MODEL_PARAMS ?= model/corners/rebanto_tt.svh
MODEL_EXAMPLE_DIR ?= build/model-example
model-speed:
	$(PYTHON) -m rebanto.modelspeed $(MODEL_PARAMS) build/model-speed

model-example:
	@mkdir -p $(MODEL_EXAMPLE_DIR)
	verilator --binary --timing -j 1 -Imodel/corners --top-module rebanto_example --Mdir $(MODEL_EXAMPLE_DIR) \
	  model/rebanto_model.sv model/rebanto_env.sv model/examples/rebanto_example.sv > $(MODEL_EXAMPLE_DIR)/build.log
	$(MODEL_EXAMPLE_DIR)/Vrebanto_example

# ---- drawn core
# layout/core.py runs under $(PYTHON_EXE) (the Python with klayout.db) and calls Magic (on PATH, also in CI) for
# the kit's device generators; it writes build/layout/rebanto_core.gds. layout-png draws doc/layout.png from it.
CORE_CONFIG := signoff/rebanto_core.toml
PYTHON_EXE ?= python3
LVS_NETLIST := build/lvs/rebanto_core.spice
CORE_CELLS := cells/rebanto_output.spice cells/rebanto_stab.spice cells/rebanto_bias.spice cells/rebanto_core.spice

layout:
	@command -v magic >/dev/null || { echo "error: magic is not on PATH"; exit 1; }
	$(PYTHON_EXE) layout/core.py

# The netlist that LVS and extraction match: the core's blocks in one file, without the estimated wire loads
# (every element whose instance name starts with Cw, Rw or Lw) and without the .include lines.
lvs-netlist: $(LVS_NETLIST)
$(LVS_NETLIST): $(CORE_CELLS) Makefile
	@mkdir -p $(@D)
	{ echo "* rebanto_core for LVS: made by make lvs-netlist from $(CORE_CELLS); estimated wire loads (Cw*, Rw*, Lw*) left out"; \
	  sed -e '/^\.include/d' -e '/^[CcRrLl][Ww]/d' $(CORE_CELLS); } > $@

layout-png: layout
	$(PYTHON) layout/core.py --png

signoff-core: layout lvs-netlist
	signoff run $(CORE_CONFIG)

# The drawn gate-to-drain coupling of each output device (S2), from the core's extraction: printed, in fF.
coupling: layout lvs-netlist
	signoff extract $(CORE_CONFIG) rebanto_core
	$(PYTHON) -m rebanto.extracted build/extracted/rebanto_core.spice
