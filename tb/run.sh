#!/usr/bin/env bash
# calctl: the logic bench
set -euo pipefail
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
iverilog -g2012 -o "$out/calctl_tb.vvp" rtl/calctl.sv tb/calctl_tb.sv
iverilog -g2012 -o "$out/calctl_reset_tb.vvp" rtl/calctl.sv tb/calctl_reset_tb.sv
vvp -n "$out/calctl_tb.vvp" > "$out/calctl_tb.log"
vvp -n "$out/calctl_reset_tb.vvp" > "$out/calctl_reset_tb.log"
f1=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/calctl_tb.log")
f2=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/calctl_reset_tb.log")
u=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/calctl_reset_tb.log")
if [ -z "$f1" ] || [ -z "$f2" ] || [ -z "$u" ]; then
  echo "logic: a bench did not report"; cat "$out"/*.log; exit 1
fi
grep '^FAIL' "$out"/*.log | head -20 || true
sed -n 's/^checks = /model checks = /p' "$out/calctl_tb.log"
echo "failures = $((f1 + f2))"
echo "unknown_outputs = $u"
