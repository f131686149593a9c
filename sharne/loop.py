"""The loop, by the plan's equations, in full-scale units (FS = VDD differential).

    y[n]    = -(a v1[n] + v2[n])                 quantizer input
    d[n]    = sign(y[n])                          DOUT = 1 for d = +1
    v1[n+1] = k (u[n] - d[n]) - 2a v1[n] - v2[n]
    v2[n+1] = v1[n]

Clock 0 is the first clock after RST falls. The sequencer holds the comparator through it (HOLD, RST
delayed by one clock): DOUT = 0 and the DAC adds nothing (d[0] = 0), so the first `hold` clocks are held.

A faulty or non-ideal loop (class Loop, every departure off by default) follows the same equations with
its own coefficients:

    y[n]    = -(a' v1[n] + v2[n])
    d[n]    = sign(y[n] - t), unless the comparator is stuck or errs
    v1[n+1] = k_in u[n] - s k_dac d[n] - 2 a' r v1[n] - r^2 v2[n] + o1 + e[n]
    v2[n+1] = g2 v1[n] + o2

a' = -cos(2 pi (f0 + shift)) puts the resonator's poles at r exp(+-j 2 pi (f0 + shift)), f0 the drawn
centre, and the comparator's sum takes the same a' (one bank, one count of units); with the sign switches
swapped a' = -a. t is the comparator's offset, s = -1 a DAC of the wrong sign, g2 cell 2's gain, o1 and o2
the states' offsets a clock (the OTAs'), e[n] what cell 1 adds of its own: a seeded white noise and a spur.
All of it runs on many input rows at once (an ensemble), one row a realisation.
"""
import dataclasses
import math

import numpy as np

from . import design


@dataclasses.dataclass(frozen=True)
class Loop:
    a: float                    # the drawn coefficient: centre f0 with cos(2 pi f0) = -a
    k: float = design.K         # Cin/Cf1, the input's and the DAC's coefficient
    r: float = 1.0              # pole radius: a leak in the resonator (1: lossless)
    shift: float = 0.0          # the centre moved by this fraction of fs
    flip: bool = False          # Sa+ and Sa- swapped: the resonator and the comparator's sum take -a
    k_in: float = 1.0           # the input's coefficient, times k
    k_dac: float = 1.0          # the DAC's coefficient, times k
    cell2: float = 1.0          # cell 2's gain (Cx12/Cf2)
    dac_sign: int = 1           # -1: the DAC adds where it should take away
    offset: tuple = (0.0, 0.0)  # o1, o2: added to v1 and v2 each clock, FS
    stuck: int | None = None    # the comparator stuck at DOUT = 0 or 1 (the DAC follows it)
    threshold: float = 0.0      # the comparator's offset: d = +1 where y > threshold (FS of y)
    wrong: float = 0.0          # chance that a decision at |y| under `below` comes out wrong
    below: float = 0.0          # FS of y
    noise: float = 0.0          # white noise added to v1 each clock, FS rms (a loud cell 1)
    spur: tuple = (0.0, 0.0)    # a tone added to v1: amplitude (FS) and frequency (fraction of fs)
    seed: int = 0               # for the wrong decisions and the noise

    def a_loop(self):
        """a': the coefficient the resonator and the comparator's sum take."""
        a = -self.a if self.flip else self.a
        if self.shift:
            a = -math.cos(2 * math.pi * (design.centre(a) + self.shift))
        return a


def run(u, a, k=design.K, hold=1, v1=0.0, v2=0.0):
    """The ideal loop. Returns (dout, dac, v1, v2): dout in {0, 1}, dac in {-1, 0, +1}, states before each
    clock. u is one record (n,) or an ensemble (m, n); the results take its shape."""
    return simulate(u, Loop(a, k), hold, v1, v2)


def simulate(u, loop, hold=1, v1=0.0, v2=0.0):
    """The loop `loop` (class Loop) driven by u, from the states v1, v2 (reset: 0) before clock 0."""
    u = np.asarray(u, dtype=float)
    rows = np.atleast_2d(u)
    m, n = rows.shape
    ap = loop.a_loop()   # a'
    k_in, k_dac = loop.k * loop.k_in, loop.dac_sign * loop.k * loop.k_dac
    o1, o2 = loop.offset
    rng = np.random.default_rng(loop.seed)
    dout = np.zeros((m, n), dtype=int)
    dac = np.zeros((m, n))
    s1 = np.zeros((m, n))
    s2 = np.zeros((m, n))
    x1 = np.full(m, float(v1))
    x2 = np.full(m, float(v2))
    for i in range(n):
        s1[:, i], s2[:, i] = x1, x2
        y = -(ap * x1 + x2)
        if i < hold:
            d = np.zeros(m)
        elif loop.stuck is not None:
            d = np.full(m, 1.0 if loop.stuck else -1.0)
        else:
            d = np.where(y > loop.threshold, 1.0, -1.0)
            if loop.wrong:
                errs = (np.abs(y) < loop.below) & (rng.random(m) < loop.wrong)
                d = np.where(errs, -d, d)
        dout[:, i] = d > 0
        dac[:, i] = d
        e = loop.noise * rng.standard_normal(m) if loop.noise else 0.0
        e = e + loop.spur[0] * math.cos(2 * math.pi * loop.spur[1] * i)
        x1, x2 = (k_in * rows[:, i] - k_dac * d - 2 * ap * loop.r * x1 - loop.r ** 2 * x2 + o1 + e,
                  loop.cell2 * x1 + o2)
    if u.ndim == 1:
        return dout[0], dac[0], s1[0], s2[0]
    return dout, dac, s1, s2


def tone(n, amplitude, f, phase=0.0, start=0):
    """u[i] = amplitude cos(2 pi f (start + i) + phase), f as a fraction of fs."""
    i = np.arange(start, start + n)
    return amplitude * np.cos(2 * np.pi * f * i + phase)


def crossings(dout, before=0):
    """DOUT's mid-rail crossings a clock for a loop that changes DOUT once, in phase 2, when the decision
    changes: clock n crosses when dout[n] differs from dout[n - 1] (`before`: DOUT in reset, 0)."""
    dout = np.asarray(dout, dtype=int)
    return (np.diff(dout, prepend=before) != 0).astype(int)


# The loops the judge (sharne.codes) is tried on: the plan's six faults, four faults that each of the
# judge's other criteria is the only one to see, and a loop within the locked rows. Each is a function of
# the code, since a shift or a spur is placed against the code's own centre.
FAULTS = {
    "dac_sign": lambda a: Loop(a, dac_sign=-1),                     # the DAC adds the decision
    "flipped_a": lambda a: Loop(a, flip=True),                      # Sa+ and Sa- swapped
    "stuck_0": lambda a: Loop(a, stuck=0),
    "stuck_1": lambda a: Loop(a, stuck=1),
    "k_half": lambda a: Loop(a, k_in=0.5, k_dac=0.5),               # the bits do not change
    "notch_up": lambda a: Loop(a, shift=0.01),                      # the centre 1% of fs off
    "notch_down": lambda a: Loop(a, shift=-0.01),
    "wrong": lambda a: Loop(a, wrong=0.06, below=0.08, seed=5),     # 6% of the 82% of clocks at |y| < 80 mFS
    # the OTAs' offsets at opposite signs: the comparator's sum cancels them, the states do not (at code 0
    # they sit 1/(1 + a) = 5.3 times the offset off centre)
    "offsets_opposite": lambda a: Loop(a, offset=(0.06, -0.06)),
    # at the same sign they act as a DC input of (o1 + o2)/k, 0.36 FS, and move the density
    "offsets_same": lambda a: Loop(a, offset=(0.015, 0.015)),
    # Cin 4.5% small and Cdac 4.5% large: each inside the loop criterion's 5%, the tone 0.8 dB low
    "cin_cdac": lambda a: Loop(a, k_in=0.955, k_dac=1.045),
    # an interfering tone in cell 1, fs/96 from the centre, 0.1 FS at the input: only the noise sees it
    "spur": lambda a: Loop(a, spur=(0.008, design.centre(a) + 1 / 96)),
}
# The plan's six (a stuck comparator and the notch shift both ways)
PLAN_FAULTS = ("dac_sign", "flipped_a", "stuck_0", "stuck_1", "k_half", "notch_up", "notch_down", "wrong")


def within_rows(a, offset=(2e-3, 2e-3)):
    """A loop that meets the locked rows: pole radius 0.998 and a 2 mFS offset on each state."""
    return Loop(a, r=0.998, offset=offset)
