CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

CORNER ?= tt

.PHONY: all check lock-tt rstep mismatch supply test unit signoff clean crossing-ff-low

all: check

# NETLIST AND CONFIGURATION CHECKS
check:
	for config in $(SIGNOFF_CONFIGS) benches/loop.toml; do signoff validate $$config || exit 1; done

# MAIN JOB
# the whole loop from enable at tt: period, R*C, error and power, without the
# time limit that the lock bench has in CI
lock-tt:
	signoff sim benches/loop.toml lock --corner tt

# LONG LOOP RUNS
# two locks side by side, R and R + 1%, each six envelopes after HOLD
rstep:
	signoff sim benches/loop.toml rstep --corner $(CORNER)

# one lock a sample, four samples of device mismatch at tt
mismatch:
	signoff sim benches/loop.toml mismatch -j 4

# two locks at AVDD 0.15 V each side of the corner supply
supply:
	signoff sim benches/loop.toml supply --corner $(CORNER)

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

test: check unit signoff

clean:
	rm -rf build

# CROSSING RECORDS
# ff MOS at 110 C with AVDD at its low end, where the gm output ceiling is lowest
crossing-ff-low:
	signoff sim signoff/tsense.toml gm_ac --corner ff_hot --at vdd=3.0
	signoff sim signoff/tsense.toml vco --corner ff_hot --at vdd=3.0
