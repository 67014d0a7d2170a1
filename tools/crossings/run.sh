#!/usr/bin/env bash
# Each block's shortest bench at the crossings of tools/crossings/crossings.toml, two runs at a time.
# The cell and sense benches run at their rows' supplies; the read benches at the corner's own.
# read_fast_wires runs at the locked ss and ff corners instead, with every wire capacitor scaled.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/crossings
mkdir -p "$out"
corners=${CORNERS:-"ss_hot ff_cold ff_low ss_rc_low ff_rc_high"}
benches=${BENCHES:-"rnm hold write_margin sa_offset read_fast read_lv read_fast_wires"}
wire_scales=${WIRE_SCALES:-"0.85,1,1.15"}

one() {
    local bench=$1 corner=$2 at=()
    case $bench in
        rnm|write_margin|sa_offset) at=(--at vdd=1.45) ;;
        hold) at=(--at vdd=1.2) ;;
    esac
    rm -rf "$out/${bench}_$corner"
    if signoff sim tools/crossings/crossings.toml "$bench" --corner "$corner" "${at[@]}" \
        --out "$out/${bench}_$corner" > "$out/${bench}_$corner.log" 2>&1; then
        echo "$bench $corner ran"
    else
        echo "$bench $corner failed, see $out/${bench}_$corner.log"
        return 1
    fi
}
export -f one
export out

# the capacitors are generated from the current ip/ files and the extractions of the array and the
# column strip, which must be the very netlists that the runs simulate
wires() {
    local run=$out/read_fast_wires cell
    rm -rf "$run" "$run.log" "$out/wires"
    signoff extract tools/crossings/wires.toml array column_strip > "$out/wires_extract.log" 2>&1 \
        || { cat "$out/wires_extract.log"; return 1; }
    python3 tools/crossings/wires.py benches/read_fast_wires.sp build/extracted/array.spice \
        build/extracted/column_strip.spice "$out/wires/wire_caps.sp" || return 1
    if ! signoff sim tools/crossings/wires.toml read_fast_wires --corner ss,ff \
        --at "wire_scale=$wire_scales" -j 2 --out "$run" > "$run.log" 2>&1; then
        echo "read_fast_wires failed, see $run.log"
        return 1
    fi
    for cell in array column_strip; do
        cmp "build/extracted/$cell.spice" "$run/netlists/$cell.spice" \
            || { echo "read_fast_wires simulated another extraction of $cell"; return 1; }
    done
    echo "read_fast_wires ran"
}

status=0
for corner in $corners; do for bench in $benches; do
    [ "$bench" = read_fast_wires ] || echo "$bench $corner"
done; done | xargs -r -P 2 -n 2 bash -c 'one "$0" "$1"' || status=1
case " $benches " in
    *" read_fast_wires "*) wires || status=1 ;;
esac
grep -h ': ' "$out"/*.log || true
exit $status
