# Powtick make targets

CORNER ?= tt
TEMP ?= 27
CODE ?= 16,8
CONFIG := signoff/powtick.toml
PYTHON ?= python3
# The chip image's EDA Python, which has the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3

comma := ,
COARSE := $(word 1,$(subst $(comma), ,$(CODE)))
FINE := $(word 2,$(subst $(comma), ,$(CODE)))

# The drawn core's files, which both configurations read
CORE_GDS := build/layout/powtick_core.gds
CORE_NETLIST := build/extracted/powtick_core.folded.spice
CORE_CELLS := cells/powtick_core.spice cells/powtick_stage.spice cells/powtick_steer.spice cells/powtick_capbank.spice cells/powtick_keeper.spice

.PHONY: sim sweep test pytest signoff check-sim-args layout layout-netlist layout-gds layout-png help
.DELETE_ON_ERROR:

# WHOLE MACRO AT ONE CODE
# signoff sim fails a row that misses its limit even away from the row's own corners,
# so its status counts only when the summary finds a failed simulation in its output.
SIM_BENCHES = $(shell $(PYTHON) tools/sim_summary.py --benches)
SIM_OUT = build/sim/$(CORNER)_$(TEMP)C_code$(COARSE)_$(FINE)
sim: check-sim-args $(CORE_GDS) $(CORE_NETLIST)
	@mkdir -p build/sim
	@echo "signoff sim $(CONFIG) $(SIM_BENCHES) --corner $(CORNER) --samples 0 --at temp=$(TEMP) --at coarse=$(COARSE) --at fine=$(FINE) --out $(SIM_OUT)"
	@signoff sim $(CONFIG) $(SIM_BENCHES) --corner $(CORNER) --samples 0 --at temp=$(TEMP) --at coarse=$(COARSE) --at fine=$(FINE) \
		--out $(SIM_OUT) > $(SIM_OUT).log 2>&1; status=$$?; \
	cat $(SIM_OUT).log; \
	$(PYTHON) tools/sim_summary.py --status $$status --config $(CONFIG) --out $(SIM_OUT) $(SIM_OUT).log

# COARSE SWEEP AT FINE 0 AND 15
sweep: check-sim-args $(CORE_GDS) $(CORE_NETLIST)
	signoff sim $(CONFIG) sweep --corner $(CORNER) --at both_ends=1 --out build/sim/sweep_$(CORNER)

check-sim-args:
	@$(PYTHON) tools/check_sim_args.py --corner "$(CORNER)" --temp "$(TEMP)" --code "$(CODE)"

# TESTS
# Both configurations read the drawn core's GDS and folded netlist from build/. The
# core's configuration and the tests run beside the macro's longer run, and their
# logs are printed when it ends; any failure fails the target.
test: layout-netlist
	@mkdir -p build
	@signoff run signoff/powtick_core.toml > build/test_core.log 2>&1 & core=$$!; \
	$(PYTHON) -m pytest -q -p no:cacheprovider tests > build/test_pytest.log 2>&1 & tests=$$!; \
	status=0; \
	signoff run $(CONFIG) || status=1; \
	wait $$core || status=1; cat build/test_core.log; \
	wait $$tests || status=1; cat build/test_pytest.log; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run $(CONFIG)
	signoff run signoff/powtick_core.toml

# DRAWN CORE
# With -D extracted= signoff writes Magic's own netlist, which the fold reads
layout: layout-netlist
	signoff run signoff/powtick_core.toml

# layout-gds and layout-netlist redraw every time. sim and sweep build the two files
# only when they are missing or older than their sources.
define draw-core
@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE names no Python with the klayout module"; exit 1; }
$(PYTHON_EXE) layout/powtick_core.py $(CORE_GDS)
endef

define extract-core
signoff extract signoff/powtick_core.toml -D extracted= powtick_core
$(PYTHON) -m powtick.fold build/extracted/powtick_core.spice $(CORE_NETLIST)
endef

layout-netlist: layout-gds
	$(extract-core)

layout-gds:
	$(draw-core)

$(CORE_GDS): layout/powtick_core.py $(CORE_CELLS)
	$(draw-core)

$(CORE_NETLIST): $(CORE_GDS) powtick/fold.py signoff/powtick_core.toml
	$(extract-core)

# Picture of the drawn core for the README
layout-png: layout-gds
	$(PYTHON_EXE) tools/snap_layout.py $(CORE_GDS) doc/layout_core.png 900

# FLOW
# Trim logic through the stock OpenROAD flow, with work directories under build/flow
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py

# CROSSINGS
# Outside CI. The figures and commands are written to runs/crossings
.PHONY: crossings
crossings:
	sh runs/crossings/run.sh

# FINE SWEEP
# Outside CI. Every fine code at three coarse codes and three corners, recorded in
# runs/fine/fine_sweep.txt
.PHONY: fine-sweep
fine-sweep: layout-netlist
	sh runs/fine/run.sh

# CODE TABLES
# Outside CI. Every code at tt, ss and ff (27 C, 1.8 V) stepped on the running macro and
# recorded in runs/tables, then the logic bench's tables written from the records to tests/cases
.PHONY: code-tables
code-tables: layout-netlist
	sh runs/tables/run.sh
	$(PYTHON) tools/code_tables.py runs/tables tests/cases

# PRODUCTION TRIM
# Outside CI. The search logic in d_cosim trims the whole macro at one corner, and
# tools/trim_record.py writes the run's record to runs/trim, failed runs too.
FREF ?= 10e6
WIN_CYCLES ?= 160
.PHONY: trim check-trim-args
trim: check-trim-args layout-netlist
	$(PYTHON) tools/trim_record.py --corner "$(CORNER)" --fref "$(FREF)" --win-cycles "$(WIN_CYCLES)"

check-trim-args:
	@$(PYTHON) tools/trim_record.py --corner "$(CORNER)" --fref "$(FREF)" --win-cycles "$(WIN_CYCLES)" --check

# FINE CODE READINGS
# Outside CI. Three fine codes at coarse 14, tt, read 20 ns and 5 us after they are set on
# a running ring and from their own operating point, without mismatch and for sample 24,
# recorded in runs/settle/settle.txt
.PHONY: settle-compare
settle-compare: $(CORE_GDS) $(CORE_NETLIST)
	sh runs/settle/run.sh

# MONTE CARLO TRIM
# Outside CI. The trim bench with 30 mismatch samples at tt, ss and ff, each sample's
# codes, error, duty and fine steps recorded in runs/montecarlo, failed samples too
J ?= 6
.PHONY: montecarlo
montecarlo: $(CORE_GDS) $(CORE_NETLIST)
	$(PYTHON) tools/montecarlo_record.py --corners tt,ss,ff --samples 30 --jobs $(J)

# MIM GROUP MISMATCH
# Outside CI. A MIM unit and a group of eight with 30 mismatch samples at tt, recorded in
# runs/mim/mim_group.txt
MIM_GROUP_RUN = signoff sim runs/mim/mim.toml mim_group --corner tt --samples 30 -j 2 --out build/mim/run
.PHONY: mim-group
mim-group:
	@{ echo '$$ $(MIM_GROUP_RUN)'; echo "commit $$(git rev-parse HEAD)"; \
	for file in benches/mim_group.sp runs/mim/mim.toml; do echo "$$file $$(git hash-object $$file)"; done; \
	$(MIM_GROUP_RUN) 2>&1; echo "exit $$?"; } > runs/mim/mim_group.txt; \
	tail -n 1 runs/mim/mim_group.txt | grep -qx "exit 0"

# MODEL
# The model bench's block runs at each corner, joined into the committed parameter table
MODEL_RUNS := build/model
.PHONY: params population
params:
	signoff sim $(CONFIG) model --corner tt,ss,ff --samples 0 -j 2 --out $(MODEL_RUNS)
	$(PYTHON) -m powtick.model table powtick/params.csv $(MODEL_RUNS)

population:
	$(PYTHON) -m powtick.model population --parts 2000 --seed 7 $(if $(wildcard build/montecarlo/spec/trim),--sampled build/montecarlo)

# HELP
help:
	@echo "make sim CORNER=tt TEMP=27 CODE=16,8  whole macro at one corner, temperature and code (coarse,fine): frequency, duty and currents"
	@echo "make sweep CORNER=tt                  coarse sweep at FINE 0 and 15 at one corner"
	@echo "make test                             draws and extracts the core, signoff run on both configurations and pytest, as in CI"
	@echo "make layout                           draws, extracts and folds the core, then signs off the drawn core alone"
	@echo "make layout-png                       picture of the drawn core, doc/layout_core.png"
	@echo "make trim FREF=10e6 WIN_CYCLES=160    production trim in d_cosim at one corner, recorded in runs/trim (hours of CPU)"
	@echo "make params                           model parameter table at tt, ss and ff into powtick/params.csv"
	@echo "make population                       trim and drift yield of 2000 parts drawn from the model"
	@echo "make fine-sweep                       every fine code at coarse 6, 14 and 25 at tt, ss and ff, into runs/fine"
	@echo "make code-tables                      every code at tt, ss and ff at 27 C and 1.8 V, into runs/tables and tests/cases"
	@echo "make crossings                        the blocks' shortest benches at the crossings, into runs/crossings"
	@echo "make flow                             trim logic through the stock OpenROAD flow"
	@echo "make montecarlo                       trim with 30 mismatch samples, outside CI"
	@echo "make mim-group                        MIM unit and group of eight, 30 mismatch samples at tt, into runs/mim"
	@echo "make settle-compare                   three fine codes read 20 ns and 5 us after setting and from their own operating point, into runs/settle"
	@echo "make help                             this list"
