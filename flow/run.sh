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

# Take the decoder's cells from make logic, as the decks simulate them
decoder_spice=$root/build/mcs_decoder.sp
decoder_cells=$root/build/mcs_decoder_syn.v
for file in "$decoder_spice" "$decoder_cells"; do
  [ -f "$file" ] || fail "no ${file#$root/}: run make logic first"
  for source in "$root/rtl/mcs_decoder.sv" "$root/mbark/logic_netlist.py"; do
    [ "$file" -nt "$source" ] || fail "${file#$root/} is older than ${source#$root/}: run make logic"
  done
done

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

# Fix the decoder before the floorplan removes or resizes anything: its cells, and every net
# they drive or read but the shared clk and rst_n, which the clock tree and the reset fanout buffer.
# The cells on clk or rst_n (the code register) stay free: the resizer stops (RSZ-3006) when it
# must buffer a net before a fixed load. The check after the route still holds their kind and nets.
cat > keep_decoder.tcl <<'EOF'
set cells 0
set free 0
set nets 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![string match "decoder/*" [$inst getName]]} { continue }
  set shared 0
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net eq "NULL" || [$net getSigType] ne "SIGNAL"} { continue }
    if {[$net getName] in {clk rst_n}} {
      set shared 1
    } elseif {![$net isDoNotTouch]} {
      $net setDoNotTouch 1
      incr nets
    }
  }
  if {$shared} {
    incr free
  } else {
    $inst setDoNotTouch 1
    incr cells
  }
}
if {$cells == 0} { error "no decoder cells to fix" }
puts "decoder fixed: $cells cells and $nets nets; $free cells on clk or rst_n left free"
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

# List the routed decoder's cells, pins and nets; trace each net back through one-input cells
cat > decoder_dump.tcl <<'EOF'
read_db $::env(ROUTED)
proc inside {inst} { string match "decoder/*" [$inst getName] }
proc trace {net} {
  set via {}
  for {set step 0} {$step < 64} {incr step} {
    foreach bterm [$net getBTerms] {
      if {[$bterm getIoType] eq "INPUT"} { return [list [$bterm getName] $via] }
    }
    set driver ""
    foreach iterm [$net getITerms] {
      if {[$iterm isOutputSignal]} { set driver [$iterm getInst] }
    }
    if {$driver eq ""} { return [list "?" $via] }
    if {[inside $driver]} { return [list "-" $via] }
    set inputs {}
    foreach iterm [$driver getITerms] {
      if {[$iterm isInputSignal]} { lappend inputs $iterm }
    }
    if {[llength $inputs] != 1 || [[lindex $inputs 0] getNet] eq "NULL"} { return [list "?" $via] }
    lappend via [[$driver getMaster] getName]
    set net [[lindex $inputs 0] getNet]
  }
  return [list "?" $via]
}
set out [open $::env(DUMP) w]
set nets [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  if {![inside $inst]} { continue }
  set name [string range [$inst getName] [string length "decoder/"] end]
  puts $out "cell $name [[$inst getMaster] getName]"
  foreach iterm [$inst getITerms] {
    if {[$iterm getSigType] in {POWER GROUND}} { continue }
    set net [$iterm getNet]
    set pin [[$iterm getMTerm] getName]
    if {$net eq "NULL"} {
      puts $out "pin $name $pin -"
    } else {
      puts $out "pin $name $pin [$net getName]"
      dict set nets [$net getName] $net
    }
  }
}
dict for {name net} $nets {
  set ports {}
  foreach bterm [$net getBTerms] { lappend ports [$bterm getName] }
  set outside 0
  foreach iterm [$net getITerms] {
    if {![inside [$iterm getInst]]} { incr outside }
  }
  lassign [trace $net] root via
  set ports [expr {[llength $ports] ? [join $ports ,] : "-"}]
  set via [expr {[llength $via] ? [join $via ,] : "-"}]
  puts $out "net $name ports $ports root $root via $via outside $outside"
}
close $out
EOF

# Check that the routed decoder is the one the decks simulate
log "decoder: routed cells against build/mcs_decoder.sp"
if ! ROUTED=$results/5_route.odb DUMP=$work/decoder_cells.txt \
     openroad -exit -no_init -threads 1 decoder_dump.tcl > decoder_dump.log 2>&1; then
  tail -n 20 decoder_dump.log >&2
  fail "decoder: the cell list stopped"
fi
grep -E "^\[ERROR" decoder_dump.log >&2 && fail "decoder: the cell list reported errors"
(cd "$root" && python3 -m mbark.logic_netlist check "$work/decoder_cells.txt" "$decoder_spice") \
  || fail "decoder: the routed cells are not the decks' netlist"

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
report_checks -path_delay max -from [get_ports {q[*]}] -to [get_ports {fb[*] selp[*] seln[*] selcm[*]}] \
  -fields {capacitance slew} -digits 4 > $::env(CORNER)_selects.rpt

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

  # Name the worst path from the comparators to the selects
  path=$(awk '$1 == "Startpoint:" { from = $2 } $1 == "Endpoint:" { to = $2 }
              $2 == "data" && $3 == "arrival" && arrival == "" { arrival = $1 }
              $2 == "slack" { print from, to, arrival, $1; exit }' "${corner}_selects.rpt") \
    || fail "$corner: ${corner}_selects.rpt unreadable"
  read -r from to arrival slack <<< "$path" || true
  [[ ${from:-} == q\[* && ${to:-} =~ ^(fb|selp|seln|selcm)\[ ]] && number "${arrival:-}" && number "${slack:-}" \
    || fail "$corner: no path from q to the selects in ${corner}_selects.rpt"
  log "$corner: q to selects, worst $from -> $to: $arrival ns, slack $slack ns (build/flow/${corner}_selects.rpt)"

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
