#!/bin/bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/bist_flow}/flow
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd

rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "the flow stopped, see $work/flow.log"; exit 1; }

# The platform's deck asks for four threads; a run-time copy with one keeps the run on its cores.
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
grep -q '^threads(1)$' "$work/sky130hd.lydrc" || { echo "the DRC deck sets no thread count that could be changed"; exit 1; }
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" drc > "$work/drc.log" 2>&1 \
    || { tail -40 "$work/drc.log"; echo "the DRC run stopped, see $work/drc.log"; exit 1; }

export BIST_RESULTS=$work/results/sky130hd/obeline_bist/base
export BIST_SDC=$root/flow/obeline_bist.sdc

# fast mode at 100 MHz, the corners that the flow repaired
BIST_CORNERS="slow ${lib}__ss_100C_1v60.lib fast ${lib}__ff_n40C_1v95.lib" \
    openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$work/timing.log" 2>&1 \
    || { tail -40 "$work/timing.log"; echo "the timing run stopped, see $work/timing.log"; exit 1; }

# low-voltage mode at 50 MHz, at the kit's nearest supplies below 1.45 V and at 1.65 V
BIST_CORNERS="lv_hot ${lib}__ss_100C_1v40.lib lv_cold ${lib}__ss_n40C_1v44.lib lv_fast ${lib}__ff_n40C_1v65.lib" \
BIST_PERIOD_NS=20.0 BIST_ACCESS_NS=10.0 \
    openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$work/timing_lv.log" 2>&1 \
    || { tail -40 "$work/timing_lv.log"; echo "the timing run stopped, see $work/timing_lv.log"; exit 1; }

python3 -m obeline.bist flow "$work"
