#!/usr/bin/env bash
# Stage logic through the stock flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
cores=${NUM_CORES:-1}
results=$work/results/ihp-sg13g2/stage_logic/base
logs=$work/logs/ihp-sg13g2/stage_logic/base

log() { echo "flow: $*" >&2; }
fail() { log "FAILED: $*"; exit 1; }

[ -f "$flow_home/Makefile" ] || fail "no flow at $flow_home"

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Put the tracks on the cells' grid
cat > make_tracks.tcl <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

# Leave global routing more room on each layer
cat > fastroute.tcl <<'EOF'
set_global_routing_layer_adjustment Metal2-Metal5 0.3
set_routing_layers -signal Metal2-Metal5
EOF

# Run synthesis to detailed routing
log "synthesis to routing on $cores core(s), log in build/flow/flow.log"
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES="$cores" route 2>&1 | tee flow.log | sed -un 's/^Running \(.*\), stage \(.*\)/flow: \2 (\1)/p' >&2; then
  tail -n 20 flow.log >&2
  fail "the flow stopped"
fi
[ -f "$results/5_route.odb" ] || fail "no routed design"

# Read the route's final rule count
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
      "$logs/5_2_route.json") || fail "no rule count in the route's metrics"
[[ $drc =~ ^[0-9]+$ ]] || fail "route rule count unreadable ('$drc')"

# Time the routed design at one corner
cat > report.tcl <<'EOF'
read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Extract, then scale the wires to the corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(RC_FACTOR) -cc_factor $::env(RC_FACTOR) -gndc_factor $::env(RC_FACTOR)
write_spef $::env(CORNER).spef
read_spef $::env(CORNER).spef

# Keep the worst paths and the limit violators
report_checks -path_delay max -group_path_count 3 -digits 4 > $::env(CORNER)_setup.rpt
report_checks -path_delay min -group_path_count 3 -digits 4 > $::env(CORNER)_hold.rpt

# The fanout count crashes (signal 11) unless a fanout report has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(CORNER)_limits.rpt

puts "figure setup_slack_ns [sta::worst_slack -max]"
puts "figure hold_slack_ns [sta::worst_slack -min]"
puts "figure max_slew [sta::max_slew_violation_count]"
puts "figure max_capacitance [sta::max_capacitance_violation_count]"
puts "figure max_fanout [sta::max_fanout_violation_count]"
puts "figure antenna [check_antennas -report_file $::env(CORNER)_antenna.rpt]"
EOF

# Check that a figure is a plain number
number() {
  [[ $1 =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || return 1
  awk -v x="$1" 'BEGIN { exit !(x > -1000 && x < 1000) }'
}

# Report each corner in its own session
setup=""
hold=""
violations=$drc
log "route: $drc rule violations"
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib; rc=1.11 ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib; rc=0.89 ;;
  esac
  log "$corner: extraction and timing"
  if ! CORNER=$corner CORNER_LIB=$lib RC_FACTOR=$rc ROUTED=$results/5_route.odb \
       SDC=$root/flow/constraint.sdc RCX_RULES=$platform/rcx_patterns.rules \
       openroad -exit -no_init -threads "$cores" report.tcl > "${corner}_report.log" 2>&1; then
    tail -n 20 "${corner}_report.log" >&2
    fail "$corner: timing stopped"
  fi
  grep -E "^\[ERROR" "${corner}_report.log" >&2 && fail "$corner: timing reported errors"

  for name in setup_slack_ns hold_slack_ns max_slew max_capacitance max_fanout antenna; do
    value=$(awk -v name="$name" '$1 == "figure" && $2 == name { print $3 }' "${corner}_report.log")
    number "$value" || fail "$corner: $name unreadable ('$value')"
    log "$corner: $name = $value"
    case $name in
      setup_slack_ns) setup=$(awk -v a="$setup" -v b="$value" 'BEGIN { print (a == "" || b < a) ? b : a }') ;;
      hold_slack_ns) hold=$(awk -v a="$hold" -v b="$value" 'BEGIN { print (a == "" || b < a) ? b : a }') ;;
      *)
        [[ $value =~ ^[0-9]+$ ]] || fail "$corner: $name is not a count ('$value')"
        # Antenna rules do not depend on the corner: count them once.
        if [ "$name" != antenna ] || [ "$corner" = slow ]; then
          violations=$((violations + value))
        fi ;;
    esac
  done
done

# Print the figures
number "$setup" && number "$hold" || fail "no slack figures"
printf 'setup_slack_ns = %.4f\n' "$setup"
printf 'hold_slack_ns = %.4f\n' "$hold"
echo "violations = $violations"
