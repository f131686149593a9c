#!/bin/sh
# Runs sharne_ctrl through the stock OpenROAD flow (ORFS in $FLOW_HOME, platform sky130hd),
# at its slow (ss 100C 1.60V) and fast (ff -40C 1.95V) corners with a 5% derate
# (rtl/flow/config.mk, rtl/flow/constraint.sdc), in build/ctrl/flow (or $SIGNOFF_DIR/flow).
# usage: rtl/flow.sh            from anywhere
# Prints route_violations, setup_slack_ns and hold_slack_ns (worst over both corners);
# exits non-zero if the flow fails or a figure is missing.
set -e
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${SIGNOFF_DIR:-$ROOT/build/ctrl}/flow
mkdir -p "$WORK"
export ROOT
# the gate netlist that the flow places (make ctrl builds it too)
test -s "$ROOT/build/ctrl/sharne_ctrl.v" || (cd "$ROOT" && mkdir -p build/ctrl && TMPDIR=/tmp yosys -q -c rtl/synth.tcl)
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/rtl/flow/config.mk" WORK_HOME="$WORK" \
  FLOW_VARIANT=base > "$WORK/flow.log" 2>&1 || { tail -30 "$WORK/flow.log"; echo "flow: ORFS failed"; exit 1; }
R=$WORK/results/sky130hd/sharne_ctrl/base
L=$WORK/logs/sky130hd/sharne_ctrl/base
test -s "$R/6_final.odb" || { echo "flow: no 6_final.odb"; exit 1; }
# worst slack at each corner on its own (as sign-off judges), routed parasitics (6_final.spef),
# with the project's SDC (write_sdc drops set_timing_derate from 6_final.sdc)
for C in slow fast; do
  case $C in slow) LIB=ss_100C_1v60 ;; fast) LIB=ff_n40C_1v95 ;; esac
  cat > "$WORK/sta_$C.tcl" <<TCL
read_liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$LIB.lib
read_db $R/6_final.odb
read_sdc $ROOT/rtl/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $R/6_final.spef
puts "cells [llength [get_cells *]]"
puts "sta $C setup [sta::format_time [sta::worst_slack_cmd max] 4] hold [sta::format_time [sta::worst_slack_cmd min] 4]"
TCL
  openroad -no_init -exit "$WORK/sta_$C.tcl" > "$WORK/sta_$C.log" 2>&1 || { cat "$WORK/sta_$C.log"; echo "flow: STA failed ($C)"; exit 1; }
done
python3 - "$WORK" "$L" <<'PY'
import json, glob, re, sys, os
work, logs = sys.argv[1:]
m = {}
for f in sorted(glob.glob(os.path.join(logs, "*.json"))):
    try:
        m.update(json.load(open(f)))
    except Exception:
        pass
drc = m.get("detailedroute__route__drc_errors")
setup, hold = [], []
for c in ("slow", "fast"):
    txt = open(os.path.join(work, "sta_%s.log" % c)).read()
    r = re.search(r"^sta %s setup (\S+) hold (\S+)" % c, txt, re.M)
    if not r:
        print("flow: no slack in sta_%s.log" % c); sys.exit(1)
    print("  %s corner: setup %s ns, hold %s ns" % (c, r.group(1), r.group(2)))
    setup.append(r.group(1)); hold.append(r.group(2))
if drc is None or not setup or not hold:
    print("flow: metrics missing (drc %s, setup %s, hold %s)" % (drc, setup, hold)); sys.exit(1)
print("route_violations = %d" % int(drc))
print("setup_slack_ns = %.3f" % min(float(v) for v in setup))
print("hold_slack_ns = %.3f" % min(float(v) for v in hold))
print("  flow's own multi-corner figures: setup %s, hold %s" % (m.get("finish__timing__setup__ws"), m.get("finish__timing__hold__ws")))
PY
