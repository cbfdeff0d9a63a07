#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/logic_bench
rm -rf "$work"
mkdir -p "$work"

# A figure must come from a finished run: a missing one fails the command.
run() {
  local name=$1 figure=$2
  shift 2
  iverilog -g2012 -Wall -o "$work/$name.vvp" "$@" 2> "$work/$name.compile.log" || {
    cat "$work/$name.compile.log" >&2
    echo "logic: $name does not compile" >&2
    exit 1
  }
  vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || {
    tail -n 20 "$work/$name.log" >&2
    echo "logic: $name stopped" >&2
    exit 1
  }
  grep -E '^(FAIL|unknown output|[a-z_]+ = )' "$work/$name.log" || true
  grep -qE "^$figure = [0-9]+$" "$work/$name.log" || {
    echo "logic: $name printed no $figure" >&2
    exit 1
  }
}

run reset unknown_outputs -s pdh_cal_reset_tb \
  "$root/benches/pdh_cal_reset_tb.sv" "$root/rtl/pdh_cal.sv"
run bench failures -s pdh_cal_logic_tb \
  "$root/benches/pdh_cal_logic_tb.sv" "$root/model/pdh_rnm.sv" "$root/rtl/pdh_cal.sv"
