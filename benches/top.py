#!/usr/bin/env python3
"""top: the whole macro at each of the nine codes, a -6 dBFS tone at the drawn centre through 1 kOhm a side.

Each code is its own transistor-level run (benches/top_deck.sp filled in): IBIAS on from the start,
PD released 5.1 us in, 32 reset clocks counted by the logic (READY rises), then 8 clocks and a record
of 96 clocks (the plan's 32 + 256 would take about 12 CPU-hours over the matrix: see docs/design-notes.md;
--settle 32 --record 256 runs the plan's length by hand). The bitstream and both states go to sharne.codes, which judges the plan's four
criteria against the ideal loop. Prints codes_ok (how many of the nine pass).

Under the sign-off tool (a command bench) it takes $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR.
By hand (the main job):  python3 benches/top.py --code 4 [--corner tt] [--png build/top/spectrum.png]
takes the kit's library and build/xschem's netlists itself, prints that code's figures and draws its spectrum.
"""
import argparse
import concurrent.futures
import os
import shutil
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from sharne import codes, design, wave  # noqa: E402

T = 500e-9
PD_FALL = 5.1e-6
SETTLE, RECORD = codes.SETTLE, codes.RECORD
AMPLITUDE = 0.5            # -6 dBFS: VDD/2 differential peak
SWING = 0.8                # the OTA's linear differential swing, volts
READ_STATE = 235e-9        # states are held through phase 1
READ_DOUT = 100e-9         # DOUT[n] is read in phase 1 of clock n + 1
SAMPLE_U = 0.5             # clock n samples u[n] as its phase 1 ends, in clocks
CELLS = ("clkgen", "bias", "ota", "comparator", "tune_array", "sc1", "sc2")
CORNERS = {"tt": ("tt", 1.8, 27), "ss0": ("ss", 1.71, 0), "ss70": ("ss", 1.71, 70), "ff70": ("ff", 1.89, 70)}


def expected_first_clock():
    """Clock 0 of the record: PD's release is sampled on the next rising edge (edge 0); RST falls on edge 32."""
    return int(np.ceil(PD_FALL / T)) + 32


def deck_text(code, vdd, header, netlist, ctrl, out, settle=SETTLE, record=RECORD):
    bits = [(code >> i) & 1 for i in range(4)]
    f = design.centre(design.a_drawn(code))
    n0 = expected_first_clock()
    stop = (n0 + settle + record + 1) * T
    template = open(os.path.join(ROOT, "benches", "top_deck.sp")).read()
    return template.format(code=code, header=header, netlist=netlist, root=os.path.abspath(ROOT), ctrl=ctrl,
                           c3=bits[3] * vdd, c2=bits[2] * vdd, c1=bits[1] * vdd, c0=bits[0] * vdd,
                           fin=f / T, side=AMPLITUDE * vdd / 2, stop=f"{stop:.4e}", out=out, pdfall=PD_FALL, pdfall2=PD_FALL + 1e-9)


def simulate(code, folder, vdd, header, netlist, ctrl, settle, record, minutes=40):
    deck = os.path.join(folder, f"top_code{code}.sp")
    out = os.path.join(folder, f"top_code{code}.txt")
    with open(deck, "w") as handle:
        handle.write(deck_text(code, vdd, header, netlist, ctrl, out, settle, record))
    log = os.path.join(folder, f"top_code{code}.log")
    with open(log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT, cwd=folder,
                             timeout=minutes * 60)
    if run.returncode != 0:
        raise RuntimeError(f"code {code}: ngspice exited {run.returncode}; see {log}")
    return out


def evaluate(code, path, vdd, settle=SETTLE, record=RECORD):
    """Returns (verdict or None, message, bitstream)."""
    time, (dout, ready, v1, v2) = wave.read_wrdata(path, 4)
    above = np.nonzero(ready > vdd / 2)[0]
    if above.size == 0:
        return None, "READY never rose", None
    n0 = int(np.floor(time[above[0]] / T))
    if n0 != expected_first_clock():
        return None, f"READY rose in clock {n0}, not {expected_first_clock()}", None
    clocks = np.arange(settle + record)
    if (n0 + clocks[-1] + 1) * T + READ_DOUT > time[-1]:
        raise wave.BadData(f"code {code}: the record ends at {time[-1]:.4g} s, before the last clock")
    s1 = wave.sample(time, v1, (n0 + clocks) * T + READ_STATE) / vdd
    s2 = wave.sample(time, v2, (n0 + clocks) * T + READ_STATE) / vdd
    bits_v = wave.sample(time, dout, (n0 + clocks + 1) * T + READ_DOUT)
    if np.any((bits_v > 0.2 * vdd) & (bits_v < 0.8 * vdd)):
        return None, "DOUT at mid-rail when read", None
    bits = (bits_v > vdd / 2).astype(int)
    f = design.centre(design.a_drawn(code))
    # the input is A cos(2 pi f fs t); clock n holds the sample that Cin took as phase 1 ended, when CLK
    # fell half a period in (P1 falls 249 ns in; a fit of the recorded states to the loop's equation is
    # best at 0.49 to 0.50 of a clock, docs/design-notes.md)
    phase = 2 * np.pi * f * (n0 + SAMPLE_U)
    verdict = codes.judge(code, bits[settle:], s1, s2, AMPLITUDE, f, phase, settle, SWING / vdd)
    return verdict, "", bits[settle:]


def own_views(corner, folder):
    process, vdd, temp = CORNERS[corner]
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(f"* {corner}\n.lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice {process}\n"
                     f".temp {temp}\n.param vdd={vdd}\n")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for cell in CELLS:
            path = os.path.abspath(os.path.join(ROOT, "build", "xschem", f"{cell}.spice"))
            if not os.path.exists(path):
                raise SystemExit(f"top: {path} is missing: run make first")
            handle.write(f".include {path}\n")
    return vdd, header, netlist


def run_views(name, corner):
    """(folder, vdd, header, netlist): the sign-off tool's under a command bench, else this project's own
    views at the corner given by hand, in build/NAME/CORNER."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return (os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    folder = os.path.abspath(os.path.join(ROOT, "build", name, corner))
    os.makedirs(folder, exist_ok=True)
    vdd, header, netlist = own_views(corner, folder)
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
    ax.set_title(f"DOUT, code {code}, {d.size} clocks, transistors at tt (schematic)", fontsize=9)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    fig.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--code", type=int, action="append", help="one code (repeatable); default all nine")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt", help="by hand only")
    parser.add_argument("--png", help="draw the bitstream's spectrum of the (last) code here")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) // 4))
    parser.add_argument("--settle", type=int, default=SETTLE, help="clocks between READY and the record")
    parser.add_argument("--record", type=int, default=RECORD, help="clocks recorded")
    args = parser.parse_args()
    chosen = args.code if args.code else list(design.CODES)
    for code in chosen:
        design.check_code(code)
    folder, vdd, header, netlist = run_views("top", args.corner)
    ctrl = cosim_view(folder)
    with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
        jobs = {code: pool.submit(simulate, code, folder, vdd, header, netlist, ctrl, args.settle, args.record)
                for code in chosen}
    passed, failed_runs, last_bits = 0, [], None
    for code in chosen:
        try:
            verdict, message, bits = evaluate(code, jobs[code].result(), vdd, args.settle, args.record)
        except (RuntimeError, subprocess.TimeoutExpired, wave.BadData) as err:
            print(f"top: {err}", file=sys.stderr)
            failed_runs.append(code)
            continue
        if verdict is None:
            print(f"# code {code}: fails: {message}")
            continue
        passed += verdict.ok
        print(f"# code {code}: {'ok' if verdict.ok else 'fails'}: swing {verdict.swing:.3f} FS, tone {verdict.tone_db:+.2f} dB, "
              f"density {verdict.density:.4f} in {verdict.window[0]:.4f}..{verdict.window[1]:.4f}, "
              f"noise {verdict.noise_db:+.1f} dB{'; ' + '; '.join(verdict.reasons) if verdict.reasons else ''}")
        last_bits = bits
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
