#!/bin/sh
# Builds and runs the self-checking bench of sharne_ctrl (tests/logic/bench.sv) in Icarus.
# usage: tests/logic/run_bench.sh [rtl|gates]     (from anywhere; default rtl)
#   rtl:   rtl/sharne_ctrl.sv
#   gates: build/ctrl/sharne_ctrl.v (make ctrl) with the kit's cell Verilog models
#          (or $SIGNOFF_NETLIST_V, e.g. the flow's 6_final.v)
# Prints "failures = N"; exits non-zero if the bench could not be built or run.
set -e
ROOT=${ROOT:-$(cd "$(dirname "$0")/../.." && pwd)}
VIEW=${1:-rtl}
OUT=${SIGNOFF_DIR:-$ROOT/build/ctrl/tests}
mkdir -p "$OUT"
KIT=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
case $VIEW in
  rtl)   SRC="$ROOT/rtl/sharne_ctrl.sv" ;;
  gates) NET=${SIGNOFF_NETLIST_V:-$ROOT/build/ctrl/sharne_ctrl.v}
         test -s "$NET" || { echo "run_bench: no gate netlist $NET (make ctrl)"; exit 2; }
         SRC="-DFUNCTIONAL -DUNIT_DELAY=#1 $ROOT/rtl/timescale.v $NET $KIT/primitives.v $KIT/sky130_fd_sc_hd.v" ;;
  *) echo "usage: $0 [rtl|gates]"; exit 2 ;;
esac
iverilog -g2012 -o "$OUT/bench_$VIEW.vvp" -s bench "$ROOT/tests/logic/bench.sv" $SRC
vvp -n "$OUT/bench_$VIEW.vvp" > "$OUT/bench_$VIEW.log" 2>&1 || { cat "$OUT/bench_$VIEW.log"; echo "run_bench: vvp failed"; exit 1; }
grep -v '^VCD\|\$finish' "$OUT/bench_$VIEW.log" | head -25
grep -q '^failures = [0-9]*$' "$OUT/bench_$VIEW.log" || { echo "run_bench: no figure printed"; exit 1; }
