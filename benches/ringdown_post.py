#!/usr/bin/env python3
"""Post-processing of benches/ringdown.sp: fit each code's ring-down, print the worst figures.

Reads ringdown.txt (time, v1, v2) in the run folder. Clock n of segment s starts at (15 s + n) T;
v1 is held through phase 1 and read 15 ns before phase 1 ends. The kick lands in clock 4's phase 2,
so clocks 5..14 are the free ring-down.
Prints cf_error_pct_fs (worst |f0 - f0 drawn| over nine codes, % of fs) and pole_radius_min.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sharne import design, ringdown, wave  # noqa: E402

T = 500e-9
CLOCKS = 15
FIRST, LAST = 5, 14
READ_AT = 235e-9


def measure(path):
    time, (v1, _v2) = wave.read_wrdata(path, 2)
    worst_error, least_r, rows = 0.0, None, []
    for code in design.CODES:
        at = [(CLOCKS * code + n) * T + READ_AT for n in range(FIRST, LAST + 1)]
        r, f0, _ = ringdown.fit(wave.sample(time, v1, at))
        error = abs(f0 - design.centre(design.a_drawn(code))) * 100
        rows.append((code, r, f0, error))
        worst_error = max(worst_error, error)
        least_r = r if least_r is None else min(least_r, r)
    return worst_error, least_r, rows


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ringdown.txt")
    try:
        worst_error, least_r, rows = measure(path)
    except wave.BadData as err:
        print(f"ringdown_post: {err}", file=sys.stderr)
        return 1
    for code, r, f0, error in rows:
        print(f"# code {code}: r {r:.5f}  f0 {f0:.5f} fs  drawn {design.centre(design.a_drawn(code)):.5f} fs  error {error:.4f} % fs")
    print(f"cf_error_pct_fs = {worst_error:.5f}")
    print(f"pole_radius_min = {least_r:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
