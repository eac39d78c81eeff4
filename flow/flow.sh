#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------
# flow.sh: sar_logic through the stock OpenROAD flow, timed
# ----------------------------------------------------------------------------------------------
# bash flow/flow.sh [RUN_FOLDER]      (default $SIGNOFF_DIR, else build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
dir=${1:-${SIGNOFF_DIR:-$root/build/flow}}
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
cd "$dir"

fail() {
  echo "flow: $1" >&2
  [ -n "${2:-}" ] && [ -f "$2" ] && tail -n 30 "$2" >&2
  exit 1
}

# ---- stock flow ------------------------------------------------------------------------------
# A fresh run each time, so that no result of an earlier run is read as this one's.
rm -rf logs objects reports results sta_*.log sar_logic_routed.json sar_logic_cells.spice
# Yosys's abc hangs with another TMPDIR on this machine.
TMPDIR=/tmp make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$dir" \
  > flow.log 2>&1 || fail "the stock flow stopped" flow.log

results=$dir/results/sky130hd/sar_logic/base
logs=$dir/logs/sky130hd/sar_logic/base
reports=$dir/reports/sky130hd/sar_logic/base
for file in "$results/6_final.odb" "$results/6_final.gds" "$results/6_final.v" \
            "$results/6_final.spef" "$logs/5_2_route.json"; do
  [ -s "$file" ] || fail "the flow left no $file"
done
# The router's report is empty when no violation is left.
[ -f "$reports/5_route_drc.rpt" ] || fail "the flow left no $reports/5_route_drc.rpt"

# ---- detailed-route violations ---------------------------------------------------------------
# The router's metric and its last report must agree.
metric=$(python3 -c '
import json, sys
value = json.load(open(sys.argv[1])).get("detailedroute__route__drc_errors")
if not isinstance(value, int):
    sys.exit("no detailedroute__route__drc_errors")
print(value)' "$logs/5_2_route.json") || fail "no violation count in 5_2_route.json"
listed=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
[ "$metric" -eq "$listed" ] || fail "5_2_route.json counts $metric violations, 5_route_drc.rpt lists $listed"

# ---- timing, one corner a session ------------------------------------------------------------
# The flow extracts one RC set (its rcx_patterns.rules), so both corners read the same SPEF.
figures=()
for pair in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  corner=${pair%%:*}
  LIB="$kit/lib/sky130_fd_sc_hd__${pair#*:}.lib" NETLIST="$results/6_final.v" \
    SPEF="$results/6_final.spef" SDC="$root/flow/sar_logic.sdc" CORNER=$corner \
    sta -no_init -exit "$root/flow/flow_sta.tcl" > "sta_$corner.log" 2>&1 \
    || fail "OpenSTA stopped at the $corner corner" "sta_$corner.log"
  for name in setup_slack_ns hold_slack_ns cell_area_um2; do
    line=$(grep -E "^${name}_${corner} = -?[0-9]+\.[0-9]+$" "sta_$corner.log") \
      || fail "no $name at $corner" "sta_$corner.log"
    figures+=("$line")
  done
done

figure() {
  printf '%s\n' "${figures[@]}" | awk -v name="$1" '$1 == name { print $3 }'
}
worst() {
  awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f\n", (a < b ? a : b) }'
}
setup=$(worst "$(figure setup_slack_ns_slow)" "$(figure setup_slack_ns_fast)")
hold=$(worst "$(figure hold_slack_ns_slow)" "$(figure hold_slack_ns_fast)")
area=$(figure cell_area_um2_slow)

# ---- routed netlist for the power bench ------------------------------------------------------
TMPDIR=/tmp yosys -q -l routed_yosys.log -p "read_verilog -lib $kit/verilog/sky130_fd_sc_hd__blackbox.v; \
  read_verilog $results/6_final.v; hierarchy -check -top sar_logic; write_json sar_logic_routed.json" \
  > /dev/null 2>&1 || fail "Yosys could not read 6_final.v" routed_yosys.log
cells=$(python3 "$root/flow/cells2spice.py" --source flow sar_logic_routed.json \
  "$kit/spice/sky130_fd_sc_hd.spice" sar_logic_cells.spice) || fail "cells2spice stopped"
[[ "$cells" =~ ^cells\ =\ [0-9]+$ ]] || fail "cells2spice printed '$cells'"

# ---- figures ---------------------------------------------------------------------------------
echo "route_violations = $metric"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
printf '%s\n' "${figures[@]}" | grep -v '^cell_area'
echo "$cells"
echo "cell_area_um2 = $area"
