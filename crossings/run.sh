#!/usr/bin/env bash
# crossings: each block's shortest bench at the crossings of the specification's ranges
set -euo pipefail
cd "$(dirname "$0")/.."

config=crossings/crossings.toml
corners="ss_cold_bcs ff_hot_low sf_cold sf_hot fs_cold fs_hot"
benches="loop startup clkgen switch trim"
jobs=${JOBS:-4}
out=build/crossings
mkdir -p "$out"

# one bench at one crossing, its rows and figures kept in a log of its own; each run has its own
# folder, as runs of one bench side by side may not share one
run_one() {
    local bench=$1 corner=$2
    local log=build/crossings/${bench}_${corner}.log
    echo "crossings: $bench at $corner"
    if signoff sim crossings/crossings.toml "$bench" --corner "$corner" --samples 0 \
            --out "build/crossings/run_${bench}_${corner}" >"$log" 2>&1; then
        echo "crossings: $bench at $corner done"
    else
        echo "crossings: $bench at $corner FAILED to run (see $log)"
    fi
}
export -f run_one

for corner in $corners; do
    for bench in $benches; do
        echo "$bench $corner"
    done
done | xargs -P "$jobs" -n 2 bash -c 'run_one "$0" "$1"'

# summary: every figure and row line, and every run that printed none
summary=$out/summary.txt
: >"$summary"
for corner in $corners; do
    for bench in $benches; do
        log=$out/${bench}_${corner}.log
        figures=$(grep -E "^$bench $corner: " "$log" || true)
        rows=$(grep -E "^row " "$log" || true)
        if [ -z "$figures" ]; then
            echo "$bench $corner: no figure printed" >>"$summary"
        else
            echo "$figures" >>"$summary"
            [ -z "$rows" ] || echo "$rows" >>"$summary"
        fi
    done
done
echo "crossings: summary in $summary"
cat "$summary"
if grep -qE "missed|no figure printed" "$summary"; then
    echo "crossings: some rows missed or did not run"
    exit 1
fi
