#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

iverilog -g2012 -o "$work/bench.vvp" "$root/rtl/seq.sv" "$root/tests/logic/seq_tb.sv"
iverilog -g2012 -o "$work/reset.vvp" "$root/rtl/seq.sv" "$root/tests/logic/seq_reset_tb.sv"
timeout 900 vvp -n "$work/bench.vvp" > "$work/bench.log"
timeout 900 vvp -n "$work/reset.vvp" > "$work/reset.log"

# a run that ends without its figure counts as a tool failure
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/bench.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/reset.log")
if [ -z "$failures" ] || [ -z "$unknown" ]; then
  cat "$work/bench.log" "$work/reset.log" >&2
  exit 1
fi

grep '^mismatch\|^unknown output' "$work/bench.log" "$work/reset.log" >&2 || true
echo "failures = $failures"
echo "unknown_outputs = $unknown"
