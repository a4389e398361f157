#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
base=ihp-sg13g2/twinsar_ctrl/base

# TOOLS
for tool in make yosys openroad; do
  command -v $tool >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: no OpenROAD-flow-scripts at FLOW_HOME" >&2; exit 1; }

# FLOW
# Called from another make (make check runs the configurations side by side), the stock flow joined that make's
# job server with -k and lost its floorplan's SDC to a parallel rule: it runs on its own settings.
unset MAKEFLAGS MFLAGS MAKELEVEL
# The flow's `make lvs` fails as installed, so the script stops at `finish` and runs no LVS.
# OpenMP threads sleep while they wait: spinning tripled global placement's CPU time on this small block.
export OMP_WAIT_POLICY=passive
rm -rf "$work"
mkdir -p "$work"
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" TWINSAR_ROOT="$root" WORK_HOME="$work"
      NUM_CORES="$(nproc)")
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow: the stock flow failed (build/flow/flow.log)" >&2
  exit 1
fi

# TIMING, ANTENNAS AND POWER
"${flow[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=twinsar_report > "$work/report.log" 2>&1 || true
figure() {
  sed -n "s/^$1 = \(-\?[0-9.]\+\)$/\1/p" "$work/report.log" | tail -1
}
setup=$(figure setup_slack_ns)
hold=$(figure hold_slack_ns)
antennas=$(figure antenna_violations)

# ROUTING DRC
# The detailed router's last count of violations.
drc=$(sed -n 's/.*Number of violations = \([0-9]\+\).*/\1/p' "$work/logs/$base/5_2_route.log" | tail -1)

for value in "$setup" "$hold" "$antennas" "$drc"; do
  if [ -z "$value" ]; then
    tail -30 "$work/report.log" >&2
    echo "flow: a figure is missing from the reports (build/flow/report.log)" >&2
    exit 1
  fi
done

# POWER
# Typical corner, default activity: an estimate, reported apart from the analog power.
power=$(awk '$1 == "Total" && NF == 6 { printf "%.3f", $5 * 1e3 }' "$work/report.log")
[ -n "$power" ] || { echo "flow: no power report (build/flow/report.log)" >&2; exit 1; }
grep -E '^(Sequential|Combinational|Clock) ' "$work/report.log"
echo "power_mw = $power"
echo "routing_drc = $drc"
echo "antenna_violations = $antennas"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antennas))"
