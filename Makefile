PYTHON ?= python3
CONFIG := signoff/obeline_bank.toml
CORNER ?= tt

.PHONY: all generate build pattern test pytest signoff results clean

all: build

# committed generated sources
generate:
	$(PYTHON) tools/make_array.py ip/array.sp
	$(PYTHON) -m obeline.stimulus benches/stimulus

# fresh copies that the sign-off compares with the committed ones
build: build/ip/array.sp build/stimulus/.done

build/ip/array.sp: tools/make_array.py
	mkdir -p $(dir $@)
	$(PYTHON) tools/make_array.py $@

build/stimulus/.done: obeline/stimulus.py obeline/sequence.py
	$(PYTHON) -m obeline.stimulus build/stimulus
	touch $@

# the main job: the checkerboard pattern at one corner, printing its figures
pattern: build
	signoff sim $(CONFIG) pattern_fast --corner $(CORNER)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

results:
	$(PYTHON) tools/results_table.py build/signoff/obeline_bank/spec/values.csv

clean:
	rm -rf build
