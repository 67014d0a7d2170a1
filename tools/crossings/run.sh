#!/usr/bin/env bash
# Each block's shortest bench at the crossings of tools/crossings/crossings.toml, two runs at a time.
# The cell and sense benches run at their rows' supplies; the read benches at the corner's own.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/crossings
mkdir -p "$out"
corners=${CORNERS:-"ss_hot ff_cold ff_low ss_rc_low ff_rc_high"}
benches=${BENCHES:-"rnm hold write_margin sa_offset read_fast read_lv"}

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
    fi
}
export -f one
export out

for corner in $corners; do for bench in $benches; do echo "$bench $corner"; done; done \
    | xargs -P 2 -n 2 bash -c 'one "$0" "$1"'
grep -h ': ' "$out"/*.log
