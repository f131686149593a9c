"""Settling of a switched-capacitor transfer: how long the output takes to stay within a band of its final value."""
import numpy as np

from .wave import BadData


def settle_time(time, v, start, end, tolerance):
    """Time from 'start' until v stays within tolerance * |step| of its final value v(end).

    The step is v(end) - v(start). Returns (seconds, step). The record must cover start..end densely.
    """
    time, v = np.asarray(time, dtype=float), np.asarray(v, dtype=float)
    inside = (time >= start) & (time <= end)
    if inside.sum() < 20:
        raise BadData(f"only {inside.sum()} samples between {start:.4g} and {end:.4g}")
    if not 0 < tolerance < 1:
        raise BadData(f"tolerance {tolerance} outside (0, 1)")
    t, x = time[inside], v[inside]
    final, initial = x[-1], x[0]
    step = final - initial
    if step == 0:
        raise BadData("no step to settle")
    outside = np.nonzero(np.abs(x - final) > tolerance * abs(step))[0]
    if outside.size == 0:
        return 0.0, step
    last = outside[-1]
    if last + 1 >= t.size:
        raise BadData("never settled inside the window")
    return float(t[last + 1] - start), float(step)
