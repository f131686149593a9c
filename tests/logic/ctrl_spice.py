#!/usr/bin/env python3
"""ngspice benches of sharne_ctrl's transistor view (kit cell netlists) and co-simulation view.

  wake     PD release and 40 clocks at 2 MHz with a code sequence that holds every code 0..15;
           every output sampled 100 ns after each rising edge against a reference model.
           Prints wake_mismatches, ready_edge, rst_fall_edge, hold_fall_edge, clk_to_ready_ns,
           clk_to_rst_ns, clk_to_hold_ns (from the clock source's edge, before its buf_1 driver),
           rst_to_hold_ns (RST's fall to HOLD's, at vdd/2: one clock, 500 ns, when HOLD falls
           on the next rising edge), hold_in_phase2 (HOLD high 100 ns after the falling edge
           of the clock in which RST fell: 1), sim_wall_s.
  pd       power-down current with PD high, clock stopped low then high (transient, average
           of the supply current over 4 us in each state, 4 us after the last edge).
           Prints idd_pd_clk_low_na, idd_pd_clk_high_na, idd_pd_na (the larger), and the lowest
           HOLD and RST and the highest READY from 0.1 us to the end (HOLD and RST must stay
           high and READY low with PD high, clock running and stopped): fails if one is off.
  compare  the same 64-clock run on the transistor and the co-simulation view: prints each
           view's mismatches against the model, view_mismatches (samples where the two views
           differ), and each view's wall time.

BIAS_OK is high before PD's release, so edge 0 (the first rising edge at which PD and BIAS_OK are
both sampled, low and high) is the first edge after PD's release and READY rises at edge 32.
--bias-glitch N (wake, compare) takes BIAS_OK low for one clock so that it is sampled low at edge N:
for N <= 31 the count restarts and READY rises at edge N + 33 (the edges above count from PD's release).

Views: --view gates (build/ctrl/sharne_ctrl.spice), --view cosim (cells/sharne_ctrl_cosim.spice);
$SIGNOFF_NETLIST overrides the file. Corner: $SIGNOFF_HEADER (with $SIGNOFF_VDD) if set, else
--corner/--vdd/--temp and the kit's combined .lib. Inputs are driven by kit buf_1 cells from their
own supply (so the DUT's supply current is the block's alone); each output drives 50 fF.
Exits non-zero when a simulation fails or a figure cannot be measured.
"""
import argparse
import bisect
import os
import subprocess
import sys
import time

ROOT = os.environ.get("ROOT") or os.path.abspath(os.path.join(os.path.dirname(__file__), "../.."))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CELLS = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LIB = f"{PDK}/sky130A/libs.tech/combined/sky130.lib.spice"
VIEWS = {"gates": "build/ctrl/sharne_ctrl.spice", "cosim": "cells/sharne_ctrl_cosim.spice"}
INPUTS = ["CLK", "PD", "CODE3", "CODE2", "CODE1", "CODE0", "BIAS_OK"]
OUTPUTS = ["T3", "T2", "T1", "T0", "SAP", "SAN", "RST", "HOLD", "READY", "CODE_ERR"]
TCLK = 500e-9
TEDGE = 1e-9             # input edges (before the kit driver cells)
EDGE0_K = 2              # PD falls at 1.1 us; rising edges at 250 ns + k T; edge 0 is k = 2
T_PD_FALL = 1.1e-6


def fail(msg):
    print("ctrl_spice: " + msg)
    sys.exit(1)


def code_at(k):
    """Code presented before rising edge k: every code 0..15, runs of refused codes, repeats."""
    seq = [6, 6, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 12, 15, 3, 3, 10, 11, 13, 14, 0, 0, 8, 5, 2, 7, 1]
    return seq[k % len(seq)]


def bias_at(k, bias_rise_k, glitch_k):
    """BIAS_OK as sampled at rising edge k (inputs change between edges)."""
    return int(k >= bias_rise_k and k != glitch_k)


def reference(n_edges, bias_rise_k, glitch_k=None):
    """Expected outputs after each rising edge k (dict of name -> 0/1), from the specification:
    READY rises at the first edge before which BIAS_OK was sampled high, with PD low, at 32 edges
    in a row, and stays high until PD."""
    exp, ready, hold, code, err, run = [], 0, 1, 4, 0, 0
    for k in range(n_edges):
        if k >= EDGE0_K:                      # PD low at this edge
            hold = 1 - ready                  # HOLD takes the RST of before this edge
            if not ready and run >= 32:
                ready = 1
            run = run + 1 if bias_at(k, bias_rise_k, glitch_k) else 0
            c = code_at(k)
            if c <= 8:
                code, err = c, 0
            else:
                err = 1
        d = abs(code - 4)
        o = {f"T{j}": int(d > j) for j in range(4)}
        o.update(SAP=int(code >= 4), SAN=int(code < 4), RST=1 - ready, HOLD=hold, READY=ready,
                 CODE_ERR=err)
        exp.append(o)
    return exp


def pwl(points, vdd):
    return "pwl(" + " ".join(f"{t:.12g} {v * vdd:.4g}" for t, v in points) + ")"


def wave(levels_at_change):
    """[(t, level)] changes -> PWL points with TEDGE edges."""
    pts, last = [(0.0, levels_at_change[0][1])], levels_at_change[0][1]
    for t, lv in levels_at_change[1:]:
        if lv != last:
            pts += [(t, last), (t + TEDGE, lv)]
            last = lv
    return pts


def header(args):
    if os.environ.get("SIGNOFF_HEADER"):
        return f".include {os.environ['SIGNOFF_HEADER']}\n", float(os.environ.get("SIGNOFF_VDD", args.vdd))
    return f".lib {KIT_LIB} {args.corner}\n.temp {args.temp}\n", args.vdd


def netlist_text(view):
    path = os.environ.get("SIGNOFF_NETLIST") or os.path.join(ROOT, VIEWS[view])
    if not os.path.isfile(path):
        fail(f"no netlist {path} (make ctrl)")
    text = open(path).read().replace("${ROOT}", ROOT).replace("$ROOT", ROOT)
    if ".subckt sky130_fd_sc_hd__" not in text.lower():
        text = f".include {KIT_CELLS}\n" + text
    return text


def deck(args, view, mode, tstop, sources, outdir):
    head, vdd = header(args)
    # gear and reltol 1e-4: with the default trapezoidal rule the kit's flip-flops mis-clocked
    # the LFSR (a wrong bit by the 11th clock), and with gear at the default reltol a dfstp
    # took a 1 with D = 0 at one edge in 64 (docs/design-notes.md)
    lines = [f"sharne_ctrl {mode} bench ({view})", ".option method=gear reltol=1e-4", head.rstrip(),
             netlist_text(view).rstrip(),
             f"Vdd VDD 0 {vdd}", f"Vdrv VDRV 0 {vdd}"]
    for name in INPUTS:
        lines.append(f"Vs_{name} s_{name} 0 {pwl(sources[name], vdd)}")
        lines.append(f"Xd_{name} s_{name} 0 0 VDRV VDRV {name} sky130_fd_sc_hd__buf_1")
    for name in OUTPUTS:
        lines.append(f"Cl_{name} {name} 0 50f")
    par = f" vdd={vdd}" if view == "cosim" else ""
    lines.append("Xdut " + " ".join(INPUTS + OUTPUTS) + " VDD 0 sharne_ctrl" + par)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7"]
    if mode == "pd":
        lines += [f"tran 5n {tstop:.6g} 0 20n",
                  "meas tran q_low integ i(Vdd) from=6u to=10u",
                  "meas tran q_high integ i(Vdd) from=14u to=18u",
                  f"meas tran hold_min min v(HOLD) from=100n to={tstop:.6g}",
                  f"meas tran rst_min min v(RST) from=100n to={tstop:.6g}",
                  f"meas tran ready_max max v(READY) from=100n to={tstop:.6g}",
                  f"echo \"qlow $&q_low\" > {outdir}/pd.txt",
                  f"echo \"qhigh $&q_high\" >> {outdir}/pd.txt",
                  f"echo \"hold_min $&hold_min\" >> {outdir}/pd.txt",
                  f"echo \"rst_min $&rst_min\" >> {outdir}/pd.txt",
                  f"echo \"ready_max $&ready_max\" >> {outdir}/pd.txt"]
    else:
        lines += [f"tran 5n {tstop:.6g} 0 20n",
                  f"wrdata {outdir}/{view}.dat " + " ".join(f"v({o})" for o in OUTPUTS)]
    lines += ["quit", ".endc", ".end"]
    path = os.path.join(outdir, f"{view}_{mode}.cir")
    open(path, "w").write("\n".join(lines) + "\n")
    return path, vdd


def run(path, outdir):
    t0 = time.time()
    r = subprocess.run(["ngspice", "-b", path], cwd=outdir, capture_output=True, text=True)
    wall = time.time() - t0
    log = path[:-4] + ".log"
    open(log, "w").write(r.stdout + r.stderr)
    bad = [l for l in (r.stdout + r.stderr).splitlines()
           if "rror" in l or "mismatched XSPICE/co-simulator" in l or "Unable to open" in l]
    if r.returncode != 0 or bad:
        fail(f"ngspice failed on {path} (see {log}): " + "; ".join(bad[:3]))
    return wall


def change_before(k):
    """Inputs for rising edge k (at 250 ns + k T) change 125 ns after the falling edge before it."""
    return k * TCLK + 125e-9


def sources_run(n_clocks, bias_rise_k, glitch_k=None):
    src = {}
    clk = []
    for k in range(n_clocks + EDGE0_K):
        clk += [(250e-9 + k * TCLK, 1), (500e-9 + k * TCLK, 0)]
    src["CLK"] = wave([(0.0, 0)] + clk)
    src["PD"] = wave([(0.0, 1), (T_PD_FALL, 0)])
    bias = [(0.0, 0), (change_before(bias_rise_k), 1)]
    if glitch_k is not None:
        bias += [(change_before(glitch_k), 0), (change_before(glitch_k + 1), 1)]
    src["BIAS_OK"] = wave(bias)
    for b in range(4):
        ch = [(0.0, (code_at(0) >> b) & 1)]
        ch += [(change_before(k), (code_at(k) >> b) & 1) for k in range(1, n_clocks + EDGE0_K + 1)]
        src[f"CODE{b}"] = wave(ch)
    return src


def samples(datfile, n_edges, vdd):
    rows = []
    with open(datfile) as f:
        names = f.readline().split()
        for line in f:
            w = line.split()
            if len(w) == len(names):
                rows.append([float(x) for x in w])
    if len(rows) < 100:
        fail(f"{datfile}: too few points")
    t = [r[0] for r in rows]
    col = {n.upper().replace("V(", "").replace(")", ""): i for i, n in enumerate(names)}
    out = []
    for k in range(n_edges):
        ts = 250e-9 + k * TCLK + 100e-9
        i = bisect.bisect_left(t, ts)
        if i <= 0 or i >= len(t):
            fail(f"{datfile}: no data at {ts}")
        out.append({o: int(rows[i][col[o]] > vdd / 2) for o in OUTPUTS})
    return out, t, rows, col


def first_cross(t, rows, ci, level, rising):
    for i in range(1, len(t)):
        a, b = rows[i - 1][ci], rows[i][ci]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[i - 1] + (level - a) / (b - a) * (t[i] - t[i - 1])
    return None


def wake(args, view, n_clocks, outdir, report=True):
    bias_k = 1                                  # BIAS_OK up before PD's release
    glitch_k = None if args.bias_glitch is None else EDGE0_K + args.bias_glitch
    src = sources_run(n_clocks, bias_k, glitch_k)
    n_edges = EDGE0_K + n_clocks
    tstop = 250e-9 + (n_edges - 1) * TCLK + 200e-9
    path, vdd = deck(args, view, "wake", tstop, src, outdir)
    wall = run(path, outdir)
    got, t, rows, col = samples(os.path.join(outdir, f"{view}.dat"), n_edges, vdd)
    exp = reference(n_edges, bias_k, glitch_k)
    mism = sum(1 for g, e in zip(got, exp) if g != e)
    for k, (g, e) in enumerate(zip(got, exp)):
        if g != e and args.verbose:
            print(f"  edge k={k}: got {g} expected {e}")
    rdy = next((k for k, g in enumerate(got) if g["READY"]), None)
    rstf = next((k for k, g in enumerate(got) if not g["RST"]), None)
    holdf = next((k for k, g in enumerate(got) if not g["HOLD"]), None)
    tr = first_cross(t, rows, col["READY"], vdd / 2, True)
    t_rst = first_cross(t, rows, col["RST"], vdd / 2, False)
    t_hold = first_cross(t, rows, col["HOLD"], vdd / 2, False)
    if report:
        print(f"{view}_wake_mismatches = {mism}")
        print(f"{view}_ready_edge = {rdy - EDGE0_K if rdy is not None else -1}")
        print(f"{view}_rst_fall_edge = {rstf - EDGE0_K if rstf is not None else -1}")
        print(f"{view}_hold_fall_edge = {holdf - EDGE0_K if holdf is not None else -1}")
        if tr is None:
            fail("READY never rose")
        if t_rst is None or t_hold is None:
            fail("RST or HOLD never fell")
        print(f"{view}_clk_to_ready_ns = {(tr - (250e-9 + rdy * TCLK)) * 1e9:.3f}")
        print(f"{view}_clk_to_rst_ns = {(t_rst - (250e-9 + rstf * TCLK)) * 1e9:.3f}")
        print(f"{view}_clk_to_hold_ns = {(t_hold - (250e-9 + holdf * TCLK)) * 1e9:.3f}")
        print(f"{view}_rst_to_hold_ns = {(t_hold - t_rst) * 1e9:.3f}")
        # HOLD 100 ns after the falling edge (phase 2) of the clock in which RST fell
        i = bisect.bisect_left(t, 500e-9 + rstf * TCLK + 100e-9)
        print(f"{view}_hold_in_phase2 = {int(rows[i][col['HOLD']] > vdd / 2)}")
        print(f"{view}_sim_wall_s = {wall:.1f}")
    return got, mism, wall


def pd(args, outdir):
    # PD high throughout; 4 clocks, clock stops low at 2 us, one rising edge at 10.25 us
    src = {"PD": [(0.0, 1)], "BIAS_OK": [(0.0, 0)], "CODE3": [(0.0, 0)], "CODE2": [(0.0, 1)],
           "CODE1": [(0.0, 0)], "CODE0": [(0.0, 0)]}
    clk = [(0.0, 0)]
    for k in range(4):
        clk += [(250e-9 + k * TCLK, 1), (500e-9 + k * TCLK, 0)]
    clk += [(10.25e-6, 1)]
    src["CLK"] = wave(clk)
    src = {k: (wave(v) if k != "CLK" else v) for k, v in src.items()}
    path, vdd = deck(args, "gates", "pd", 18e-6, src, outdir)
    wall = run(path, outdir)
    vals = {}
    for line in open(os.path.join(outdir, "pd.txt")):
        k, v = line.split()
        vals[k] = float(v)
    if set(vals) != {"qlow", "qhigh", "hold_min", "rst_min", "ready_max"}:
        fail("pd measures missing")
    # i(Vdd) is the current into the source's + node: the supply delivers -i
    lo, hi = -vals["qlow"] / 4e-6 * 1e9, -vals["qhigh"] / 4e-6 * 1e9
    print(f"idd_pd_clk_low_na = {lo:.3f}")
    print(f"idd_pd_clk_high_na = {hi:.3f}")
    print(f"idd_pd_na = {max(lo, hi):.3f}")
    print(f"pd_hold_min_v = {vals['hold_min']:.3f}")
    print(f"pd_rst_min_v = {vals['rst_min']:.3f}")
    print(f"pd_ready_max_v = {vals['ready_max']:.3f}")
    print(f"pd_sim_wall_s = {wall:.1f}")
    if min(vals["hold_min"], vals["rst_min"]) < 0.9 * vdd or vals["ready_max"] > 0.1 * vdd:
        fail("HOLD or RST left the high rail, or READY the low one, with PD high")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=["wake", "pd", "compare"])
    ap.add_argument("--view", choices=list(VIEWS), default="gates")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--temp", type=float, default=27)
    ap.add_argument("--clocks", type=int, default=40)
    ap.add_argument("--bias-glitch", type=int, default=None, metavar="N",
                    help="BIAS_OK sampled low at edge N after PD's release (one clock)")
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build/ctrl/spice")))
    ap.add_argument("-v", "--verbose", action="store_true")
    args = ap.parse_args()
    args.out = os.path.abspath(args.out)     # ngspice runs in the folder and is given the deck's path
    os.makedirs(args.out, exist_ok=True)
    if args.mode == "wake":
        wake(args, args.view, args.clocks, args.out)
    elif args.mode == "pd":
        pd(args, args.out)
    else:
        g, mg, wg = wake(args, "gates", args.clocks, args.out)
        c, mc, wc = wake(args, "cosim", args.clocks, args.out)
        diff = sum(1 for a, b in zip(g, c) if a != b)
        print(f"view_mismatches = {diff}")


if __name__ == "__main__":
    main()
