#!/usr/bin/env bash
# calctl: the logic bench
set -euo pipefail
cd "$(dirname "$0")/.."
netlist=${1:-}
if [ -z "$netlist" ]; then
  # RTL: the command bench `logic`; its figures are judged by signoff
  name=logic
  out="${SIGNOFF_DIR:-build/logic}"
  flags=()
  sources=(rtl/calctl.sv)
else
  # the routed netlist (make gatesim): the kit's functional cell models at 1 ns a cell, outputs read
  # 10 ns after an edge, past the few cells of any path; any failure exits non-zero
  name=gatesim
  out=build/gatesim
  test -f "$netlist" || { echo "gatesim: no netlist at $netlist (make flow)"; exit 1; }
  cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
  flags=(-DFUNCTIONAL -DUNIT_DELAY=#1 -DREAD_DELAY=10)
  sources=("$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist")
fi
mkdir -p "$out"
for bench in calctl_tb calctl_reset_tb; do
  iverilog -g2012 "${flags[@]}" -o "$out/$bench.vvp" "${sources[@]}" "tb/$bench.sv"
  vvp -n "$out/$bench.vvp" > "$out/$bench.log"
done
f1=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/calctl_tb.log")
f2=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/calctl_reset_tb.log")
u=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/calctl_reset_tb.log")
if [ -z "$f1" ] || [ -z "$f2" ] || [ -z "$u" ]; then
  echo "$name: a bench did not report"; cat "$out"/*.log; exit 1
fi
grep '^FAIL' "$out"/*.log | head -20 || true
[ -z "$netlist" ] || echo "netlist = $netlist"
sed -n 's/^checks = /model checks = /p' "$out/calctl_tb.log"
echo "failures = $((f1 + f2))"
echo "unknown_outputs = $u"
[ -z "$netlist" ] || [ "$((f1 + f2 + u))" -eq 0 ]
