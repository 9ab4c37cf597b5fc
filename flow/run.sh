#!/usr/bin/env bash
# The logic through the stock OpenROAD flow on sky130hd, then the bench figures from its reports.
# Outputs go to build/flow (WORK_HOME); the flow starts afresh every time.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
cores="${FLOW_CORES:-4}"

for v in FLOW_HOME PDK_ROOT; do
  [ -n "${!v:-}" ] || { echo "flow: $v is not set" >&2; exit 2; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD-flow-scripts at $FLOW_HOME" >&2; exit 2; }
figures="$root/build/bin/flowfigures"
[ -x "$figures" ] || { echo "flow: $figures is missing (make build/bin/flowfigures)" >&2; exit 2; }

rm -rf "$work"
mkdir -p "$work"

# Stock flow through the final report, clear of any make that called this script
start=$(date +%s)
if ! /usr/bin/time -f 'flow time: %e s wall, %U s user, %S s system' -o "$work/time.txt" \
     env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     MALLARD_ROOT="$root" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed after $(( $(date +%s) - start )) s, see $work/flow.log" >&2
  exit 1
fi
cat "$work/time.txt"

# Figures
logs="$work/logs/sky130hd/mallard_logic/base"
reports="$work/reports/sky130hd/mallard_logic/base"
exec "$figures" "$reports/6_corner_slack.rpt" "$logs/5_2_route.json"
