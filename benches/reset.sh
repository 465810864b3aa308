#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"

command -v iverilog >/dev/null || { echo "reset: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null || { echo "reset: vvp not found" >&2; exit 1; }

iverilog -g2012 -s reset_tb -o "$work/reset_tb.vvp" \
  "$root/rtl/rovtrack_ctrl.sv" "$root/tests/cases/reset_tb.sv"
vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log"

# Exactly one result line must be present.
result=$(grep -E '^x_outputs = [0-9]+$' "$work/reset_tb.log" || true)
if [ "$(printf '%s\n' "$result" | grep -c .)" -ne 1 ]; then
  echo "reset: no result line in $work/reset_tb.log" >&2
  exit 1
fi
echo "$result"
