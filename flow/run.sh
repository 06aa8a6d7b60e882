#!/usr/bin/env bash
# stock ORFS flow on the controller, after-route timing at the slow and fast
# corners, and the three figures on stdout
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform_lib=$flow_home/platforms/ihp-sg13g2/lib

# a command bench works in its own folder
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
results=$work/results/ihp-sg13g2/norvic_ctrl/base
logs=$work/logs/ihp-sg13g2/norvic_ctrl/base
reports=$work/reports/ihp-sg13g2/norvic_ctrl/base

# yosys-abc hangs with a long TMPDIR or without a terminal type
export TMPDIR=/tmp
if [ -z "${TERM:-}" ] || [ "$TERM" = dumb ]; then
  export TERM=xterm
fi
export NUM_CORES=${NUM_CORES:-2}

fail() {
  echo "flow: $*" >&2
  exit 1
}

# stock flow, from a clean work folder
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" FLOW_HOME="$flow_home" NUM_CORES="$NUM_CORES" finish \
    >"$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  fail "the ORFS flow failed, see $work/flow.log"
fi
echo "flow: ORFS took $(( $(date +%s) - start )) s" >&2

# one corner loaded at a time
declare -A liberty=(
  [slow]=$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
timing_args=()
for corner in slow fast; do
  if ! FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBERTY=${liberty[$corner]} \
      FLOW_SDC=$root/flow/constraint.sdc FLOW_REPORT=$work/timing_$corner.rpt \
      openroad -no_init -no_splash -threads "$NUM_CORES" -exit "$root/flow/timing.tcl" \
      >"$work/timing_$corner.log" 2>&1; then
    tail -20 "$work/timing_$corner.log" >&2
    fail "timing at the $corner corner failed"
  fi
  timing_args+=(--timing "$work/timing_$corner.rpt")
done

python3 "$root/flow/figures.py" "${timing_args[@]}" \
  --route-log "$logs/5_2_route.log" --drc-report "$reports/5_route_drc.rpt"
