PYTHON ?= python3
CONFIG := signoff/obeline_bank.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

# a macro run holds about 3.3 GB, so six at a time fit in 24 GB with 4 GB to spare
JOBS ?= 6

.PHONY: all generate build layout pattern test pytest signoff results crossings clean

all: build

# committed generated sources
generate:
	$(PYTHON) tools/make_array.py ip/array.sp
	$(PYTHON) -m obeline.stimulus benches/stimulus

# fresh copies that the sign-off compares with the committed ones
build: build/ip/array.sp build/stimulus/.done

build/ip/array.sp: tools/make_array.py ip/bitcell.sp
	mkdir -p $(dir $@)
	$(PYTHON) tools/make_array.py $@

build/stimulus/.done: obeline/stimulus.py obeline/sequence.py
	$(PYTHON) -m obeline.stimulus build/stimulus
	touch $@

# the drawn core, which the analog configuration signs off
layout:
	$(PYTHON) tools/draw_core.py build/layout

# the main job: the checkerboard pattern at one corner, printing its figures
pattern: build layout
	signoff sim $(CONFIG) pattern_fast --corner $(CORNER)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build layout
	status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

# the README's results table from the last sign-off run, named by RUN_LABEL
results:
	test -n "$(RUN_LABEL)" || { echo "make results needs RUN_LABEL='what run made the figures'"; exit 1; }
	$(PYTHON) tools/results_table.py build/signoff/obeline_bank/spec/values.csv "$(RUN_LABEL)"

# each block's shortest bench at the corners outside the locked set, two runs at a time; not in CI
crossings: build layout
	tools/crossings/run.sh

clean:
	rm -rf build
