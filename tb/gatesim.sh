#!/usr/bin/env bash
# calctl: benches on the routed netlist
set -euo pipefail
cd "$(dirname "$0")/.."
netlist=${1:-build/flow/results/sky130hd/calctl/base/6_final.v}
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
out=build/gatesim
test -f "$netlist" || { echo "gatesim: no netlist at $netlist (make flow)"; exit 1; }
mkdir -p "$out"
for bench in calctl_tb calctl_reset_tb; do
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DREAD_DELAY=10 -o "$out/$bench.vvp" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist" "tb/$bench.sv"
  vvp -n "$out/$bench.vvp" > "$out/$bench.log"
done
f1=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/calctl_tb.log")
f2=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/calctl_reset_tb.log")
u=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/calctl_reset_tb.log")
if [ -z "$f1" ] || [ -z "$f2" ] || [ -z "$u" ]; then
  echo "gatesim: a bench did not report"; cat "$out"/*.log; exit 1
fi
grep '^FAIL' "$out"/*.log | head -20 || true
echo "netlist = $netlist"
sed -n 's/^checks = /model checks = /p' "$out/calctl_tb.log"
echo "failures = $((f1 + f2))"
echo "unknown_outputs = $u"
[ "$((f1 + f2 + u))" -eq 0 ]
