#!/usr/bin/env bash
# Builds tick_ctrl with the stock OpenROAD flow (ORFS at $FLOW_HOME) from a clean state into
# build/flow, then times the routed design at the slow and fast corners, each loaded alone with
# the SDC's +-5 % derate and the flow's extracted parasitics, and prints three lines:
#   setup_slack_ns = X      worst setup slack over both corners
#   hold_slack_ns = Y       worst hold slack over both corners
#   route_violations = N    the detailed router's DRC count after its last iteration
# Any failure, time-out or figure that cannot be read exits non-zero.
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow directory}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit holding sky130A}"
for tool in make openroad yosys klayout timeout; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool is not installed" >&2; exit 1; }
done

root=$PWD
work=$root/build/flow
variant=base
results=$work/results/sky130hd/tick_ctrl/$variant
logs=$work/logs/sky130hd/tick_ctrl/$variant
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# a clean build on every run, so no stage is reused from an older configuration
rm -rf "$work"
mkdir -p "$work"

if ! timeout "${FLOW_TIMEOUT:-1800}" make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" FLOW_VARIANT="$variant" NUM_CORES="${NUM_CORES:-2}" \
  >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "run.sh: the ORFS flow failed or timed out (build/flow/flow.log)" >&2
  exit 1
fi
for f in 6_final.odb 6_final.spef 6_final.gds 1_2_yosys.v; do
  [ -s "$results/$f" ] || { echo "run.sh: $results/$f is missing" >&2; exit 1; }
done

# one OpenROAD per corner, so each sees its own Liberty file alone
sta_corner() { # name liberty
  TICK_LIB="$2" TICK_RESULTS="$results" TICK_SDC="$root/flow/tick_ctrl.sdc" \
    TICK_REPORT="$work/sta_$1.rpt" timeout 300 openroad -no_init -no_splash -exit /dev/stdin <<'EOF'
if {[catch {
  set ::clock_tree_built 1
  read_liberty $::env(TICK_LIB)
  read_db $::env(TICK_RESULTS)/6_final.odb
  read_sdc $::env(TICK_SDC)
  read_spef $::env(TICK_RESULTS)/6_final.spef
  report_checks -path_delay min_max -format full_clock_expanded > $::env(TICK_REPORT)
  puts "tick_slack setup [sta::worst_slack -max]"
  puts "tick_slack hold [sta::worst_slack -min]"
} err]} {
  puts stderr "sta: $err"
  exit 1
}
EOF
}
sta_out=
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  out=$(sta_corner "${corner%%:*}" "$libs/sky130_fd_sc_hd__${corner#*:}.lib" 2>&1) ||
    { printf '%s\n' "$out" >&2; echo "run.sh: STA failed at ${corner%%:*}" >&2; exit 1; }
  sta_out+=$out$'\n'
done

# the worst of the corners' figures; a slack the size of STA's infinity means nothing was timed
worst() { # setup|hold
  awk -v kind="$1" '
    $1 == "tick_slack" && $2 == kind {
      if ($3 !~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ || $3 + 0 > 1e6 || $3 + 0 < -1e6) exit 1
      n++; if (n == 1 || $3 + 0 < w) w = $3 + 0
    }
    END { if (n != 2) exit 1; printf "%.3f\n", w }' <<<"$sta_out"
}
setup=$(worst setup) || { printf '%s\n' "$sta_out" >&2; echo "run.sh: no setup slack at both corners" >&2; exit 1; }
hold=$(worst hold) || { printf '%s\n' "$sta_out" >&2; echo "run.sh: no hold slack at both corners" >&2; exit 1; }

# DRT-0199 is printed after each detailed-routing iteration; the last one is the final count
drc=$(sed -nE 's/.*\[INFO DRT-0199\] +Number of violations = ([0-9]+)\..*/\1/p' \
  "$logs/5_2_route.log" | tail -n 1)
[ -n "$drc" ] || { echo "run.sh: no violation count in $logs/5_2_route.log" >&2; exit 1; }

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $drc"
