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
cat > routed_design.tcl <<'TCL'
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
TCL
{ cat routed_design.tcl; cat <<'TCL'
foreach corner $::env(CORNERS) {
  puts "slack $corner setup [worst_slack -max -corner $corner]"
  puts "slack $corner hold [worst_slack -min -corner $corner]"
}
TCL
} > final_sta.tcl
"${orfs[@]}" run RUN_SCRIPT="$work/final_sta.tcl" RUN_LOG_NAME_STEM=final_sta \
  > sta.log 2>&1 || fail "routed timing failed, see $work/sta.log"

# Datasheet timing at both corners
# Pin times, clk-to-sel delays and the shortest clk period go to
# timing.rpt, beside the figures and not among them.
{ cat routed_design.tcl; cat <<'TCL'

# Worst path of a kind
# Path ends die with the next search, so their values are copied at once.
proc worst_path {corner delay args} {
  set ends [find_timing_paths {*}$args -path_delay $delay -scenes $corner \
              -group_path_count 1000 -endpoint_path_count 1]
  if {[llength $ends] == 0} {
    error "no $delay path at $corner for $args"
  }
  set worst {}
  foreach end $ends {
    set slack [get_property $end slack]
    if {$worst eq {} || $slack < [dict get $worst slack]} {
      set points [get_property $end points]
      set worst [dict create slack $slack \
                   start [get_property [lindex $points 0] arrival] \
                   end [get_property [lindex $points end] arrival]]
    }
  }
  return $worst
}

set report [open $::env(TIMING_REPORT) w]
proc row {corner parameter pin value unit} {
  puts $::report [format "%-6s %-18s %-8s %9.3f %s" $corner $parameter $pin $value $unit]
}
puts $report [format "%-6s %-18s %-8s %9s %s" corner parameter pin value unit]

# Pin times at the SDC's clock
# Setup and recovery count back from the next edge and hold and removal
# forward from the launching edge, both at clk's pin, so that the port
# budgets of the SDC drop out.
set period [get_property [get_clocks clk] period]
set inputs {strobe code[0] code[1] code[2] code[3]}
foreach corner $::env(CORNERS) {
  foreach pin $inputs {
    set late  [worst_path $corner max -from [get_ports $pin]]
    set early [worst_path $corner min -from [get_ports $pin]]
    row $corner setup $pin [expr {$period - [dict get $late slack] - [dict get $late start]}] ns
    row $corner hold  $pin [expr {[dict get $early start] - [dict get $early slack]}] ns
  }
  set late  [worst_path $corner max -from [get_ports rst_n]]
  set early [worst_path $corner min -from [get_ports rst_n]]
  row $corner recovery rst_n [expr {$period - [dict get $late slack] - [dict get $late start]}] ns
  row $corner removal  rst_n [expr {[dict get $early start] - [dict get $early slack]}] ns

  set late  [worst_path $corner max -to [get_ports sel*]]
  set early [worst_path $corner min -to [get_ports sel*]]
  row $corner clk_to_sel_max sel [dict get $late end] ns
  row $corner clk_to_sel_min sel [dict get $early end] ns

  set internal [worst_path $corner max -from [all_registers -clock_pins] -to [all_registers -data_pins]]
  set all      [worst_path $corner max]
  set internal_period [expr {$period - [dict get $internal slack]}]
  set ports_period    [expr {$period - [dict get $all slack]}]
  row $corner period_internal - $internal_period ns
  row $corner period_ports    - $ports_period ns
  row $corner fmax_ports      - [expr {1000.0 / $ports_period}] MHz
}

# Slacks at both ends of the clk range
# clk is redefined on its port, which keeps the port delays that refer to it.
foreach clock_period {20.0 200.0} {
  create_clock -name clk -period $clock_period [get_ports clk]
  set_propagated_clock [all_clocks]
  foreach corner $::env(CORNERS) {
    set megahertz [format "%.0f" [expr {1000.0 / $clock_period}]]
    row $corner setup_slack_${megahertz}MHz - [dict get [worst_path $corner max] slack] ns
    row $corner hold_slack_${megahertz}MHz  - [dict get [worst_path $corner min] slack] ns
  }
}
close $report
TCL
} > datasheet_sta.tcl
rm -f timing.rpt
TIMING_REPORT="$work/timing.rpt" "${orfs[@]}" run RUN_SCRIPT="$work/datasheet_sta.tcl" \
  RUN_LOG_NAME_STEM=datasheet_sta > datasheet_sta.log 2>&1 \
  || fail "datasheet timing failed, see $work/datasheet_sta.log"
[ -f timing.rpt ] || fail "no timing.rpt, see $work/datasheet_sta.log"
rows=$(awk 'NR > 1 && NF == 5 && $4 ~ /^-?[0-9]+\.[0-9]+$/' timing.rpt | wc -l)
[ "$rows" -eq 42 ] || fail "timing.rpt holds $rows readable rows, not 42"
cat timing.rpt >&2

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
