#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh    ORFS flow and routed checks of the gain register
# ---------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
design=sky130hd/gain_reg/base
results=$work/results/$design
reports=$work/reports/$design
logs=$work/logs/$design

export TMPDIR=/tmp
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
: "${FLOW_HOME:?must name the ORFS flow folder}"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

# Fresh work folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Flow to the final layout and its DRC
start=$SECONDS
for target in finish drc; do
  if ! "${orfs[@]}" "$target" >> flow.log 2>&1; then
    tail -n 30 flow.log >&2
    fail "ORFS target $target failed, see $work/flow.log"
  fi
done

# Routed timing at both corners
# The SDC is read again from flow/ so that the derates are certain to be in
# force, whatever the flow's own copy has kept.
cat > final_sta.tcl <<'TCL'
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
foreach corner $::env(CORNERS) {
  puts "slack $corner setup [worst_slack -max -corner $corner]"
  puts "slack $corner hold [worst_slack -min -corner $corner]"
}
TCL
"${orfs[@]}" run RUN_SCRIPT="$work/final_sta.tcl" RUN_LOG_NAME_STEM=final_sta \
  > sta.log 2>&1 || fail "routed timing failed, see $work/sta.log"

# Figures
number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'

worst() {
  local kind=$1 values value
  values=$(awk -v kind="$kind" '$1 == "slack" && $3 == kind { print $4 }' sta.log)
  [ "$(wc -w <<< "$values")" -eq 2 ] || fail "no $kind slack for both corners"
  for value in $values; do
    [[ $value =~ $number ]] || fail "unreadable $kind slack: $value"
    awk -v value="$value" 'BEGIN { exit !(value > -1e6 && value < 1e6) }' \
      || fail "$kind slack out of range: $value"
  done
  printf '%s\n' $values | sort -g | head -n 1 | xargs printf '%.4f'
}

setup=$(worst setup)
hold=$(worst hold)

route_json=$logs/5_2_route.json
[ -f "$route_json" ] || fail "missing $route_json"
route_drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$route_json") || fail "no routing DRC count in $route_json"
[ -f "$reports/6_drc_count.rpt" ] || fail "missing $reports/6_drc_count.rpt"
final_drc=$(tr -d '[:space:]' < "$reports/6_drc_count.rpt")
[[ $route_drc =~ ^[0-9]+$ ]] || fail "unreadable routing DRC count: $route_drc"
[[ $final_drc =~ ^[0-9]+$ ]] || fail "unreadable final DRC count: $final_drc"

echo "flow time $((SECONDS - start)) s" >&2
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((route_drc + final_drc))"
