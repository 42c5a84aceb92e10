# Powtick make targets

CORNER ?= tt
TEMP ?= 27
CODE ?= 16,8
CONFIG := signoff/powtick.toml
PYTHON ?= python3

comma := ,
COARSE := $(word 1,$(subst $(comma), ,$(CODE)))
FINE := $(word 2,$(subst $(comma), ,$(CODE)))

.PHONY: sim sweep test pytest signoff check-sim-args

# WHOLE MACRO AT ONE CODE
sim: check-sim-args
	signoff sim $(CONFIG) macro --corner $(CORNER) --at temp=$(TEMP) --at coarse=$(COARSE) --at fine=$(FINE)

# COARSE SWEEP AT FINE 0 AND 15
sweep: check-sim-args
	signoff sim $(CONFIG) sweep --corner $(CORNER) --at both_ends=1

check-sim-args:
	@$(PYTHON) tools/check_sim_args.py --corner "$(CORNER)" --temp "$(TEMP)" --code "$(CODE)"

# TESTS
test: signoff pytest

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run $(CONFIG)
