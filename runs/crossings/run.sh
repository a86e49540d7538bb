#!/bin/bash
# Usage: runs/crossings/run.sh [--schematic] OUTPUT_FOLDER [BENCHES]
set -u
mode=()
if [ "${1:-}" = "--schematic" ]; then
    mode=(--schematic)
    shift
fi
output=$1
crossings="ss_cold_high_supply ss_hot_low_supply ff_cold_low_supply ff_hot_low_supply ss_low_passives ff_high_passives"
benches=${2:-"gain_block buffer_block control_block hit linearity noise reset loop"}
mkdir -p "$output"

# ONE CROSSING
# Each crossing runs in a configuration of its own name, so its folders are its own. The
# crossings are corners only, so no bench runs its mismatch samples there.
run_crossing() {
    local crossing=$1
    local copy=$output/$crossing.toml
    sed "1s/^name = \"\(.*\)\"/name = \"\1_$crossing\"/" runs/crossings/crossings.toml > "$copy"
    for bench in $benches; do
        timeout 1800 signoff sim "$copy" "$bench" --corner "$crossing" --samples 0 "${mode[@]}" > "$output/$crossing.$bench.log" 2>&1
        echo "exit $?" >> "$output/$crossing.$bench.log"
    done
}

# THREE AT A TIME
set -- $crossings
while [ $# -gt 0 ]; do
    for crossing in "${@:1:3}"; do
        run_crossing "$crossing" &
    done
    wait
    shift $(( $# < 3 ? $# : 3 ))
done

# FIGURES
for crossing in $crossings; do
    for bench in $benches; do
        head -n 1 "$output/$crossing.$bench.log"
        grep -h "^row" "$output/$crossing.$bench.log"
        tail -n 1 "$output/$crossing.$bench.log"
    done
done
