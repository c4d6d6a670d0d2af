#!/usr/bin/env bash
# Stock ORFS flow of trim_sar, then its slack read one corner at a time
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
design=$root/flow
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

if [ -n "${FLOW_WORK:-}" ]; then
  work=$FLOW_WORK
elif [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi

# Start from an empty folder, because make would otherwise keep stale steps.
rm -rf "$work"
mkdir -p "$work"

# The flow runs in the last minutes of sign-off, when half the cores are idle, so the
# router and the placer get four threads.
orfs=(make -C "$FLOW_HOME" -j1 DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" NUM_CORES=4)
results=$work/results/ihp-sg13g2/trim_sar/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# flow
start=$(date +%s)
if ! "${orfs[@]}" > "$work/make.log" 2>&1; then
  tail -n 30 "$work/make.log" >&2
  fail "a flow step failed, see $work/make.log"
fi
echo "flow run time: $(( $(date +%s) - start )) s"

for file in "$results/6_final.odb" "$results/6_final.spef"; do
  [ -s "$file" ] || fail "missing $file"
done

# Liberty of each corner, as the flow itself resolves it
liberty() {
  "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: *//p" | xargs
}

# corners
for corner in slow fast; do
  upper=${corner^^}
  lib_files=$(liberty "${upper}_LIB_FILES")
  [ -n "$lib_files" ] || fail "no Liberty for the $corner corner"

  FLOW_CORNER=$corner FLOW_LIBERTY=$lib_files FLOW_ODB=$results/6_final.odb \
    FLOW_SPEF=$results/6_final.spef FLOW_SDC=$design/trim_sar.sdc \
    FLOW_FIGURES=$work/$corner.figures FLOW_DRC_REPORT=$work/final_drc.rpt \
    openroad -no_init -no_splash -exit "$design/read_corner.tcl" > "$work/sta_$corner.log" 2>&1 \
    || fail "reading the $corner corner failed, see $work/sta_$corner.log"
done

# figure from a file, exactly one integer or decimal
figure() {
  local value
  value=$(sed -n "s/^$1 = //p" "$2")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $1 in $2"
  echo "$value"
}

drc=$(figure drc_violations "$work/slow.figures")
antenna=$(figure antenna_violations "$work/slow.figures")

lines=("route_violations = $(( drc + antenna ))")
for corner in slow fast; do
  for check in setup hold; do
    name=${check}_slack_${corner}_ns
    value=$(figure "$name" "$work/$corner.figures")
    lines+=("$name = $value")
  done
done
printf '%s\n' "${lines[@]}"
