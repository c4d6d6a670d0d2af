#!/usr/bin/env bash
# Block benches and wake at the crossings of the supply, temperature and process ranges
set -uo pipefail
self=$(realpath "$0")
cd "$(dirname "$self")/../.."

config=benches/blocks/blocks.toml
out=${CROSSINGS_DIR:-build/crossings}
jobs=${JOBS:-3}
corners="tt slow_cold fast_cold fast_hot_low ss_bcs_low ss_bcs_high ff_wcs_high"
wake_corners="ss_bcs_low ss_bcs_high fast_cold ff_wcs_high"
benches="bias ctrl_amp we_amp loops level_up we_mux out_res trim_mirror trim_noise strongarm wake we_loop ce_loop clamp_loops"

# one bench, its corners in turn
# Every signoff sim call empties the bench's run folder, so the corners of one bench never
# run at once and each run is copied out before the next starts.
run_bench() {
    local bench=$1 corner run status=0
    local list=$corners
    [ "$bench" = wake ] && list=$wake_corners
    for corner in $list; do
        signoff sim "$config" "$bench" --corner "$corner" --samples 0 \
            >"$out/$bench.$corner.txt" 2>&1
        local rc=$?
        run=build/signoff/blocks.sim.$bench/spec/$bench/$corner
        for file in run.log run.sp post.log; do
            [ -f "$run/$file" ] && cp "$run/$file" "$out/$bench.$corner.$file"
        done
        [ -f "$run/wake.dat" ] && cp "$run/wake.dat" "$out/$bench.$corner.dat"
        if [ $rc -ne 0 ] || ! grep -q "^$bench $corner:" "$out/$bench.$corner.txt"; then
            echo "FAIL $bench $corner (exit $rc)" | tee -a "$out/failed.txt"
            status=1
        else
            echo "done $bench $corner"
        fi
    done
    return $status
}

if [ "${1:-}" = --bench ]; then
    run_bench "$2"
    exit
fi

mkdir -p "$out"
rm -f "$out"/*
[ $# -gt 0 ] && benches="$*"

printf '%s\n' $benches | xargs -P "$jobs" -I{} "$self" --bench {}
status=$?

# printed figures, one file
for bench in $benches; do
    grep -h "^$bench [a-z_]*:" "$out/$bench".*.txt 2>/dev/null
done >"$out/figures.txt"

if [ $status -ne 0 ] || [ -s "$out/failed.txt" ]; then
    echo "crossings: failed runs:"
    cat "$out/failed.txt" 2>/dev/null
    exit 1
fi
echo "crossings: every run finished, figures in $out/figures.txt"
