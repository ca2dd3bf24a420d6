#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  logic through the kit's stock OpenROAD flow
# ----------------------------------------------------------------------------
#
# The sequencer and the VCO's control run as two blocks, one flow each in
# parallel, as they are two modules in the channel. Their one shared net, EVT,
# is held by the port budgets at both ends (20 % of the period each).
#
# The flow's own LVS fails as installed and signoff does not check the logic's
# layout. In its place the kit's KLayout LVS deck compares each block's final
# GDS with the flow's CDL netlist, in deep mode: flat mode merges the cells'
# pin labels into the port nets and reports every port as a mismatch.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
blocks="seq vco_ctl"
python=${PYTHON_EXE:-python3}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
kit=$PDK_ROOT/ihp-sg13g2

: "${FLOW_HOME:?FLOW_HOME is not set}"

orfs() {
  make -s -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/$1/config.mk" WORK_HOME="$work/$1" NUM_CORES=1 "${@:2}"
}

# Results folder of a block, as the flow names it
results() {
  orfs "$1" print-RESULTS_DIR | sed -n 's/^RESULTS_DIR: *//p'
}

# ---- Flow and LVS of one block --------------------------------------------------
build() {
  local block=$1 folder
  orfs "$block"
  folder=$(results "$block")
  orfs "$block" "$folder/6_final.cdl"

  mkdir -p "$work/$block/lvs"
  cat "$folder/6_final.cdl" "$kit/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl" \
    > "$work/$block/lvs/$block.cdl"
  "$python" "$kit/libs.tech/klayout/tech/lvs/run_lvs.py" --run_mode=deep --topcell="$block" \
    --layout="$folder/6_final.gds" --netlist="$work/$block/lvs/$block.cdl" \
    --run_dir="$work/$block/lvs/run"

  # run_lvs.py exits 0 on a mismatch, so its verdict line is read
  grep -q 'Comparison mode: PASS (netlists match)' "$work/$block/lvs/run"/lvs_run_*.log || {
    echo "$block: LVS does not match (see $work/$block/lvs/run)"
    return 1
  }
}

# A stale result must never be read, so each block starts from an empty folder
declare -A pids
for block in $blocks; do
  rm -rf "${work:?}/$block"
  mkdir -p "$work/$block"
  build "$block" > "$work/$block.log" 2>&1 &
  pids[$block]=$!
done

failed=0
for block in $blocks; do
  if ! wait "${pids[$block]}"; then
    echo "$block: flow failed (see $work/$block.log)" >&2
    tail -20 "$work/$block.log" >&2
    failed=1
  fi
done
[ "$failed" = 0 ] || exit 1

# ---- Figures -------------------------------------------------------------------
value() { echo "$variables" | sed -n "s/^$1: *//p" | sed 's/ *$//'; }

setup=""
hold=""
violations=0
for block in $blocks; do
  variables=$(orfs "$block" print-RESULTS_DIR print-LOG_DIR print-SDC_FILE \
    print-SLOW_LIB_FILES print-FAST_LIB_FILES)

  RESULTS_DIR=$(value RESULTS_DIR) SDC_FILE=$(value SDC_FILE) DESIGN_NAME=$block \
  SLOW_LIB_FILES=$(value SLOW_LIB_FILES) FAST_LIB_FILES=$(value FAST_LIB_FILES) \
    openroad -no_splash -exit "$root/flow/report.tcl" > "$work/$block.report.log" 2>&1 || {
      echo "$block: routed timing failed (see $work/$block.report.log)" >&2
      tail -20 "$work/$block.report.log" >&2
      exit 1
    }

  # Slack of each corner and check
  for corner in slow fast; do
    for check in setup hold; do
      slack=$(sed -n "s/^slack $block $corner $check \([-0-9.e+]*\)$/\1/p" "$work/$block.report.log")
      [ -n "$slack" ] || { echo "$block: no $check slack at $corner" >&2; exit 1; }
      echo "$block $corner: $check slack $slack ns"
      if [ "$check" = setup ]; then
        setup=$(awk -v a="$slack" -v b="$setup" 'BEGIN { print (b == "" || a + 0 < b + 0) ? a : b }')
      else
        hold=$(awk -v a="$slack" -v b="$hold" 'BEGIN { print (b == "" || a + 0 < b + 0) ? a : b }')
      fi
    done
  done

  # Detailed-routing violations after the router's last pass
  metrics="$(value LOG_DIR)/5_2_route.json"
  count=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$metrics") || { echo "$block: no violation count in $metrics" >&2; exit 1; }
  echo "$block: $count routing violations, LVS match"
  violations=$((violations + count))
done

echo "setup_ns = $setup"
echo "hold_ns = $hold"
echo "violations = $violations"
