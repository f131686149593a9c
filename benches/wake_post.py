#!/usr/bin/env python3
"""Post-processing of the wake bench's cases (benches/wake.sp, run by benches/macro_run.py wake).

Reads from the run folder wake_wake.txt or wake_sleep.txt (the main case: one of them), and with the sleep
case also wake_late.txt and wake_absent.txt. Columns: READY, VCM, V1P, V1N, V2P, V2N, VCN, VCP, D, DB, the
probe currents of VBN and VBP, DOUT, PD, BIAS_OK.

Each wake is judged when READY rises. The biases and VCM carry a ripple from the switched capacitors (VBN
feeds the OTAs' CMFB), so each is taken as its mean over a clock: the last reset clock, the one that ends
on READY's edge, against the settled value, the median of the per-clock means of clocks 35 to 50 after the
first READY. The run is refused (a moving final value) if the medians of the first four and of the last four
of those clocks differ by more than SETTLED scaled to their 12 clocks' distance, so a steady drift trips it at
the same slope as a spread of SETTLED over the 16 clocks would; a burst inside the window (the idling loop's
states swinging at the notch and pumping VCM for a few clocks) moves neither the median nor the ends.
- cm_error_mv: the larger of |(V1P + V1N)/2 - VCM| and |(V2P + V2N)/2 - VCM|, 225 ns after the rising edge
  of READY's clock (late in phase 1, where every switch is at rest), worst wake.
- bias_error_pct: the largest error of the two branch currents (VBN's and VBP's probes), of VCN (against
  its value above VSS), VCP (against its drive below VDD) and VCM, worst wake.
- vcm_error_mv: VCM against its settled value, worst wake.
- dac_midrail_clocks: reset clocks (PD's release to READY) with D or DB between 10% and 90% of VDD in the
  middle of phase 2, where the DAC reads them (F8).
- ready_edge: the clock edge of READY's rise, counted from the first edge after PD's release (edge 0).
With the sleep case: sleep_output_errors, samples (every ns from 20 ns after PD rises to its release) with
DOUT or READY above 10% of VDD; sleep_count_error, how far READY's edge after each sleep is from COUNT
edges after the first edge that samples BIAS_OK high; late_bias_error_pct and late_ready_edge (IBIAS rising
with PD: recorded, outside the precondition); absent_ready_rises (no IBIAS: READY must not rise).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np  # noqa: E402

from sharne import decide, wave  # noqa: E402

T = 500e-9
NAMES = ("ready", "vcm", "v1p", "v1n", "v2p", "v2n", "vcn", "vcp", "d", "db", "ipn", "ipp", "dout", "pd", "bias_ok")
AT = 0.45 * T                      # the judging instant, after the clock's rising edge
FIRST, LAST = 35, 50               # clocks after the first READY whose means make the settled value
SETTLED = {"ipn": 0.005, "ipp": 0.005, "vcn": 0.005, "vcp": 0.005, "vcm": 0.001}   # relative; VCM in volts
COUNT = 32                         # READY's edge after the first edge that samples BIAS_OK high


def read(path):
    time, columns = wave.read_wrdata(path, len(NAMES))
    return time, dict(zip(NAMES, columns))


def crossings(time, x, level, rising):
    """Instants where x crosses level (rising or falling), linearly interpolated (sharne.decide.edges)."""
    return [float(t) for t in decide.edges(time, x, level, rising=rising)]


def first_edge_after(t):
    """The first rising clock edge (at k T) after instant t."""
    return (np.floor(t / T + 1e-9) + 1) * T


class Wake:
    """One wake: PD's release, READY's rise in its clock, and BIAS_OK's first sampling edge."""

    def __init__(self, release, ready, bias_edge):
        self.release, self.ready, self.bias_edge = release, ready, bias_edge
        self.edge0 = first_edge_after(release)
        self.ready_edge = int(round((ready - self.edge0) / T))
        self.edge = self.edge0 + self.ready_edge * T        # the rising edge READY rose on
        self.at = self.edge + AT

    @property
    def count_error(self):
        if self.bias_edge is None:
            return None
        return self.ready_edge - (int(round((self.bias_edge - self.edge0) / T)) + COUNT)


def wakes(time, sig, vdd):
    """Every PD release in the record with the READY that follows it before PD rises again."""
    releases = crossings(time, sig["pd"], vdd / 2, rising=False)
    rises = crossings(time, sig["pd"], vdd / 2, rising=True)
    readies = crossings(time, sig["ready"], vdd / 2, rising=True)
    found = []
    for release in releases:
        end = min([r for r in rises if r > release], default=time[-1])
        ready = [r for r in readies if release < r < end]
        if not ready:
            raise wave.BadData(f"READY did not rise after PD's release at {release * 1e6:.3f} us")
        bias = [b for b in crossings(time, sig["bias_ok"], vdd / 2, rising=True) if release < b < ready[0]]
        high_at_release = float(wave.sample(time, sig["bias_ok"], [release])[0]) > vdd / 2
        bias_edge = first_edge_after(release) if high_at_release else (first_edge_after(bias[0]) if bias else None)
        found.append(Wake(release, ready[0], bias_edge))
    if not found:
        raise wave.BadData("PD was never released")
    return found


def clock_mean(time, x, start):
    """The mean of x over one clock from 'start', on a 1 ns grid."""
    if start < time[0] or start + T > time[-1]:
        raise wave.BadData(f"the clock from {start * 1e6:.3f} us is outside the record")
    return float(np.mean(np.interp(np.arange(start, start + T, 1e-9), time, x)))


ENDS = 4                           # clocks at each end of the window whose medians show a drift


def settled(time, sig, first, end):
    """The settled values: the median of the clock means of clocks FIRST..LAST after the first READY, refused
    when the medians of the window's first and last ENDS clocks differ by more than SETTLED scaled to their
    distance ((LAST - FIRST + 1 - ENDS) of LAST - FIRST clocks)."""
    if first.edge + (LAST + 1) * T > end:
        raise wave.BadData(f"the settled value ({LAST} clocks after READY) falls after the record or a sleep")
    final = {}
    scale = (LAST - FIRST + 1 - ENDS) / (LAST - FIRST)
    for name, limit in SETTLED.items():
        means = np.array([clock_mean(time, sig[name], first.edge + k * T) for k in range(FIRST, LAST + 1)])
        value = float(np.median(means))
        drift = float(np.median(means[-ENDS:]) - np.median(means[:ENDS]))
        if abs(drift) > scale * limit * (1.0 if name == "vcm" else abs(value)):
            raise wave.BadData(f"{name} is not settled: its clock means move {drift:+.4g} from clocks {FIRST}..{FIRST + ENDS - 1} "
                               f"to {LAST - ENDS + 1}..{LAST} after READY")
        final[name] = value
    return final


def judge(time, sig, wake, final, vdd):
    """(cm error V, {name: relative error}, VCM error V) of one wake."""
    x = {name: float(wave.sample(time, sig[name], [wake.at])[0]) for name in ("v1p", "v1n", "v2p", "v2n", "vcm")}
    cm = max(abs((x["v1p"] + x["v1n"]) / 2 - x["vcm"]), abs((x["v2p"] + x["v2n"]) / 2 - x["vcm"]))
    m = {name: clock_mean(time, sig[name], wake.edge - T) for name in SETTLED}
    errors = {
        "ipn": abs(m["ipn"] - final["ipn"]) / abs(final["ipn"]),
        "ipp": abs(m["ipp"] - final["ipp"]) / abs(final["ipp"]),
        "vcn": abs(m["vcn"] - final["vcn"]) / final["vcn"],
        "vcp": abs(m["vcp"] - final["vcp"]) / (vdd - final["vcp"]),
        "vcm": abs(m["vcm"] - final["vcm"]) / final["vcm"],
    }
    return cm, errors, abs(m["vcm"] - final["vcm"])


def midrail(time, sig, wake, vdd):
    first, last = int(np.ceil(wake.release / T)), int(np.floor(wake.ready / T))
    mids = (np.arange(first, last) + 0.75) * T
    count = 0
    for name in ("d", "db"):
        v = wave.sample(time, sig[name], mids)
        count += int(np.sum((v > 0.1 * vdd) & (v < 0.9 * vdd)))
    return count


def sleep_errors(time, sig, vdd):
    """Samples in each sleep (PD high after the first release) with DOUT or READY not low."""
    releases = crossings(time, sig["pd"], vdd / 2, rising=False)
    rises = [r for r in crossings(time, sig["pd"], vdd / 2, rising=True) if r > releases[0]]
    if not rises:
        raise wave.BadData("the sleep case never slept")
    count = 0
    for rise in rises:
        back = min([r for r in releases if r > rise], default=None)
        if back is None:
            raise wave.BadData(f"the sleep from {rise * 1e6:.3f} us is never released")
        instants = np.arange(rise + 20e-9, back, 1e-9)
        for name in ("dout", "ready"):
            count += int(np.sum(wave.sample(time, sig[name], instants) > 0.1 * vdd))
    return count, len(rises)


def measure(folder, vdd):
    """Every figure of the cases found in the run folder, as (name, value) pairs and comment lines."""
    main = [c for c in ("sleep", "wake") if os.path.exists(os.path.join(folder, f"wake_{c}.txt"))]
    if len(main) != 1:
        raise wave.BadData(f"expected one of wake_sleep.txt and wake_wake.txt in {folder}, found {main}")
    time, sig = read(os.path.join(folder, f"wake_{main[0]}.txt"))
    found = wakes(time, sig, vdd)
    sleeps = [r for r in crossings(time, sig["pd"], vdd / 2, rising=True) if r > found[0].release]
    final = settled(time, sig, found[0], min(sleeps, default=time[-1]))
    figures, notes = [], []
    worst_cm, worst_bias, worst_vcm, mid = 0.0, 0.0, 0.0, 0
    for n, w in enumerate(found):
        cm, errors, vcm = judge(time, sig, w, final, vdd)
        worst_cm, worst_vcm = max(worst_cm, cm), max(worst_vcm, vcm)
        worst_bias = max(worst_bias, max(errors.values()))
        mid += midrail(time, sig, w, vdd)
        notes.append(f"# wake {n} (PD released at {w.release * 1e6:.3f} us): READY at edge {w.ready_edge}"
                     f" ({'BIAS_OK first sampled high at edge ' + str(int(round((w.bias_edge - w.edge0) / T))) if w.bias_edge is not None else 'BIAS_OK never sampled high'});"
                     f" cm {cm * 1e3:.3f} mV, VCM {vcm * 1e3:.3f} mV; " + ", ".join(f"{k} {v * 100:.3f} %" for k, v in errors.items()))
    figures += [("cm_error_mv", worst_cm * 1e3), ("bias_error_pct", worst_bias * 100), ("vcm_error_mv", worst_vcm * 1e3),
                ("dac_midrail_clocks", mid), ("ready_edge", found[0].ready_edge)]
    if main[0] == "sleep":
        count, slept = sleep_errors(time, sig, vdd)
        if len(found) != slept + 1:
            raise wave.BadData(f"{slept} sleeps but {len(found)} wakes")
        errors = [w.count_error for w in found[1:]]
        if any(e is None for e in errors):
            raise wave.BadData("BIAS_OK was never sampled high after a sleep")
        figures += [("sleep_output_errors", count), ("sleep_count_error", max(abs(e) for e in errors))]
        lt, ls = read(os.path.join(folder, "wake_late.txt"))
        late = wakes(lt, ls, vdd)
        _, late_errors, _ = judge(lt, ls, late[0], final, vdd)
        figures += [("late_bias_error_pct", max(late_errors.values()) * 100), ("late_ready_edge", late[0].ready_edge)]
        notes.append(f"# late IBIAS: READY at edge {late[0].ready_edge}; " +
                     ", ".join(f"{k} {v * 100:.3f} %" for k, v in late_errors.items()))
        at, asig = read(os.path.join(folder, "wake_absent.txt"))
        figures.append(("absent_ready_rises", len(crossings(at, asig["ready"], vdd / 2, rising=True))))
    return figures, notes


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, notes = measure(folder, vdd)
    except wave.BadData as err:
        print(f"wake_post: {err}", file=sys.stderr)
        return 1
    for line in notes:
        print(line)
    for name, value in figures:
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
