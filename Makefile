CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all check lock-tt test unit signoff clean

all: check

# NETLIST AND CONFIGURATION CHECKS
check:
	for config in $(SIGNOFF_CONFIGS); do signoff validate $$config || exit 1; done

# MAIN JOB
# the whole loop near lock at tt: period, R*C, error and power
lock-tt:
	signoff sim signoff/tsense.toml lock --corner tt

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

test: check unit signoff

clean:
	rm -rf build
