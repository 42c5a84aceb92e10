# Powtick make targets

CORNER ?= tt
TEMP ?= 27
CODE ?= 16,8
CONFIG := signoff/powtick.toml
PYTHON ?= python3

comma := ,
COARSE := $(word 1,$(subst $(comma), ,$(CODE)))
FINE := $(word 2,$(subst $(comma), ,$(CODE)))

.PHONY: sim sweep test pytest signoff check-sim-args layout layout-netlist layout-gds layout-png

# WHOLE MACRO AT ONE CODE
sim: check-sim-args
	signoff sim $(CONFIG) macro --corner $(CORNER) --at temp=$(TEMP) --at coarse=$(COARSE) --at fine=$(FINE)

# COARSE SWEEP AT FINE 0 AND 15
sweep: check-sim-args
	signoff sim $(CONFIG) sweep --corner $(CORNER) --at both_ends=1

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

layout-netlist: layout-gds
	signoff extract signoff/powtick_core.toml -D extracted= powtick_core
	$(PYTHON) -m powtick.fold build/extracted/powtick_core.spice build/extracted/powtick_core.folded.spice

layout-gds:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE names no Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/powtick_core.py build/layout/powtick_core.gds

# Picture of the drawn core for the README
layout-png: layout-gds
	$(PYTHON_EXE) tools/snap_layout.py build/layout/powtick_core.gds doc/layout_core.png 900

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

# MODEL
# The model bench's block runs at each corner, joined into the committed parameter table
MODEL_RUNS := build/model
.PHONY: params population
params:
	signoff sim $(CONFIG) model --corner tt,ss,ff --samples 0 -j 2 --out $(MODEL_RUNS)
	$(PYTHON) -m powtick.model table powtick/params.csv $(MODEL_RUNS)

population:
	$(PYTHON) -m powtick.model population --parts 2000 --seed 7
