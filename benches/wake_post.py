#!/usr/bin/env python3
"""Post-processing of benches/wake.sp.

cm_error_mv: at READY's rise, the larger of |(V1P + V1N)/2 - VCM| and |(V2P + V2N)/2 - VCM|, in mV.
bias_error_pct: at READY's rise, the largest error of VBN, VCN (against their value above VSS) and VCP, VBP
(against their drive below VDD), each against its final value 30 clocks later, in %.
Also counts the reset clocks (PD's release to READY) whose D or DB sat between 10% and 90% of VDD at
the middle of phase 2, where the DAC reads them (F8): dac_midrail_clocks, bounded at 0 by a goal.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np  # noqa: E402

from sharne import wave  # noqa: E402

T = 500e-9
NAMES = ("ready", "vcm", "v1p", "v1n", "v2p", "v2n", "vbn", "vcn", "vcp", "vbp", "d", "db")


def measure(path, vdd):
    time, columns = wave.read_wrdata(path, len(NAMES))
    sig = dict(zip(NAMES, columns))
    above = np.nonzero(sig["ready"] > vdd / 2)[0]
    if above.size == 0:
        raise wave.BadData("READY never rose")
    t_ready = time[above[0]]
    t_final = t_ready + 30 * T
    if t_final > time[-1]:
        raise wave.BadData("the record ends before the final value")
    at = lambda name, t: float(wave.sample(time, sig[name], [t])[0])
    vcm = at("vcm", t_ready)
    cm = max(abs((at("v1p", t_ready) + at("v1n", t_ready)) / 2 - vcm),
             abs((at("v2p", t_ready) + at("v2n", t_ready)) / 2 - vcm))
    errors = {}
    for name in ("vbn", "vcn"):
        errors[name] = abs(at(name, t_ready) - at(name, t_final)) / at(name, t_final)
    for name in ("vcp", "vbp"):
        errors[name] = abs(at(name, t_ready) - at(name, t_final)) / (vdd - at(name, t_final))
    errors["vcm"] = abs(vcm - at("vcm", t_final)) / at("vcm", t_final)
    first = int(np.ceil(5.1e-6 / T))
    last = int(np.floor(t_ready / T))
    mids = (np.arange(first, last) + 0.75) * T
    midrail = 0
    for name in ("d", "db"):
        v = wave.sample(time, sig[name], mids)
        midrail += int(np.sum((v > 0.1 * vdd) & (v < 0.9 * vdd)))
    return cm * 1e3, max(errors.values()) * 100, errors, midrail, t_ready


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake.txt")
    try:
        cm, bias, errors, midrail, t_ready = measure(path, vdd)
    except wave.BadData as err:
        print(f"wake_post: {err}", file=sys.stderr)
        return 1
    print(f"# READY at {t_ready * 1e6:.3f} us (clock {int(t_ready // T)}; edge 32 after PD's release is clock 43); bias errors: " + ", ".join(f"{k} {v * 100:.3f} %" for k, v in errors.items()))
    print(f"cm_error_mv = {cm:.3f}")
    print(f"bias_error_pct = {bias:.3f}")
    print(f"dac_midrail_clocks = {midrail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
