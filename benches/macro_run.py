#!/usr/bin/env python3
"""Run one whole-macro deck (benches/NAME.sp, a template) with the logic in d_cosim, as a command bench.

Usage: python3 benches/macro_run.py NAME [--corner tt] [--all-cases]

The wake bench runs as cases of its template (WAKE_CASES): at the typical corner, "sleep" (the normal wake,
then two sleeps while converting), "late" (IBIAS rising with PD) and "absent" (no IBIAS), side by side; at
the other corners "wake" alone, unless --all-cases (`make wake-cases` runs them there by hand).

The deck is filled in with the corner's header, the cells' netlist, the levels above them and the logic's
d_cosim view (the same views as the top bench), run in the run folder, and its figures printed: the lines
"name = number" that the deck echoes, then those of benches/NAME_post.py if there is one. Under the sign-off
tool it takes $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR; by hand, build/xschem's netlists and the
tuning array's extraction (build/extracted), as benches/top.py takes them.
Exits non-zero when the simulation or the post-processing fails.
"""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, HERE)

import top  # noqa: E402

# case: (PD's PWL corners, the reference's sink, stop time). Sleeps: PD rises 48.1 us in (phase 1 of clock 96)
# and 71.35 us in (phase 2 of clock 142), each released 2 us later.
WAKE_CASES = {
    "wake": ("0 {vdd} 5.1u {vdd} 5.101u 0", "Iref mref 0 10u", "48u"),
    "sleep": ("0 {vdd} 5.1u {vdd} 5.101u 0 48.1u 0 48.101u {vdd} 50.1u {vdd} 50.101u 0 "
              "71.35u 0 71.351u {vdd} 73.35u {vdd} 73.351u 0", "Iref mref 0 10u", "93u"),
    "late": ("0 {vdd} 5.1u {vdd} 5.101u 0", "Biref mref 0 I=10u*(1-exp(-max(time-5.1u,0)/6u))", "30u"),
    "absent": ("0 {vdd} 5.1u {vdd} 5.101u 0", "Iref mref 0 0", "28u"),
}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def run_deck(folder, name, text):
    deck = os.path.join(folder, f"{name}_run.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}_run.log")
    with open(log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT, cwd=folder,
                             timeout=60 * 60)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice exited {run.returncode}; see {log}")
    return log


def wake_cases(corner, every):
    typical = corner.startswith("tt")
    return ["sleep", "late", "absent"] if typical or every else ["wake"]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("name", choices=["wake", "active"])
    parser.add_argument("--corner", choices=sorted(top.CORNERS), default="tt", help="by hand only")
    parser.add_argument("--all-cases", action="store_true", help="the wake's sleep, late and absent cases at any corner")
    args = parser.parse_args()
    folder, vdd, header, netlist = top.run_views(args.name, args.corner)
    ctrl = top.cosim_view(folder)
    template = open(os.path.join(HERE, f"{args.name}.sp")).read()
    if args.name == "wake":
        corner = os.environ.get("SIGNOFF_CORNER", args.corner)
        decks = {}
        for case in wake_cases(corner, args.all_cases):
            pd, iref, stop = WAKE_CASES[case]
            decks[f"wake_{case}"] = template.format(header=header, netlist=netlist, root=ROOT, ctrl=ctrl, case=case,
                                                    pd_pwl=pd, iref=iref,
                                                    stop=stop, out=f"wake_{case}.txt")
    else:
        decks = {args.name: template.format(header=header, netlist=netlist, root=ROOT, ctrl=ctrl)}
    logs = {}
    with concurrent.futures.ThreadPoolExecutor(len(decks)) as pool:
        jobs = {name: pool.submit(run_deck, folder, name, text) for name, text in decks.items()}
        for name, job in jobs.items():
            try:
                logs[name] = job.result()
            except (RuntimeError, subprocess.TimeoutExpired) as err:
                print(f"macro_run: {name}: {err}", file=sys.stderr)
                return 1
    for log in logs.values():
        for line in open(log):
            if FIGURE.match(line.strip()):
                print(line.strip())
    post = os.path.join(HERE, f"{args.name}_post.py")
    if os.path.exists(post):
        env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=str(vdd))
        done = subprocess.run([sys.executable, post], env=env)
        return done.returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())
