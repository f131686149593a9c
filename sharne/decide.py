"""Whether a transistor run's comparator decided what its input said: the run's own soundness check.

A latched comparator in a long transient can be mis-simulated (a time step several regeneration time
constants long flips the growing mode's sign; a rejected step can restart a decided latch), so the top
bench checks every decision of its record against the sum nodes:

    for each rising edge of the strobe (stb crossing VDD/2), at t_s:
        input     vsum = SUMP - SUMN just before the strobe, at t_s - LEAD (before any kickback)
        decision  D and DB over [t_s + SETTLE, t_fall - GUARD], t_fall the strobe's falling edge:
                  d = +1 if D stays above 90% of VDD and DB below 10% throughout, d = -1 the other way
                  round, and unsettled otherwise (both low, both high, mid-rail, or a change of state)
        wrong     d differs from sign(vsum) where |vsum| > threshold

The circuit itself is judged elsewhere (sharne.codes); this measures the simulation of it.
"""
import dataclasses

import numpy as np

from .wave import BadData

LEAD = 0.2e-9       # input read this long before the strobe's edge
SETTLE = 5e-9       # a decision takes 0.6 to 1.7 ns (comparator_char); read from 5 ns on
GUARD = 0.5e-9      # stop reading this long before the strobe falls


@dataclasses.dataclass
class Decisions:
    strobes: int            # strobe edges in the span
    times: np.ndarray       # each strobe's rising edge, s
    vsum: np.ndarray        # SUMP - SUMN before each strobe, V
    d: np.ndarray           # +1, -1, or 0 for unsettled
    wrong: list             # indices of decisions against an input above the threshold
    unsettled: list         # indices of strobes with no clean decision

    @property
    def sound(self):
        return not self.wrong and not self.unsettled


def edges(time, v, level, rising=True):
    """Instants at which v crosses level (rising or falling), linearly interpolated."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1]] if rising else idx[~above[idx + 1]]
    t0, t1, v0, v1 = time[idx], time[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def check(time, vsum, d, db, stb, vdd, threshold, start=None, stop=None):
    """Every strobe whose rising edge falls in [start, stop): see the module's description."""
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(a, dtype=float) for a in (vsum, d, db, stb)]
    if time.ndim != 1 or time.size < 2 or any(a.shape != time.shape for a in arrays):
        raise BadData("decisions: time and the four waveforms must be equal-length vectors")
    if not all(np.all(np.isfinite(a)) for a in [time, *arrays]) or np.any(np.diff(time) < 0):
        raise BadData("decisions: waveforms must be finite and time must not fall")
    if not vdd > 0 or not threshold >= 0:
        raise BadData("decisions: vdd must be positive and the threshold not negative")
    vsum, d, db, stb = arrays
    rises = edges(time, stb, vdd / 2, rising=True)
    falls = edges(time, stb, vdd / 2, rising=False)
    lo = time[0] if start is None else start
    hi = time[-1] if stop is None else stop
    rises = rises[(rises >= lo) & (rises < hi)]
    if rises.size == 0:
        raise BadData("decisions: no strobe in the span")
    inputs, decided, wrong, unsettled = [], [], [], []
    for i, t_s in enumerate(rises):
        later = falls[falls > t_s]
        if later.size == 0:
            raise BadData(f"decisions: the strobe at {t_s:.6g} s never falls in the record")
        t_f = later[0]
        if t_s - LEAD < time[0] or t_f - GUARD <= t_s + SETTLE:
            raise BadData(f"decisions: the strobe at {t_s:.6g} s is too short or too early to judge")
        x = float(np.interp(t_s - LEAD, time, vsum))
        window = (time >= t_s + SETTLE) & (time <= t_f - GUARD)
        span = np.concatenate(([t_s + SETTLE], time[window], [t_f - GUARD]))
        dw, dbw = np.interp(span, time, d), np.interp(span, time, db)
        if np.all(dw > 0.9 * vdd) and np.all(dbw < 0.1 * vdd):
            k = 1
        elif np.all(dw < 0.1 * vdd) and np.all(dbw > 0.9 * vdd):
            k = -1
        else:
            k = 0
            unsettled.append(i)
        if k != 0 and abs(x) > threshold and k != np.sign(x):
            wrong.append(i)
        inputs.append(x)
        decided.append(k)
    return Decisions(int(rises.size), rises, np.array(inputs), np.array(decided), wrong, unsettled)
