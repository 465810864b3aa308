#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# TOOLS
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "flow: no ORFS Makefile in $flow_home" >&2; exit 1; }

# FRESH WORK FOLDER
# Results of an earlier run are removed, so make rebuilds every step from the RTL.
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/home"
mkdir -p "$work/home"

# Tools get a private HOME, so no user setting reaches the run.
export HOME="$work/home"

# FLOW
cd "$work"
status=0
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" WORK_HOME="$work" \
  DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=1 finish drc > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: make finish drc failed with exit $status, log in $work/flow.log" >&2
  exit 1
fi

# FIGURES
python3 "$root/flow/reports.py" "$work"
