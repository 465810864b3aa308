#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"

command -v iverilog >/dev/null || { echo "logic: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null || { echo "logic: vvp not found" >&2; exit 1; }

iverilog -g2012 -I "$root/benches/lib" -s logic_tb -o "$work/logic_tb.vvp" \
  "$root/rtl/rovtrack_ctrl.sv" "$root/model/rovtrack_afe.sv" \
  "$root/benches/logic/logic_reference.sv" "$root/benches/logic/logic_tb.sv"

# A time-out inside the bench ends in $fatal, which vvp returns as a failure.
if ! vvp -n "$work/logic_tb.vvp" > "$work/logic_tb.log" 2>&1; then
  tail -n 20 "$work/logic_tb.log" >&2
  echo "logic: the bench did not finish, see $work/logic_tb.log" >&2
  exit 1
fi

# vvp reports some run-time errors and goes on, so any such line fails the bench.
if grep -q 'VVP ERROR\|^ERROR' "$work/logic_tb.log"; then
  grep 'VVP ERROR\|^ERROR' "$work/logic_tb.log" | head -n 5 >&2
  echo "logic: run-time errors in $work/logic_tb.log" >&2
  exit 1
fi

grep '^FAIL ' "$work/logic_tb.log" || true

# Exactly one summary line must be present.
summary=$(grep -E '^logic: [0-9]+ checks, [0-9]+ failures$' "$work/logic_tb.log" || true)
if [ "$(printf '%s\n' "$summary" | grep -c .)" -ne 1 ]; then
  echo "logic: no summary line in $work/logic_tb.log" >&2
  exit 1
fi
checks=$(printf '%s\n' "$summary" | sed -E 's/^logic: ([0-9]+) checks.*/\1/')
failures=$(printf '%s\n' "$summary" | sed -E 's/.* ([0-9]+) failures$/\1/')
if [ "$checks" -eq 0 ]; then
  echo "logic: the bench ran no check" >&2
  exit 1
fi
echo "failures = $failures"
