#!/usr/bin/env python3
"""Post-processing of benches/settle.sp: settle_ns of clock 6's transfer to 0.05% of its step.

Phase 2 starts where P2 crosses VDD/2 rising and ends where it falls. The bench holds clock 6's phase 2
for 3 us, so v1 at its end is the settled final value (a slow tail would move it; the phase's normal
250 ns end could not show one). The step runs from v1 at the start to that final value, and settle_ns is
the time from the start until v1 stays within 0.05% of the step about it. A phase 2 shorter than
LONG_PHASE is refused.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np  # noqa: E402

from sharne import settle, wave  # noqa: E402

TOLERANCE = 5e-4
LONG_PHASE = 2e-6


def measure(path, vdd):
    time, (v1, p2) = wave.read_wrdata(path, 2)
    high = p2 > vdd / 2
    rises = np.nonzero(~high[:-1] & high[1:])[0]
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if rises.size != 1:
        raise wave.BadData(f"expected one phase 2 to start in the window, found {rises.size}")
    after = falls[falls > rises[0]]
    if after.size != 1:
        raise wave.BadData(f"expected phase 2 to end once in the window, found {after.size} ends")
    start, end = time[rises[0] + 1], time[after[0]]
    if end - start < LONG_PHASE:
        raise wave.BadData(f"phase 2 lasted {(end - start) * 1e9:.0f} ns: the final value needs one of at least "
                           f"{LONG_PHASE * 1e9:.0f} ns")
    seconds, step = settle.settle_time(time, v1, start, end, TOLERANCE)
    return seconds, step


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "settle.txt")
    try:
        seconds, step = measure(path, vdd)
    except wave.BadData as err:
        print(f"settle_post: {err}", file=sys.stderr)
        return 1
    print(f"# step {step:+.4f} V differential")
    print(f"settle_ns = {seconds * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
