#!/usr/bin/env python3
"""top: the whole macro at each of the nine codes, a -6 dBFS tone at the drawn centre through 1 kOhm a side.

Each code is its own transistor-level run (benches/top_deck.sp filled in): IBIAS on from the start, the
clock from one clock before PD falls, PD released 5.1 us in, 32 reset clocks counted by the logic (READY
rises), then 8 clocks and a record of 96 clocks (the record length from the judge's statistics,
tools/codes_stats.py; --settle 32 --record 256 runs the plan's length by hand). The bitstream and both
states go to sharne.codes, which judges the plan's five criteria against the ideal loop; every decision of
the run is checked against the sum nodes before its strobe (sharne.decide), the run's own soundness.
Prints codes_ok (how many of the nine pass).

Under the sign-off tool (a command bench) it takes $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR.
By hand (the main job):  python3 benches/top.py --code 4 [--corner tt] [--png build/top/spectrum.png]
takes the kit's library, build/xschem's netlists and the drawn tuning array's extraction (build/extracted, as
`make` writes it) itself, prints that code's figures and draws its spectrum.
"""
import argparse
import concurrent.futures
import os
import shutil
import subprocess
import sys
import threading

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from sharne import codes, decide, design, record, wave  # noqa: E402

T, PD_FALL = record.T, record.PD_FALL
SETTLE, RECORD = codes.SETTLE, codes.RECORD
AMPLITUDE = 0.5            # -6 dBFS: VDD/2 differential peak
SWING = 0.8                # the OTA's linear differential swing, volts
DECISION_MV = 1.0          # the comparator decides right at +-1 mV (comparator_char): the run's own check
CELLS = ("clkgen", "bias", "ota", "comparator", "tune_array", "sc1", "sc2", "vcmbuf")
CORNERS = {"tt": ("tt", 1.8, 27), "ss0": ("ss", 1.71, 0), "ss70": ("ss", 1.71, 70), "ff70": ("ff", 1.89, 70)}


RECORD_SAVES = ("v(DOUT) v(READY) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.sump) v(xdut.sumn) "
                "v(xdut.d) v(xdut.db) v(xdut.xcmp.stb)")
STROBE_GRID = (0.3e-9, 12, 0.9e-9)  # breakpoint spacing, count, and lead before p2dl's earliest rise
# Breakpoints by a phase edge, seconds before it (negative: after it). Before P1's and P2's rising edges, where
# most switches close and charge moves: a decided SR latch was swapped in a 1 ns step across P1's rise. Across
# P2D's fall, where the strobe ends and the comparator's hold latch switches its keeper: a 0.15 ns grid from
# 0.6 ns before to 1.2 ns after (steps of 0.36 ns there dropped the hold node and reset the decided latch in
# most clocks at tt; docs/design-notes.md).
EDGE_LEADS = {("p1", "rise"): (1.0e-9, 0.4e-9), ("p2", "rise"): (1.0e-9, 0.4e-9),
              ("p2d", "fall"): tuple(0.6e-9 - i * 0.15e-9 for i in range(13))}
PHASES = sorted({phase for phase, _ in EDGE_LEADS})   # the phases whose edges the timing run measures


class Timing:
    """The corner's own timing, seconds into the clock: where p2dl starts to rise (the strobe follows within a
    nanosecond) and the phase edges of EDGE_LEADS, as the three-clock run before the record gives them."""

    def __init__(self, strobe, edges):
        self.strobe, self.edges = strobe, edges

    def instants(self):
        """The breakpoints of every clock of the record, seconds into the clock, sorted."""
        step, count, lead = STROBE_GRID
        marks = [self.strobe - lead + i * step for i in range(count)]
        for edge, leads in EDGE_LEADS.items():
            marks += [self.edges[edge] - lead_ for lead_ in leads]
        return sorted(m % T for m in marks)


def clock_start():
    """The clock's first rising edge, one clock before PD falls."""
    return (np.floor(PD_FALL / T) - 1) * T


def pulses(name, instants, start):
    """PULSE sources, each driving only a resistor, whose corners (TD, +TR, +TR+PW, +TR+PW+TF) fall on the
    instants (seconds into the clock, sorted, within one clock) of every clock from `start` on."""
    instants = list(instants)
    while len(instants) % 4:
        instants.append(instants[-1] + 0.05e-9)        # a spare corner just after the last
    lines = []
    for i in range(0, len(instants), 4):
        t0, t1, t2, t3 = instants[i:i + 4]
        if not (t0 < t1 < t2 < t3 < t0 + T):
            raise ValueError(f"breakpoints {instants[i:i + 4]} are not four rising instants within a clock")
        lines += [f"V{name}{i // 4} {name}{i // 4} 0 PULSE(0 1 {start + t0:.6e} {t1 - t0:.4e} {t3 - t2:.4e} "
                  f"{t2 - t1:.4e} {T:.4e})", f"R{name}{i // 4} {name}{i // 4} 0 1k"]
    return lines


def breakpoints(timing=None, first_clock=0):
    """Sources whose corners are breakpoints: 3 and 2 ns before every clock edge and, from clock first_clock
    on, the instants of timing (Timing): a 0.3 ns grid over 3.6 ns from 0.9 ns before p2dl starts to rise
    (the strobe follows it by about 0.3 ns; the simulated edge moves by some tenths of a ns), 1 and 0.4 ns
    before P1 and P2 rise, and a 0.15 ns grid across P2D's fall (EDGE_LEADS)."""
    start = clock_start()
    lines = [f"Vbpe bpe 0 PULSE(0 1 {start - 3e-9:.6e} 1n 1n 249n 500n)", "Rbpe bpe 0 1k"]
    if timing is not None:
        lines += pulses("bpr", timing.instants(), first_clock * T)
    return "\n".join(lines)


def deck_text(code, vdd, header, netlist, ctrl, stop, saves, write, timing=None):
    bits = [(code >> i) & 1 for i in range(4)]
    f = design.centre(design.a_drawn(code))
    template = open(os.path.join(ROOT, "benches", "top_deck.sp")).read()
    return template.format(code=code, header=header, netlist=netlist, root=os.path.abspath(ROOT), ctrl=ctrl,
                           c3=bits[3] * vdd, c2=bits[2] * vdd, c1=bits[1] * vdd, c0=bits[0] * vdd,
                           fin=f / T, side=AMPLITUDE * vdd / 2, stop=f"{stop:.4e}", saves=saves, write=write,
                           breakpoints=breakpoints(timing, record.expected_first_clock()),
                           clkstart=f"{clock_start():.4e}", pdfall=PD_FALL, pdfall2=PD_FALL + 1e-9)


PROGRESS_EVERY = 60.0      # seconds between progress lines of a run (--progress)


def simulated_time(log):
    """The simulated time ngspice last reported in its batch log ("Reference value : t"), or None."""
    try:
        with open(log, "rb") as handle:
            handle.seek(0, os.SEEK_END)
            handle.seek(max(0, handle.tell() - 4096))
            tail = handle.read().decode("ascii", "replace")
    except OSError:
        return None
    marks = tail.replace("\r", "\n").split("Reference value :")
    if len(marks) < 2:
        return None
    try:
        return float(marks[-1].split()[0])
    except (IndexError, ValueError):
        return None


def ngspice(deck_path, text, minutes, progress=None):
    """Runs one deck in its folder; returns the CPU seconds ngspice took. A run longer than `minutes` is
    killed and counts as failed. progress = (label, stop time): a line every PROGRESS_EVERY seconds with the
    simulated time that ngspice's log reports."""
    with open(deck_path, "w") as handle:
        handle.write(text)
    log = deck_path[:-3] + ".log"
    done = threading.Event()

    def report():
        label, stop = progress
        while not done.wait(PROGRESS_EVERY):
            now = simulated_time(log)
            if now is not None:
                print(f"# {label}: {now * 1e6:.1f} of {stop * 1e6:.1f} us simulated", flush=True)

    with open(log, "w") as handle:
        proc = subprocess.Popen(["ngspice", "-b", deck_path], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=os.path.dirname(deck_path))
        timer = threading.Timer(minutes * 60, proc.kill)
        timer.start()
        reporter = threading.Thread(target=report, daemon=True) if progress else None
        if reporter:
            reporter.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
            done.set()
        proc.returncode = code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise RuntimeError(f"ngspice exited {code}{' (killed after ' + str(minutes) + ' minutes)' if code < 0 else ''}; see {log}")
    return usage.ru_utime + usage.ru_stime


def corner_timing(folder, vdd, header, netlist, ctrl, minutes=10):
    """The corner's own timing (Timing) from three clocks of the macro, held in reset, with the same options as
    the record; returns it and the run's CPU seconds. p2dl's start is where it crosses 20% of VDD (the strobe's
    NAND switches soon after), the earliest of the clocks; a phase's edge (only those EDGE_LEADS names) is
    where it crosses VDD/2, the mean of the clocks."""
    out = os.path.join(folder, "top_timing.txt")
    stop = clock_start() + 4 * T
    nodes = " ".join(f"v(xdut.{p})" for p in PHASES)
    text = deck_text(4, vdd, header, netlist, ctrl, stop, f"v(xdut.xcmp.p2dl) {nodes}",
                     f"wrdata {out} v(xdut.xcmp.p2dl) {nodes}")
    cpu = ngspice(os.path.join(folder, "top_timing.sp"), text, minutes)
    time, (p2dl, *phases) = wave.read_wrdata(out, 1 + len(PHASES))

    def into(level, wave_, rising, name):
        at = decide.edges(time, wave_, level, rising=rising)
        at = at[at > clock_start() + T]
        if at.size < 2:
            raise wave.BadData(f"{out}: {name} crossed {level:.3f} V {at.size} times in three clocks")
        at = at - np.floor(at / T) * T
        if np.ptp(at) > 2e-9:
            raise wave.BadData(f"{out}: {name} crosses at {at * 1e9} ns into the clocks, not at one instant")
        return at

    strobe = into(0.2 * vdd, p2dl, True, "p2dl")
    if not (T / 2 < strobe.min() and strobe.max() < T / 2 + 50e-9):
        raise wave.BadData(f"{out}: p2dl rises at {strobe * 1e9} ns into the clock, not shortly after CLK falls")
    waves = dict(zip(PHASES, phases))
    edges = {(name, way): float(into(vdd / 2, waves[name], way == "rise", f"{name} ({way})").mean())
             for name, way in EDGE_LEADS}
    return Timing(float(strobe.min()), edges), cpu


def simulate(code, folder, vdd, header, netlist, ctrl, settle, length, timing, minutes=60, progress=False):
    """Runs one code; returns the paths of its record and of its decision data, and its CPU seconds."""
    out = os.path.join(folder, f"top_code{code}.txt")
    dec = os.path.join(folder, f"top_code{code}_decisions.txt")
    write = ("let v1 = v(xdut.v1p) - v(xdut.v1n)\nlet v2 = v(xdut.v2p) - v(xdut.v2n)\n"
             "let vsum = v(xdut.sump) - v(xdut.sumn)\n"
             f"wrdata {out} v(DOUT) v(READY) v1 v2\nwrdata {dec} vsum v(xdut.d) v(xdut.db) v(xdut.xcmp.stb)")
    stop = (record.expected_first_clock() + settle + length + 1) * T
    try:
        cpu = ngspice(os.path.join(folder, f"top_code{code}.sp"),
                      deck_text(code, vdd, header, netlist, ctrl, stop, RECORD_SAVES, write, timing), minutes,
                      (f"code {code}", stop) if progress else None)
    except RuntimeError as err:
        raise RuntimeError(f"code {code}: {err}") from err
    return out, dec, cpu


def soundness(path, vdd, n0, clocks):
    """The run's own check over the clocks judged: every decision against the sum nodes before its strobe."""
    time, (vsum, d, db, stb) = wave.read_wrdata(path, 4)
    return decide.check(time, vsum, d, db, stb, vdd, DECISION_MV * 1e-3, start=n0 * T, stop=(n0 + clocks) * T)


def evaluate(code, paths, vdd, settle=SETTLE, length=RECORD):
    """Returns (verdict or None, message, bitstream, decisions). Raises wave.BadData for a garbled record."""
    out, dec = paths
    try:
        rec = record.read(out, code, vdd, settle, length)
    except record.Failed as err:
        return None, str(err), None, None
    decisions = soundness(dec, vdd, rec.n0, settle + length)
    verdict = record.judge(rec, AMPLITUDE, SWING / vdd)
    clock = np.floor(decisions.times / T).astype(int) - rec.n0
    if np.any(clock == 0):
        verdict.failed["hold"] = "the comparator decided in the first clock after reset, which it must hold"
    if not np.array_equal(np.bincount(clock, minlength=settle + length)[1:], np.ones(settle + length - 1, int)):
        verdict.failed["strobe"] = "the comparator did not strobe exactly once in every clock after the first"
    if not decisions.sound:
        verdict.failed["run"] = (f"the run is unsound: {len(decisions.wrong)} decisions against the sum nodes "
                                 f"above {DECISION_MV:g} mV and {len(decisions.unsettled)} unsettled of "
                                 f"{decisions.strobes}")
    wrong = dout_against_decisions(dec, rec, vdd, settle + length)
    if wrong.size:
        verdict.failed["dout"] = (f"DOUT differs from the comparator's decision in {wrong.size} clocks (first: "
                                  f"clock {wrong[0]} of the record): its latch lost the bit")
    return verdict, "", rec.dout, decisions


def dout_against_decisions(path, rec, vdd, clocks):
    """The clocks (1..clocks - 1 after READY) whose bit read from DOUT differs from the comparator's own decision,
    D and DB 5 ns before the next rising edge (a clock with neither or both high counts as differing)."""
    time, (_vsum, d, db, _stb) = wave.read_wrdata(path, 4)
    at = (rec.n0 + np.arange(1, clocks) + 1) * T - 5e-9
    high, low = wave.sample(time, d, at) > vdd / 2, wave.sample(time, db, at) > vdd / 2
    decided = np.where(high & ~low, 1, np.where(low & ~high, 0, -1))
    return np.nonzero(decided != np.asarray(rec.bits)[1:clocks])[0] + 1


def own_views(corner, folder, progress=False):
    process, vdd, temp = CORNERS[corner]
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(f"* {corner}\n.lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice {process}\n"
                     f".temp {temp}\n.param vdd={vdd}\n")
    # ngspice's start-up file in the run folder, as the sign-off tool gives its runs: the kit's compatibility
    # mode (instance sizes as HSPICE reads them), no model check on load, one thread, and no progress lines
    # unless asked for (the main job's --progress reads them from the log)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\n" + ("" if progress else "set norefvalue\n")
                     + "set num_threads=1\n")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for cell in CELLS:
            # the tuning array is drawn: its capacitance-only extraction, as the sign-off simulates it
            view = ("extracted", f"{cell}.spice") if cell == "tune_array" else ("xschem", f"{cell}.spice")
            path = os.path.abspath(os.path.join(ROOT, "build", *view))
            if not os.path.exists(path):
                raise SystemExit(f"top: {path} is missing: run make first")
            handle.write(f".include {path}\n")
    return vdd, header, netlist


def run_views(name, corner, progress=False):
    """(folder, vdd, header, netlist): the sign-off tool's under a command bench, else this project's own
    views at the corner given by hand, in build/NAME/CORNER."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return (os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    folder = os.path.abspath(os.path.join(ROOT, "build", name, corner))
    os.makedirs(folder, exist_ok=True)
    vdd, header, netlist = own_views(corner, folder, progress)
    return folder, vdd, header, netlist


def cosim_view(folder):
    """The logic's d_cosim view, with its .vvp copied into the run folder and named there by a relative path
    (ngspice lower-cases the path it is given), and the kit's cell netlists for its buffers."""
    vvp = os.path.join(ROOT, "build", "ctrl", "sharne_ctrl_cosim.vvp")
    view = os.path.join(ROOT, "cells", "sharne_ctrl_cosim.spice")
    for path in (vvp, view):
        if not os.path.exists(path):
            raise SystemExit(f"top: {path} is missing: run make first")
    shutil.copy(vvp, os.path.join(folder, "sharne_ctrl_cosim.vvp"))
    text = open(view).read()
    if "$ROOT/build/ctrl/sharne_ctrl_cosim.vvp" not in text:
        raise SystemExit(f"top: {view} does not name $ROOT/build/ctrl/sharne_ctrl_cosim.vvp")
    # the bridges follow the deck's supply: drop the view's own default so the corner's vdd reaches them
    if "CODE_ERR VDD VSS vdd=1.8" not in text:
        raise SystemExit(f"top: {view}'s .subckt line is not the one this bench edits")
    text = text.replace("CODE_ERR VDD VSS vdd=1.8", "CODE_ERR VDD VSS")
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                         "sky130_fd_sc_hd.spice")
    out = os.path.join(folder, "sharne_ctrl_cosim.spice")
    with open(out, "w") as handle:
        handle.write(f".include {cells}\n")
        handle.write(text.replace("$ROOT/build/ctrl/sharne_ctrl_cosim.vvp", "sharne_ctrl_cosim.vvp"))
    return out


def spectrum_png(bits, code, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = 2.0 * bits - 1.0
    window = np.hanning(d.size)
    psd = np.abs(np.fft.rfft(d * window)) ** 2 * 2 / (d.size * np.sum(window ** 2))
    freqs = np.fft.rfftfreq(d.size)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=80)
    ax.plot(freqs, 10 * np.log10(psd + 1e-12), lw=0.8)
    ax.axvline(design.centre(design.a_drawn(code)), color="r", lw=0.6, ls="--")
    ax.set_xlabel("frequency / fs")
    ax.set_ylabel("dBFS per bin (Hann)")
    ax.set_title(f"DOUT, code {code}, {d.size} clocks, transistors at tt (tuning array extracted)", fontsize=9)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    fig.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--code", type=int, action="append", help="one code (repeatable); default all nine")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt", help="by hand only")
    parser.add_argument("--png", help="draw the bitstream's spectrum of the (last) code here")
    # the sign-off tool runs the four corners side by side: a third of the cores each packs nine codes in
    # three waves on 8 cores (one run each on 2)
    parser.add_argument("--jobs", type=int, default=max(1, round((os.cpu_count() or 2) / 3)))
    parser.add_argument("--settle", type=int, default=SETTLE, help="clocks between READY and the record")
    parser.add_argument("--record", type=int, default=RECORD, help="clocks recorded")
    parser.add_argument("--progress", action="store_true", help="a line a minute with each run's simulated time")
    args = parser.parse_args()
    if args.png:
        try:
            import matplotlib  # noqa: F401  (checked before the hour of simulation, not after it)
        except ImportError:
            print("top: --png needs matplotlib (python3 -m pip install matplotlib)", file=sys.stderr)
            return 1
    chosen = args.code if args.code else list(design.CODES)
    for code in chosen:
        design.check_code(code)
    folder, vdd, header, netlist = run_views("top", args.corner, args.progress)
    ctrl = cosim_view(folder)
    try:
        timing, cpu = corner_timing(folder, vdd, header, netlist, ctrl)
    except (RuntimeError, subprocess.TimeoutExpired, wave.BadData) as err:
        print(f"top: the corner's timing: {err}", file=sys.stderr)
        return 1
    print(f"# timing, ns into the clock: p2dl starts to rise at {timing.strobe * 1e9:.2f}; "
          + ", ".join(f"{p} {w} {t * 1e9:.2f}" for (p, w), t in timing.edges.items())
          + f" (that run: {cpu:.0f} s of CPU)", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
        jobs = {code: pool.submit(simulate, code, folder, vdd, header, netlist, ctrl, args.settle, args.record,
                                  timing, progress=args.progress) for code in chosen}
    passed, failed_runs, last_bits, total_cpu = 0, [], None, cpu
    for code in chosen:
        try:
            out, dec, cpu = jobs[code].result()
            total_cpu += cpu
            verdict, message, bits, decisions = evaluate(code, (out, dec), vdd, args.settle, args.record)
        except (RuntimeError, subprocess.TimeoutExpired, wave.BadData) as err:
            print(f"top: {err}", file=sys.stderr)
            failed_runs.append(code)
            continue
        if verdict is None:
            print(f"# code {code}: fails: {message}")
            continue
        passed += verdict.ok
        fit = verdict.fit
        print(f"# code {code}: {'ok' if verdict.ok else 'fails'}: swing {verdict.swing:.3f} FS, tone {verdict.tone_db:+.2f} dB, "
              f"density {verdict.density:.4f} in {verdict.window[0]:.4f}..{verdict.window[1]:.4f}, "
              f"noise {verdict.noise_db:+.1f} dB; loop k {fit.get('k_in', float('nan')):.4f} / {fit.get('k_dac', float('nan')):.4f} of k, "
              f"r {fit.get('radius', float('nan')):.5f}, centre {fit.get('centre_error', float('nan')):+.5f} fs; "
              f"decisions {decisions.strobes - len(decisions.wrong) - len(decisions.unsettled)} of {decisions.strobes} "
              f"right above {DECISION_MV:g} mV; {cpu:.0f} s of CPU"
              f"{'; ' + '; '.join(verdict.reasons) if verdict.reasons else ''}")
        last_bits = bits
    print(f"# ngspice took {total_cpu / 60:.1f} minutes of CPU in all")
    if failed_runs:
        print(f"top: no result for codes {failed_runs}", file=sys.stderr)
        return 1
    if len(chosen) == len(design.CODES):
        print(f"codes_ok = {passed}")
    else:
        print(f"# {passed} of the {len(chosen)} codes run pass")
    if args.png and last_bits is not None:
        spectrum_png(last_bits, chosen[-1], args.png)
        print(f"# spectrum: {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
