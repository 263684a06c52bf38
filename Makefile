SIGNOFF ?= signoff
CONFIG := signoff/catro.toml
# the range's worst points run after the converter and the drawn ring
CONFIGS := $(filter-out %.limits.toml signoff/range.toml,$(wildcard signoff/*.toml)) $(wildcard signoff/range.toml)
PYTHON ?= python3
# a whole-converter run holds about 1.8 GB, and dc runs two of them per corner,
# so six jobs keep the run inside 24 GB
JOBS ?= 6

.PHONY: all sim test unit deps crossings mismatch-sndr supply pvt clean

all: rtl

include mk/logic.mk
include mk/layout.mk
include mk/flow.mk

sim: deps rtl layout
	$(SIGNOFF) sim $(CONFIG) sine --corner tt_1v80_27c
	$(PYTHON) -m catro.codes build/signoff/catro.sim.sine/spec/sine/tt_1v80_27c/converter.txt

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

unit: deps
	$(PYTHON) -m pytest -q tests

# every configuration runs, even after one fails; the target fails if any did
test: unit rtl layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config || status=1; done; exit $$status

crossings: rtl layout
	$(PYTHON) tools/crossings.py

# the model bench at the 45 points of the operating-range grid, outside CI
PVT_JOBS ?= 4
pvt: rtl layout
	$(PYTHON) tools/pvt.py --jobs $(PVT_JOBS)

clean:
	rm -rf build spec

# the model on the knots of the 8 mismatch samples at typical, outside CI
mismatch-sndr: rtl layout
	$(SIGNOFF) sim -j 3 tools/mismatch_sndr.toml model --corner tt_1v80_27c --samples 8 --out build/mismatch-sndr
	cat build/mismatch-sndr/spec/table.md

# the output code against the supply at each corner and on the 8 mismatch
# samples at typical, outside CI; every run is tabled, failed ones too
SUPPLY_CORNERS := tt_1v80_27c ss_1v62_m40c ff_1v98_85c
supply: rtl layout
	status=0; \
	mkdir -p build/supply && git rev-parse --short HEAD > build/supply/commit.txt; \
	for corner in $(SUPPLY_CORNERS); do \
	  $(SIGNOFF) sim -j 1 tools/supply.toml supply --corner $$corner --out build/supply/$$corner || status=1; \
	done; \
	$(SIGNOFF) sim -j 1 tools/supply.toml supply --corner tt_1v80_27c --samples 8 --out build/supply/mismatch || status=1; \
	$(PYTHON) tools/supply_table.py build/supply || status=1; \
	exit $$status
