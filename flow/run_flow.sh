#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export WORK_HOME=$work FLOW_VARIANT=base
results=$work/results/sky130hd/clema_sequencer/base
logs=$work/logs/sky130hd/clema_sequencer/base

# Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb.
export TMPDIR=/tmp

# The sign-off runs every bench with OMP_NUM_THREADS=1, which nproc and OpenROAD honour. The
# flow runs beside the column's other simulations, which hold six cores of eight, so it takes
# FLOW_CORES threads rather than every core.
unset OMP_NUM_THREADS
export NUM_CORES=${FLOW_CORES:-3}

fail() { echo "run_flow: $*" >&2; exit 1; }
flow() { make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "$@"; }
cd "$work"

# FLOW
if ! flow > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  fail "the flow failed, see $work/flow.log"
fi

# One th lane of 31 bits for each of the 16 columns
grep -Eq 'output +\[495:0\] +th *;' "$results/1_2_yosys.v" ||
  fail "the netlist has no 496-bit th, so COLUMNS did not reach synthesis"

# CORNER TIMING
# The flow's own 6_final.spef is read, because OpenRCX extracted it from the routed wires.
# Its one nominal RC set serves both corners.
for corner in slow fast; do
  library=$(flow print-${corner^^}_LIB_FILES | sed -n "s/^${corner^^}_LIB_FILES: //p")
  [ -f "$library" ] || fail "no Liberty file for the $corner corner"
  RESULTS_DIR=$results CLEMA_SDC=$root/flow/constraint.sdc CORNER_LIB=$library \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "sta_$corner.rpt" 2>&1 ||
    fail "timing at the $corner corner failed, see $work/sta_$corner.rpt"
done

# Worst slack of one side (max or min) at one corner
slack() {
  sed -n "s/^worst slack $1 //p" "sta_$2.rpt" | grep -Ex -- '-?[0-9]+(\.[0-9]+)?' ||
    fail "no worst $1 slack in $work/sta_$2.rpt"
}
lower() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }
slow_setup=$(slack max slow)
fast_setup=$(slack max fast)
slow_hold=$(slack min slow)
fast_hold=$(slack min fast)

# ROUTING
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json" 2> /dev/null) || fail "no detailed-route violation count in $logs/5_2_route.json"

echo "setup_slack_ns = $(lower "$slow_setup" "$fast_setup")"
echo "hold_slack_ns = $(lower "$slow_hold" "$fast_hold")"
echo "route_violations = $violations"
