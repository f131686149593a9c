#!/usr/bin/env python3
"""Run one whole-macro deck (benches/NAME.sp, a template) with the logic in d_cosim, as a command bench.

Usage: python3 benches/macro_run.py NAME [--corner tt]

The deck is filled in with the corner's header, the cells' netlist, the levels above them and the logic's
d_cosim view (the same views as the top bench), run in the run folder, and its figures printed: the lines
"name = number" that the deck echoes, then those of benches/NAME_post.py if there is one. Under the sign-off
tool it takes $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR; by hand, build/xschem's netlists.
Exits non-zero when the simulation or the post-processing fails.
"""
import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, HERE)

import top  # noqa: E402

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("name", choices=["wake", "active"])
    parser.add_argument("--corner", choices=sorted(top.CORNERS), default="tt", help="by hand only")
    args = parser.parse_args()
    folder, vdd, header, netlist = top.run_views(args.name, args.corner)
    ctrl = top.cosim_view(folder)
    template = open(os.path.join(HERE, f"{args.name}.sp")).read()
    deck = os.path.join(folder, f"{args.name}_run.sp")
    with open(deck, "w") as handle:
        handle.write(template.format(header=header, netlist=netlist, root=ROOT, ctrl=ctrl))
    log = os.path.join(folder, f"{args.name}_run.log")
    with open(log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT, cwd=folder,
                             timeout=60 * 60)
    if run.returncode != 0:
        print(f"macro_run: ngspice exited {run.returncode}; see {log}", file=sys.stderr)
        return 1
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
