#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
config=$root/flow/quota_seq/config.mk
sdc=$root/flow/quota_seq/constraint.sdc
work=$root/build/flow
results=$work/results/ihp-sg13g2/quota_seq/base
logs=$work/logs/ihp-sg13g2/quota_seq/base

fail() {
  echo "flow/run.sh: $*" >&2
  exit 1
}

: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in make yosys openroad klayout sta python3 iverilog vvp; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[[ -f $root/rtl/quota_seq.sv ]] || fail "rtl/quota_seq.sv is missing"

# CLEAN BUILD
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Routing tracks on the cells' grid, named by MAKE_TRACKS in config.mk
cat > "$work/tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

# STOCK FLOW
# The flow runs from build/flow with the stock Makefile given by -f, so that no tool writes
# into FLOW_HOME. It stops after the final report: the flow's own LVS fails as installed.
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2)
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow failed (build/flow/flow.log)"
fi
for file in 6_final.v 6_final.spef 6_final.odb 6_final.gds; do
  [[ -s $results/$file ]] || fail "the flow wrote no $file"
done

# ROUTER'S VIOLATIONS
violations=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
EOF
) || fail "no violation count in the detailed router's metrics"
[[ $violations =~ ^[0-9]+$ ]] || fail "unreadable violation count: $violations"

# SLACK AT EACH CORNER
# One corner is loaded a session, with the final netlist, the flow's extracted parasitics and
# the committed SDC, whose derate is 5 % early and late.
cat > "$work/sta.tcl" <<'EOF'
foreach library $::env(LIBERTY) {
  read_liberty $library
}
read_verilog $::env(RESULTS)/6_final.v
link_design quota_seq
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

with_output_to_variable problems {
  check_setup -verbose
}
if { [string trim $problems] ne "" } {
  puts stderr $problems
  exit 1
}
report_checks -path_delay min_max -format full_clock_expanded > $::env(REPORT)
puts "setup [worst_slack -max]"
puts "hold [worst_slack -min]"
EOF

worst=
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  [[ -n $liberty ]] || fail "no $variable in the flow's settings"
  log=$work/sta_$corner.log
  LIBERTY=$liberty RESULTS=$results SDC=$sdc REPORT=$work/sta_$corner.rpt \
    sta -no_init -no_splash -exit "$work/sta.tcl" > "$log" 2>&1 ||
    { cat "$log" >&2; fail "OpenSTA failed at the $corner corner"; }
  for check in setup hold; do
    slack=$(awk -v check="$check" '$1 == check { print $2 }' "$log")
    awk -v s="$slack" 'BEGIN { exit !(s ~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ && s > -1e6 && s < 1e6) }' ||
      fail "no $check slack at the $corner corner: ${slack:-none}"
    echo "$corner $check slack $slack ns" >&2
    worst=$(awk -v a="$slack" -v b="${worst:-$slack}" 'BEGIN { print (a < b ? a : b) }')
  done
done

# ROUTED NETLIST UNDER THE SEQUENCER'S BENCHES
# The flow's LVS fails as installed, so the routed netlist is run through the self-checking
# bench and the reset test instead. Icarus refuses the cells' specify blocks, and the cells'
# flops read the delayed copies of their pins that those blocks make: the run-time copy of the
# cell models drops the blocks and reads the pins themselves (zero delay).
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
[[ -f $cells/sg13g2_stdcell.v && -f $cells/sg13g2_udp.v ]] || fail "no cell models in $cells"
sed -e '/^\s*specify\b/,/^\s*endspecify\b/d' -e 's/delayed_//g' "$cells/sg13g2_stdcell.v" > "$work/cells_zero_delay.v"
routed() {
  local name=$1 figure=$2; shift 2
  iverilog -g2012 -Wno-timescale -o "$work/$name.vvp" -s "$name" "$@" "$results/6_final.v" \
    "$work/cells_zero_delay.v" "$cells/sg13g2_udp.v" > "$work/$name.compile.log" 2>&1 ||
    { cat "$work/$name.compile.log" >&2; fail "iverilog failed on the routed netlist ($name)"; }
  vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 ||
    { tail -n 20 "$work/$name.log" >&2; fail "vvp failed on the routed netlist ($name)"; }
  local value
  value=$(sed -n "s/^$figure = \([0-9][0-9]*\)$/\1/p" "$work/$name.log")
  [[ -n $value ]] || fail "no $figure line from $name on the routed netlist"
  echo "$value"
}
routed_failures=$(routed quota_seq_tb failures "$root/tb/quota_seq_tb.sv" "$root/model/quota_model.sv")
routed_unknown=$(routed quota_seq_reset_tb unknown_outputs "$root/tb/quota_seq_reset_tb.sv")

printf 'worst_slack_ns = %.4f\n' "$worst"
echo "violations = $violations"
echo "routed_failures = $routed_failures"
echo "routed_unknown_outputs = $routed_unknown"
