#!/bin/sh
# Icarus reset test of the synthesised gate netlist of sharne_ctrl (tests/logic/reset.sv)
# with the kit's cell Verilog models (-DFUNCTIONAL -DUNIT_DELAY=#1).
# usage: tests/logic/run_reset.sh        (from anywhere; needs build/ctrl/sharne_ctrl.v: make ctrl)
# Prints "x_outputs = N"; exits non-zero if the test could not be built or run.
set -e
ROOT=${ROOT:-$(cd "$(dirname "$0")/../.." && pwd)}
OUT=${SIGNOFF_DIR:-$ROOT/build/ctrl/tests}
NET=${SIGNOFF_NETLIST_V:-$ROOT/build/ctrl/sharne_ctrl.v}
mkdir -p "$OUT"
test -s "$NET" || { echo "run_reset: no gate netlist $NET (make ctrl)"; exit 2; }
KIT=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$OUT/reset.vvp" -s reset_test \
  "$ROOT/tests/logic/reset.sv" "$ROOT/rtl/timescale.v" "$NET" "$KIT/primitives.v" "$KIT/sky130_fd_sc_hd.v"
vvp -n "$OUT/reset.vvp" > "$OUT/reset.log" 2>&1 || { cat "$OUT/reset.log"; echo "run_reset: vvp failed"; exit 1; }
grep -v '\$finish' "$OUT/reset.log"
grep -q '^x_outputs = [0-9]*$' "$OUT/reset.log" || { echo "run_reset: no figure printed"; exit 1; }
