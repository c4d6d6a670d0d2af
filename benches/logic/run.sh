#!/usr/bin/env bash
# Logic bench and reset test of trim_sar in Icarus; prints failures and unknown_outputs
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
    local name=$1
    if ! vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1; then
        tail -20 "$out/$name.log"
        echo "error: $name stopped"
        exit 1
    fi
}

# exactly one figure line, else the run is void
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" != 1 ]; then
        tail -20 "$log"
        echo "error: no single $name line in $log"
        exit 1
    fi
    echo "$lines"
}

compile logic_tb rtl/trim_sar.sv benches/logic/readout_model.sv benches/logic/logic_tb.sv
compile reset_check rtl/trim_sar.sv benches/logic/readout_model.sv benches/logic/reset_check.sv
simulate logic_tb
simulate reset_check

figure failures "$out/logic_tb.log"
figure unknown_outputs "$out/reset_check.log"

# the first failures in plain words, without figures
grep -E '^(FAIL|unknown |settle [0-3]:|[0-9]+ completed|disturbances:)' "$out/logic_tb.log" "$out/reset_check.log" \
    | head -12 | sed -e 's/^[^:]*://' -e 's/=/ is /g' -e 's/^/note: /' || true
