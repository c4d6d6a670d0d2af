#!/usr/bin/env bash
# Logic bench and reset test of trim_sar in Icarus, with the steady-code run's figures
set -euo pipefail
cd "$(dirname "$0")/../.."

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

compile() {
    local name=$1
    shift
    if ! iverilog -g2012 -Wall -o "$out/$name.vvp" "$@" >"$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log"
        echo "error: $name did not compile"
        exit 1
    fi
}

simulate() {
    local name=$1 arguments=${2:-}
    # shellcheck disable=SC2086
    if ! vvp -n "$out/$name.vvp" $arguments >"$out/$name.log" 2>&1; then
        tail -20 "$out/$name.log"
        echo "error: $name stopped"
        exit 1
    fi
}

# exactly one figure line, well formed, else the run is void; counts are integers unless a
# pattern is given
figure() {
    local name=$1 log=$2 value=${3:-[0-9]+} lines
    lines=$(grep -E "^$name *=" "$log" || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" != 1 ] || ! printf '%s' "$lines" | grep -qxE "$name = $value"; then
        tail -20 "$log"
        echo "error: no single $name line in $log"
        exit 1
    fi
    echo "$lines"
}

compile logic_tb rtl/trim_sar.sv benches/logic/readout_model.sv benches/logic/logic_tb.sv
compile reset_check rtl/trim_sar.sv benches/logic/readout_model.sv benches/logic/reset_check.sv
compile move_tb rtl/trim_sar.sv benches/logic/readout_model.sv benches/logic/move_tb.sv

# The move scans take most of the time, so they run side by side and beside the reset test,
# and the main bench takes their figures into its own failure count and shift error. Kept
# value 7 is the lowest of the corners, and 46 the lowest whose results just outside the band
# are held.
scan_moves() {
    local base=$1
    if ! vvp -n "$out/move_tb.vvp" "+base_half=$base" >"$out/move_$base.log" 2>&1; then
        tail -20 "$out/move_$base.log"
        echo "error: move_tb stopped at kept value $base"
        return 1
    fi
}

scan_moves 7 &
lowest=$!
scan_moves 46 &
held=$!
simulate reset_check
wait "$lowest" || exit 1
wait "$held" || exit 1

moves_lowest=$(figure move_gain_error_pct "$out/move_7.log" '[0-9]+\.[0-9]+') || { echo "$moves_lowest"; exit 1; }
moves_held=$(figure move_gain_error_pct "$out/move_46.log" '[0-9]+\.[0-9]+') || { echo "$moves_held"; exit 1; }
failures_lowest=$(figure failures "$out/move_7.log") || { echo "$failures_lowest"; exit 1; }
failures_held=$(figure failures "$out/move_46.log") || { echo "$failures_held"; exit 1; }
simulate logic_tb "+moves_lowest_pct=${moves_lowest##* } +moves_held_pct=${moves_held##* } +move_failures=$(( ${failures_lowest##* } + ${failures_held##* } ))"

figure failures "$out/logic_tb.log"
figure code_changes "$out/logic_tb.log"
figure gain_error_pct "$out/logic_tb.log" '[0-9]+\.[0-9]+'
figure shift_gain_error_pct "$out/logic_tb.log" '[0-9]+\.[0-9]+'
figure unknown_outputs "$out/reset_check.log"

# the first failures in plain words, without figures
grep -E '^(FAIL|unknown |settle [0-3]:|[0-9]+ completed|disturbances:|steady code|gain steps:|drift:|moves from|largest gain error)' \
    "$out/logic_tb.log" "$out/reset_check.log" "$out"/move_*.log | head -16 | sed -e 's/^[^:]*://' -e 's/=/ is /g' -e 's/^/note: /' || true
