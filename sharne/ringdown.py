"""Ring-down fit: v[n] = c1 v[n-1] + c2 v[n-2] + c0 by least squares.

The poles are the roots of z^2 - c1 z - c2: r = sqrt(-c2), cos(theta) = c1/(2r), and the centre is
theta/(2 pi) of fs. For the resonator v1[n+1] = -2a v1[n] - v1[n-1], so c1 = -2a and c2 = -1 when lossless.
"""
import math

import numpy as np

from .wave import BadData


def fit(v):
    """Returns (r, f0 as a fraction of fs, c0) from a ring-down record of at least 8 samples."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or v.size < 8 or not np.all(np.isfinite(v)):
        raise BadData("a ring-down fit needs at least 8 finite samples")
    if np.ptp(v) == 0:
        raise BadData("the record does not ring")
    a = np.column_stack([v[1:-1], v[:-2], np.ones(v.size - 2)])
    (c1, c2, c0), *_ = np.linalg.lstsq(a, v[2:], rcond=None)
    if c2 >= 0:
        raise BadData(f"no complex pole pair: c2 = {c2:.4g}")
    r = math.sqrt(-c2)
    cosine = c1 / (2 * r)
    if abs(cosine) >= 1:
        raise BadData(f"no complex pole pair: c1/(2r) = {cosine:.4g}")
    return r, math.acos(cosine) / (2 * math.pi), c0
