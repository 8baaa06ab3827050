CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

CORNER ?= tt

.PHONY: all check layout extracted picture lock-tt cost mismatch supply test unit signoff clean crossings

all: check

# NETLIST AND CONFIGURATION CHECKS
check:
	for config in $(SIGNOFF_CONFIGS) benches/loop.toml benches/crossings.toml; do signoff validate $$config || exit 1; done

# MAIN JOB
# the whole loop from enable at tt, R and R + 1% side by side: period, R*C,
# error, power and the period step, without the time limit of CI
lock-tt: extracted
	signoff sim benches/loop.toml lock --corner tt

# CPU of one core a simulated microsecond, over 20 us of the loop after HOLD
cost: extracted
	signoff sim benches/loop.toml cost --corner $(CORNER)

# LONG LOOP RUNS
# one lock a sample, four samples of device mismatch at tt
mismatch: extracted
	signoff sim benches/loop.toml mismatch -j 4

# two locks at AVDD 0.15 V each side of the corner supply
supply: extracted
	signoff sim benches/loop.toml supply --corner $(CORNER)

# DRAWN CORE
# bridge and gm_cell into build/gds, from the kit's PCells
# The kit's PCell library writes its preprocessed modules under a fixed name
# in the temporary folder, so two builds at once (the layout faults) need a
# folder each.
layout:
	tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py; \
	status=$$?; rm -rf $$tmp; exit $$status

# doc/core_layout.png from the drawn core
picture: layout
	tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py; \
	status=$$?; rm -rf $$tmp; exit $$status

# Magic's netlists of the drawn cells, with identical parallel fingers merged
# for the loop benches (tools/merge_parallel.py)
extracted: layout
	signoff extract signoff/core.toml bridge gm_cell cmim_probe
	mkdir -p build/merged
	for cell in bridge gm_cell; do $(PYTHON) tools/merge_parallel.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

signoff: extracted
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

test: check unit signoff

clean:
	rm -rf build

# CROSSING RECORDS
# each block bench once at the five crossing corners, kept out of CI for its cost
CROSSING_CORNERS := ss_hot,ff_cold_low,ff_hot_low,ff_res_wcs,ss_res_bcs
CROSSING_BENCHES := bias_start bridge_ceff gm_ac loop_cap vco level_down clock_gen

crossings:
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 2
