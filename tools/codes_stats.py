#!/usr/bin/env python3
"""codes_stats: how often the codes_ok judge (sharne.codes) passes a sound loop and lets a faulty one escape,
by record length.

For each record (settle 8 or 32 clocks after READY, then 64 to 256 clocks), TRIALS seeded trials. A trial is
one loop at each of the nine codes, each code with its own random tone phase (-6 dBFS at the drawn centre),
judged as the top bench judges the circuit:
  - within the rows: pole radius 0.998, offsets of 2 mFS on each state with random signs, a white dither of
    1e-3 FS rms on the input (sharne.loop.within_rows); the share of trials scoring 9 of 9, the share that
    pass each code, and how many codes each criterion failed;
  - each fault of sharne.loop.FAULTS at the same phases: the share of trials that escape (score 9 of 9).
Fixed seeds, so a rerun prints the same table. Two worker processes.

    python3 tools/codes_stats.py [--trials 60] [--records 64 96 128 192 256] [--settles 8 32]
"""
import argparse
import concurrent.futures
import os
import sys
import time

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from sharne import codes, design, loop  # noqa: E402

AMPLITUDE = 0.5         # -6 dBFS, as the top bench
SWING = 0.8 / 1.8       # the OTA's linear swing at 1.8 V, FS
DITHER = 1e-3
OFFSET = 2e-3


def judged(code, u, model, settle, record, phases, reference):
    """Runs `model` on the rows of u and judges each: returns (ok, failed criteria) a row."""
    a = design.a_drawn(code)
    f = design.centre(a)
    dout, _, v1, v2 = loop.simulate(u, model)
    out = []
    for i in range(u.shape[0]):
        verdict = codes.judge(code, dout[i, settle:], v1[i], v2[i], AMPLITUDE, f, phases[i], settle, SWING,
                              crossings=loop.crossings(dout[i]), outside=np.zeros(settle + record, int),
                              reference=(reference[0][i], reference[1][i]))
        out.append((verdict.ok, tuple(verdict.failed)))
    return out


def one_length(settle, record, trials):
    rng = np.random.default_rng(1000 * settle + record)
    phases = rng.uniform(0, 2 * np.pi, (len(design.CODES), trials))
    signs = rng.choice((-1.0, 1.0), (2, trials))
    dither = DITHER * rng.standard_normal((len(design.CODES), trials, settle + record))
    within = np.zeros((trials, len(design.CODES)), bool)
    failed_by = dict.fromkeys(codes.CRITERIA, 0)
    escapes = {name: np.ones(trials, bool) for name in loop.FAULTS}
    for code in design.CODES:
        a = design.a_drawn(code)
        f = design.centre(a)
        reference = codes.ensemble(code, AMPLITUDE, f, phases[code], settle, record)
        n = np.arange(settle + record)
        u = AMPLITUDE * np.cos(2 * np.pi * f * n[None, :] + phases[code][:, None])
        model = loop.within_rows(a, offset=(OFFSET * signs[0], OFFSET * signs[1]))
        rows = judged(code, u + dither[code], model, settle, record, phases[code], reference)
        for i, (ok, failed) in enumerate(rows):
            within[i, code] = ok
            for name in failed:
                failed_by[name] += 1
        for name, fault in loop.FAULTS.items():
            oks = [ok for ok, _ in judged(code, u, fault(a), settle, record, phases[code], reference)]
            escapes[name] &= np.array(oks)
    return settle, record, within, failed_by, {name: float(e.mean()) for name, e in escapes.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--trials", type=int, default=60)
    parser.add_argument("--records", type=int, nargs="+", default=[64, 96, 128, 192, 256])
    parser.add_argument("--settles", type=int, nargs="+", default=[8, 32])
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    start = time.time()
    jobs = [(s, r) for s in args.settles for r in args.records]
    with concurrent.futures.ProcessPoolExecutor(max(1, args.jobs)) as pool:
        results = list(pool.map(one_length, *zip(*jobs), [args.trials] * len(jobs)))
    print(f"# {args.trials} trials a record length; within the rows: r = 0.998, +-{OFFSET * 1e3:.0f} mFS on each "
          f"state, {DITHER * 1e3:.0f} mFS rms dither, random tone phase at each code")
    print("# settle record | 9 of 9 | each code 0..8 | codes failed by " + ", ".join(codes.CRITERIA))
    for settle, record, within, failed_by, _ in results:
        per_code = " ".join(f"{x:.2f}" for x in within.mean(axis=0))
        print(f"{settle:6d} {record:6d} | {np.mean(within.all(axis=1)):.2f}  | {per_code} | "
              + " ".join(str(failed_by[c]) for c in codes.CRITERIA))
    names = list(loop.FAULTS)
    print("# share of trials that escape (score 9 of 9); the plan's faults first")
    print("# settle record | " + " ".join(names))
    for settle, record, _, _, escapes in results:
        print(f"{settle:6d} {record:6d} | " + " ".join(f"{escapes[n]:.2f}" for n in names))
    print(f"# {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
