#!/usr/bin/env bash
# pdh_cal through the stock OpenROAD flow (sky130hd), then its routed slack and violations.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?must name the folder of the OpenROAD flow}"
work=${SIGNOFF_DIR:-$root/build}/flow
rm -rf "$work"
mkdir -p "$work"

# KLAYOUT DRC
# The platform's deck asks for four threads: a copy of it runs on one.
deck=$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc
sed 's/^threads([0-9]*)/threads(1)/' "$deck" > "$work/sky130hd.lydrc"
grep -q '^threads(1)$' "$work/sky130hd.lydrc" || { echo "flow: no thread count to set in $deck" >&2; exit 1; }

# FLOW
# Every result, log and report goes to $work; nothing is written under $FLOW_HOME.
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}"
      KLAYOUT_DRC_FILE="$work/sky130hd.lydrc")
if ! "${orfs[@]}" finish drc > "$work/orfs.log" 2>&1; then
  tail -n 40 "$work/orfs.log" >&2
  echo "flow: the OpenROAD flow failed, log in $work/orfs.log" >&2
  exit 1
fi

# REPORT
# The flow's own variables (corners, Liberty files, result folders) for the report.
"${orfs[@]}" vars > "$work/vars.log" 2>&1
vars=$(find "$work/objects" -name vars.sh)
(cd "$FLOW_HOME" && source "$vars" && openroad -exit -no_init -threads 1 "$root/flow/report.tcl")
