#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must hold the sky130A kit}"

# yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp

# clean work folder
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"

# the flow runs from the work folder, so nothing lands in the source tree or in FLOW_HOME
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work") > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "the flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "flow run time: $(( $(date +%s) - start )) s"

python3 "$root/flow/flow_report.py" "$work"

# CPU seconds of this script and the flow it waited for, for the README's table
"$root/benches/cpu_seconds.sh" $$
