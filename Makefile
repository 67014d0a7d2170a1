PYTHON ?= python3
CONFIG := signoff/obeline_bank.toml
CONFIGS := $(filter-out %.limits.toml signoff/netlists.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

# runs at a time: the cores, or one for every 3.2 GiB of available memory if that is fewer, because a
# macro run peaks at 2.95 GiB and the kernel kills runs once memory runs out; JOBS=N overrides it
CORES := $(shell nproc)
AVAILABLE_GB := $(shell awk '/^MemAvailable:/ {printf "%.1f", $$2 / 1048576}' /proc/meminfo)
ifeq ($(origin JOBS),undefined)
ifeq ($(and $(CORES),$(AVAILABLE_GB)),)
$(error no core count or MemAvailable to choose JOBS from; set JOBS)
endif
JOBS := $(shell awk -v cores=$(CORES) -v gb=$(AVAILABLE_GB) 'BEGIN {jobs = int(gb / 3.2); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs}')
JOBS_REASON := the smaller of $(CORES) cores and $(AVAILABLE_GB) GiB available over 3.2 GiB a run, at least 1
else
JOBS_REASON := JOBS set by the caller; $(CORES) cores, $(AVAILABLE_GB) GiB available
endif
ifneq ($(filter signoff test,$(MAKECMDGOALS)),)
$(info signoff runs at a time: JOBS=$(JOBS), $(JOBS_REASON))
endif

# ngspice's memory on transparent huge pages: several macro runs at a time spend most of their
# time on page misses otherwise (doc/notes/cpu_time.rst); the results are the same to the bit
export GLIBC_TUNABLES ?= glibc.malloc.hugetlb=1

.PHONY: all generate build layout pattern test pytest signoff results crossings range plots window study montecarlo mismatch clean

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

# the drawn core and column periphery, which the analog configuration signs off
layout:
	$(PYTHON) tools/draw_core.py build/layout
	$(PYTHON) tools/draw_column.py build/layout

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

# each block's shortest bench at the corners outside the locked set, and read_fast with every wire
# capacitor scaled at ss and ff, two runs at a time; not in CI
crossings: build layout
	tools/crossings/run.sh

# read_fast at every locked process at both ends of the supply and temperature ranges, written to
# doc/notes/range.rst; not in CI. It starts one run for every 3.5 GiB of MemAvailable, at most one a core.
RANGE := build/range
RANGE_CORNERS ?= tt,ss,ff,sf,fs
RANGE_VDD ?= 1.62,1.98
RANGE_TEMP ?= -40,125
ifndef RANGE_JOBS
RANGE_JOBS := $(shell awk -v cores=$$(nproc) '/^MemAvailable:/ { n = int($$2 / 3670016); print (n < cores ? n : cores) }' /proc/meminfo)
endif
RANGE_SIM = signoff sim $(CONFIG) read_fast --corner $(RANGE_CORNERS) --at vdd=$(RANGE_VDD) --at temp=$(RANGE_TEMP) -j $(RANGE_JOBS) --out $(RANGE)

range: build layout
	test "$(RANGE_JOBS)" -ge 1 || { echo "less than 3.5 GiB available for one macro run"; exit 1; }
	# sim's status also reflects the rows that read_fast feeds; every point's figures are checked below
	$(RANGE_SIM) > $(RANGE).log 2>&1 || true
	cat $(RANGE).log
	$(PYTHON) tools/range/table.py $(RANGE) doc/notes/range.rst --corner=$(RANGE_CORNERS) --vdd=$(RANGE_VDD) --temp=$(RANGE_TEMP) --command "$(RANGE_SIM)"

# the far column benches under mismatch at tt and fs, the corners that the sign-off leaves out of
# far_cell_mismatch_fast and _lv; not in CI
MISMATCH := build/mismatch
MISMATCH_SIM = signoff sim $(CONFIG) $(1) --corner tt,fs --samples $(2) -j $(JOBS) --out $(MISMATCH)/$(1)

# sim's status also reflects the rows these benches feed; the tables check every sample's figures
mismatch: build layout
	$(call MISMATCH_SIM,far_cell_fast,25) > $(MISMATCH)_fast.log 2>&1 || true
	$(call MISMATCH_SIM,far_cell_lv,20) > $(MISMATCH)_lv.log 2>&1 || true
	$(PYTHON) tools/mismatch/table.py $(MISMATCH)/far_cell_fast far_cell_fast tt,fs 25
	$(PYTHON) tools/mismatch/table.py $(MISMATCH)/far_cell_lv far_cell_lv tt,fs 20

# the datasheet's figures: access against supply and temperature at tt in both modes, and the
# butterflies at every corner, two runs at a time; not in CI
PLOTS := build/plots
SIM := SIGNOFF_DIR=$(CURDIR) signoff sim $(CONFIG)

plots: build layout
	mkdir -p $(PLOTS)
	$(SIM) read_fast --corner tt --at vdd=1.62,1.8,1.98 --at temp=-40,25,125 -j 2 --out $(PLOTS)/access_fast > $(PLOTS)/access_fast.log
	$(SIM) read_lv --corner tt --at vlv=1.45,1.55,1.65 --at temp=-40,25,125 -j 2 --out $(PLOTS)/access_lv > $(PLOTS)/access_lv.log
	$(SIM) rnm --corner tt,ss,ff,sf,fs --samples 0 --at vdd=1.45 --at temp=-40 --out $(PLOTS)/rnm > $(PLOTS)/rnm.log
	$(SIM) hold --corner tt,ss,ff,sf,fs --samples 0 --at vdd=1.2 --at temp=125 --out $(PLOTS)/hold > $(PLOTS)/hold.log
	$(PYTHON) tools/datasheet_plots.py $(PLOTS) doc/img
	$(PYTHON) tools/plot_layout.py build/layout/bitcell.gds bitcell doc/img/bitcell.png 900
	$(PYTHON) tools/plot_layout.py build/layout/array.gds array doc/img/array.png 1400
	$(PYTHON) tools/plot_layout.py build/layout/column.gds column doc/img/column.png 500
	$(PYTHON) tools/plot_layout.py build/layout/bank_core.gds bank_core doc/img/bank_core.png 1400

# setup and hold of the pins at ss and ff in both modes, setup at ss and sf at 125 C and hold at fs:
# every pin changes shift ns ahead of the next edge, at shifts near zero (setup) and near the period
# (hold); the hot and fs points only at the shifts either side of their boundaries; 52 macro runs,
# not in CI
WINDOW := build/window
WINDOW_SIM := SIGNOFF_DIR=$(CURDIR) signoff sim tools/window/window.toml

window: build layout
	mkdir -p $(WINDOW)
	$(WINDOW_SIM) window_fast --corner ss,ff --at shift=0.3,0.25,0.2,0.15,0.1,0.05,9.8,9.85,9.9,9.95 -j 2 --out $(WINDOW)/fast > $(WINDOW)/fast.log
	$(WINDOW_SIM) window_lv --corner ss,ff --at shift=0.7,0.5,0.4,0.3,0.2,0.1,19.8,19.85,19.9,19.95 -j 2 --out $(WINDOW)/lv > $(WINDOW)/lv.log
	$(WINDOW_SIM) window_fast --corner ss_hot,sf --at shift=0.2,0.15 -j 2 --out $(WINDOW)/fast_hot > $(WINDOW)/fast_hot.log
	$(WINDOW_SIM) window_lv --corner ss_hot,sf --at shift=0.25,0.2 -j 2 --out $(WINDOW)/lv_hot > $(WINDOW)/lv_hot.log
	$(WINDOW_SIM) window_fast --corner fs --at shift=9.85,9.9 -j 2 --out $(WINDOW)/fast_fs > $(WINDOW)/fast_fs.log
	$(WINDOW_SIM) window_lv --corner fs --at shift=19.85,19.9 -j 2 --out $(WINDOW)/lv_fs > $(WINDOW)/lv_fs.log
	$(PYTHON) -m obeline.window window_fast $(WINDOW)/fast.log 10
	$(PYTHON) -m obeline.window window_lv $(WINDOW)/lv.log 20
	$(PYTHON) -m obeline.window window_fast $(WINDOW)/fast_hot.log 10 setup
	$(PYTHON) -m obeline.window window_lv $(WINDOW)/lv_hot.log 20 setup
	$(PYTHON) -m obeline.window window_fast $(WINDOW)/fast_fs.log 10 hold
	$(PYTHON) -m obeline.window window_lv $(WINDOW)/lv_fs.log 20 hold

# pattern_fast under mismatch, every device drawing its own, two runs at a time; not in CI
# signoff sim also fails on rows outside this table (idd), so the table judges each run itself,
# and a run without its figures fails
MONTECARLO := build/montecarlo
MONTECARLO_CORNERS ?= ff,sf
MONTECARLO_SAMPLES ?= 6

montecarlo: build layout
	rm -rf $(MONTECARLO)
	$(SIM) pattern_fast --corner $(MONTECARLO_CORNERS) --samples $(MONTECARLO_SAMPLES) -j 2 --out $(MONTECARLO) > $(MONTECARLO).log || true
	status=0; printf '%-16s %8s %12s %13s\n' run errors dv_far_pct t_access_ns; \
	for run in $(MONTECARLO)/spec/pattern_fast/*; do \
	  awk -v run=$$(basename $$run) '$$2 == "=" { value[$$1] = $$3 } \
	    END { if (!("errors" in value && "dv_far_pct" in value && "t_access_ns" in value)) { print run ": figures missing"; exit 1 } \
	          printf "%-16s %8s %12s %13s\n", run, value["errors"], value["dv_far_pct"], value["t_access_ns"]; exit value["errors"] != 0 }' \
	    $$run/post.log || status=1; \
	done; exit $$status

# the resistive-bridge study of one column, three runs at a time; not in CI
study:
	$(PYTHON) study/bridge.py --out build/bridge/study

clean:
	rm -rf build
