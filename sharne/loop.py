"""The ideal loop, by the plan's equations, in full-scale units (FS = VDD differential).

    y[n]    = -(a v1[n] + v2[n])                 quantizer input
    d[n]    = sign(y[n])                          DOUT = 1 for d = +1
    v1[n+1] = k (u[n] - d[n]) - 2a v1[n] - v2[n]
    v2[n+1] = v1[n]

Clock 0 is the first clock after RST falls: the comparator is still held (F8), so d[0] = -1 on DOUT
and the DAC adds nothing in that clock.
"""
import numpy as np


def run(u, a, k, hold=1, v1=0.0, v2=0.0):
    """Returns (dout, dac, v1, v2) arrays: dout in {0, 1}, dac in {-1, 0, +1}, states before each clock."""
    u = np.asarray(u, dtype=float)
    n = u.size
    dout = np.zeros(n, dtype=int)
    dac = np.zeros(n)
    s1 = np.zeros(n)
    s2 = np.zeros(n)
    for i in range(n):
        s1[i], s2[i] = v1, v2
        if i < hold:
            d, dout[i] = 0.0, 0
        else:
            d = 1.0 if -(a * v1 + v2) > 0 else -1.0
            dout[i] = 1 if d > 0 else 0
        dac[i] = d
        v1, v2 = k * (u[i] - d) - 2 * a * v1 - v2, v1
    return dout, dac, s1, s2


def tone(n, amplitude, f, phase=0.0, start=0):
    """u[i] = amplitude cos(2 pi f (start + i) + phase), f as a fraction of fs."""
    i = np.arange(start, start + n)
    return amplitude * np.cos(2 * np.pi * f * i + phase)
