#!/usr/bin/env python3
"""ntf: |NTF| over frequency at the nine drawn ratios read from $SIGNOFF_NETLIST (or a netlist named).

Prints max_gain (over 0..fs/2, all codes) and max_gain_inside (over fs/200..99 fs/200, away from DC and
fs/2), each to six decimals: the double-precision arithmetic gives 2 at DC and fs/2 to about 1e-15.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np  # noqa: E402

from sharne import design, drawn, ntf, wave  # noqa: E402

GRID = np.linspace(0.0, 0.5, 4001)
INSIDE = (GRID >= 0.005) & (GRID <= 0.495)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("ntf: no netlist: give one or set SIGNOFF_NETLIST", file=sys.stderr)
        return 1
    try:
        ratios = drawn.ratios(open(path).read())
    except (OSError, wave.BadData) as err:
        print(f"ntf: {err}", file=sys.stderr)
        return 1
    worst = inside = 0.0
    for code in design.CODES:
        g = ntf.gain(ratios, code, GRID)
        worst, inside = max(worst, g.max()), max(inside, g[INSIDE].max())
        print(f"# code {code}: max |NTF| {g.max():.6f}, away from DC and fs/2 {g[INSIDE].max():.6f}")
    print(f"max_gain = {worst:.6f}")
    print(f"max_gain_inside = {inside:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
