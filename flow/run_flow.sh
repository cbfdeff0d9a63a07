#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?must name the folder of the OpenROAD flow}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=${SIGNOFF_DIR:-$root/build}/flow
rm -rf "$work"
mkdir -p "$work"

# KLAYOUT DRC
# The platform's deck asks for four threads, so a copy of it runs on one.
deck=$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc
sed 's/^threads([0-9]*)/threads(1)/' "$deck" > "$work/sky130hd.lydrc"
grep -q '^threads(1)$' "$work/sky130hd.lydrc" || { echo "flow: no thread count to set in $deck" >&2; exit 1; }

# FLOW
# Every result, log and report goes to $work, and nothing is written under $FLOW_HOME.
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}"
      KLAYOUT_DRC_FILE="$work/sky130hd.lydrc")
if ! "${orfs[@]}" finish drc > "$work/orfs.log" 2>&1; then
  tail -n 40 "$work/orfs.log" >&2
  echo "flow: the OpenROAD flow failed, log in $work/orfs.log" >&2
  exit 1
fi

# ROUTED NETLIST
# The reset test runs on the routed netlist with the kit's functional cell models. No output may
# be unknown, and every output must equal the RTL's at every falling clock edge.
results=$(dirname "$(find "$work/results" -name 6_final.v)")
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for view in rtl routed; do
  if [ $view = rtl ]; then
    sources=("$root/rtl/pdh_cal.sv")
  else
    sources=("$results/6_final.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v")
  fi
  if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s pdh_cal_reset_tb -o "$work/reset_$view.vvp" \
         "$root/benches/pdh_cal_reset_tb.sv" "${sources[@]}" > "$work/reset_$view.log" 2>&1 ||
     ! vvp -n "$work/reset_$view.vvp" >> "$work/reset_$view.log" 2>&1; then
    echo "flow: the reset test of the $view view did not run, log in $work/reset_$view.log" >&2
    exit 1
  fi
  grep '^trace ' "$work/reset_$view.log" > "$work/reset_$view.trace" || true
done
if ! grep -q '^unknown_outputs = 0$' "$work/reset_routed.log"; then
  echo "flow: the routed netlist has unknown outputs after reset, log in $work/reset_routed.log" >&2
  exit 1
fi
if [ ! -s "$work/reset_rtl.trace" ] || ! cmp -s "$work/reset_rtl.trace" "$work/reset_routed.trace"; then
  echo "flow: the routed netlist's outputs differ from the RTL's in the reset test" >&2
  exit 1
fi
echo "routed netlist: reset test clean, outputs equal to the RTL's at $(wc -l < "$work/reset_rtl.trace") clock edges"

# The testbench inside the model runs on the routed netlist too, with the RTL's clock counts.
iverilog -g2012 -s pdh_cal_counts -o "$work/counts.vvp" "$root/benches/pdh_cal_counts.sv" "$root/rtl/pdh_cal.sv"
read -r decision reset taper < <(vvp -n "$work/counts.vvp")
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DPDH_NETLIST -DPDH_K="$decision" -DPDH_NRST="$reset" \
       -DPDH_NTAPER="$taper" -s pdh_cal_logic_tb -o "$work/logic_routed.vvp" "$root/benches/pdh_cal_logic_tb.sv" \
       "$root/model/pdh_rnm.sv" "$results/6_final.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
       > "$work/logic_routed.log" 2>&1 ||
   ! vvp -n "$work/logic_routed.vvp" >> "$work/logic_routed.log" 2>&1 ||
   ! grep -q '^failures = 0$' "$work/logic_routed.log"; then
  grep '^FAIL' "$work/logic_routed.log" >&2 || true
  echo "flow: the testbench fails on the routed netlist, log in $work/logic_routed.log" >&2
  exit 1
fi
echo "routed netlist: testbench inside the model, 0 failures"

# REPORT
# The flow's own variables (corners, Liberty files, result folders) for the report.
"${orfs[@]}" vars > "$work/vars.log" 2>&1
vars=$(find "$work/objects" -name vars.sh)
(cd "$FLOW_HOME" && source "$vars" && openroad -exit -no_init -threads 1 "$root/flow/report.tcl")

# EDGES OF THE ASYNCHRONOUS INPUTS
# The routed netlist with the SDF of each Liberty corner: RST_N's release, HOLD_RST's rise and
# fall, and the rounding answer on cal_cmp, each swept across CLK's rise. Icarus rejects the empty
# typical field that OpenSTA writes, so it is filled with the late value.
corners=$(source "$vars" && echo "$CORNERS")
[ -n "$corners" ] || { echo "flow: no timing corners in $vars" >&2; exit 1; }
lost=0
split=0
for corner in $corners; do
  sed -E 's/([-0-9.]+)::([-0-9.]+)/\1:\2:\2/g' "$results/6_final_$corner.sdf" > "$work/edges_$corner.sdf"
  if ! iverilog -g2012 -gspecify -ginterconnect -DPDH_K="$decision" -DPDH_NRST="$reset" -DPDH_NTAPER="$taper" \
         -DSDF_FILE="\"$work/edges_$corner.sdf\"" -s pdh_cal_edges_tb -o "$work/edges_$corner.vvp" \
         "$root/benches/pdh_cal_edges_tb.sv" "$results/6_final.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
         > "$work/edges_$corner.log" 2>&1 ||
     ! vvp -n "$work/edges_$corner.vvp" >> "$work/edges_$corner.log" 2>&1; then
    echo "flow: the edge sweep at the $corner corner did not run, log in $work/edges_$corner.log" >&2
    exit 1
  fi
  if grep -q 'SDF ERROR\|^Error' "$work/edges_$corner.log"; then
    echo "flow: the SDF of the $corner corner was not applied, log in $work/edges_$corner.log" >&2
    exit 1
  fi
  points=$(sed -n 's/^edge_points = \([0-9]*\)$/\1/p' "$work/edges_$corner.log")
  corner_lost=$(sed -n 's/^lost_states = \([0-9]*\)$/\1/p' "$work/edges_$corner.log")
  corner_split=$(sed -n 's/^split_decisions = \([0-9]*\)$/\1/p' "$work/edges_$corner.log")
  if [ -z "$points" ] || [ -z "$corner_lost" ] || [ -z "$corner_split" ]; then
    echo "flow: the edge sweep at the $corner corner printed no result, log in $work/edges_$corner.log" >&2
    exit 1
  fi
  grep '^FAIL' "$work/edges_$corner.log" | head -n 20 || true
  echo "edge sweep at $corner: $points offsets, $corner_lost lost states, $corner_split split decisions"
  lost=$((lost + corner_lost))
  split=$((split + corner_split))
done
echo "edge_lost_states = $lost"
echo "edge_split_decisions = $split"
