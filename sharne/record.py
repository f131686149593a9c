"""The top bench's record of one code, read as the judge (sharne.codes) needs it.

The bench writes wrdata columns time, DOUT, READY, v1, v2 (v1, v2 differential, volts). Conventions:
  - clock n of the simulation runs from n T to (n + 1) T, T = 500 ns; CLK is high in its first half
    (phase 1) and low in its second (phase 2);
  - clock 0 of the record is the clock n0 in which READY rises, expected at ceil(5.1 us / T) + 32 (PD's
    release is sampled on the next rising edge, RST falls 32 clocks later);
  - the states of clock n are held through phase 1 and read 235 ns in;
  - the comparator decides in phase 2 of clock n, and DOUT[n] is read 100 ns into clock n + 1;
  - clock n samples u[n] as its phase 1 ends (SAMPLE_U = 0.5 clock), so for an input A cos(2 pi f fs t)
    the input's phase at clock 0 is 2 pi f (n0 + 0.5);
  - DOUT may cross mid-rail only in its decision window, phase 2 of its clock and a few ns past the next
    rising edge (WINDOW, from the clock's start), and at most once there.
"""
import dataclasses
import math

import numpy as np

from . import codes, design, wave

T = 500e-9
PD_FALL = 5.1e-6
# READY rises 32 edges after the first edge that samples PD low and BIAS_OK high (rtl/sharne_ctrl.sv). The
# bias block opens its IBIAS input in power-down, so BIAS_OK rises 0.72 to 0.75 us after PD's release at
# every corner (wake runs): the first edge after the release (0.4 us later) still samples it low, the second
# samples it high, and READY rises on edge 33 after PD's release. A run where it does not is refused.
RESET_CLOCKS = 33
READ_STATE = 235e-9        # states are held through phase 1
READ_DOUT = 100e-9         # DOUT[n] is read in phase 1 of clock n + 1
SAMPLE_U = 0.5             # clock n samples u[n] as its phase 1 ends, in clocks
WINDOW = (0.5 * T, T + 10e-9)   # DOUT's decision window from the start of its clock: phase 2 and 10 ns more


class Failed(Exception):
    """The circuit did not do what the record needs (READY late or absent, DOUT at mid-rail when read):
    the code fails; the data itself are sound."""


@dataclasses.dataclass
class Record:
    code: int
    settle: int
    n0: int                 # the simulation's clock in which READY rose: clock 0
    f: float                # the input's frequency, fraction of fs (the drawn centre)
    phase: float            # the input's phase at clock 0
    bits: np.ndarray        # DOUT of clocks 0.. settle + record - 1
    v1: np.ndarray          # states of the same clocks, FS
    v2: np.ndarray
    crossings: np.ndarray   # DOUT's mid-rail crossings inside each clock's decision window
    outside: np.ndarray     # and outside it, by the clock they fall in

    @property
    def dout(self):
        """The record's bits: clocks settle.."""
        return self.bits[self.settle:]


def expected_first_clock():
    """Clock 0 of the record: the clock whose rising edge READY rises on, RESET_CLOCKS edges after the first
    edge that follows PD's release."""
    return int(math.ceil(PD_FALL / T)) + RESET_CLOCKS


def count_crossings(time, dout, level, n0, clocks, window=WINDOW):
    """DOUT's crossings of `level` in clocks n0.. n0 + clocks - 1: (inside each clock's window, outside it).

    A crossing at time t, linearly interpolated between samples, belongs to clock n's window when
    (n0 + n) T + window[0] <= t < (n0 + n) T + window[1]; any other crossing after n0 T + window[1] - T
    counts as outside, in the clock it falls in. Windows may reach into the next clock, not overlap.
    """
    if not 0 <= window[0] < window[1] <= window[0] + T:
        raise ValueError(f"a decision window {window} must lie within one clock period")
    above = dout > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    t = time[edges] + (level - dout[edges]) * (time[edges + 1] - time[edges]) / (dout[edges + 1] - dout[edges])
    inside = np.zeros(clocks, int)
    outside = np.zeros(clocks, int)
    for when in t:
        n = int(math.floor((when - window[0]) / T)) - n0   # the last window that opened before it
        if 0 <= n < clocks and when < (n0 + n) * T + window[1]:
            inside[n] += 1
            continue
        clock = int(math.floor(when / T)) - n0
        if 0 <= clock < clocks and when >= (n0 + clock - 1) * T + window[1]:
            outside[clock] += 1
    return inside, outside


def read(path, code, vdd, settle=codes.SETTLE, record=codes.RECORD, window=WINDOW):
    """Reads the top bench's wrdata file of CODE. Raises wave.BadData for a missing, garbled or short file,
    Failed when the circuit did not give a record."""
    design.check_code(code)
    time, (dout, ready, v1, v2) = wave.read_wrdata(path, 4)
    above = np.nonzero(ready > vdd / 2)[0]
    if above.size == 0:
        raise Failed("READY never rose")
    n0 = int(np.floor(time[above[0]] / T))
    if n0 != expected_first_clock():
        raise Failed(f"READY rose in clock {n0}, not {expected_first_clock()}")
    clocks = np.arange(settle + record)
    end = (n0 + clocks[-1] + 1) * T + max(READ_DOUT, window[1] - T)
    if end > time[-1]:
        raise wave.BadData(f"code {code}: the record ends at {time[-1]:.4g} s, before the last clock's {end:.4g} s")
    s1 = wave.sample(time, v1, (n0 + clocks) * T + READ_STATE) / vdd
    s2 = wave.sample(time, v2, (n0 + clocks) * T + READ_STATE) / vdd
    bits_v = wave.sample(time, dout, (n0 + clocks + 1) * T + READ_DOUT)
    if np.any((bits_v > 0.2 * vdd) & (bits_v < 0.8 * vdd)):
        raise Failed("DOUT at mid-rail when read")
    bits = (bits_v > vdd / 2).astype(int)
    inside, outside = count_crossings(time, dout, vdd / 2, n0, clocks.size, window)
    f = design.centre(design.a_drawn(code))
    # the input is A cos(2 pi f fs t); clock n holds the sample that Cin took as phase 1 ended, when CLK
    # fell half a period in (P1 falls 249 ns in; a fit of the recorded states to the loop's equation is
    # best at 0.49 to 0.50 of a clock, docs/design-notes.md)
    phase = 2 * np.pi * f * (n0 + SAMPLE_U)
    return Record(code, settle, n0, f, phase, bits, s1, s2, inside, outside)


def judge(rec, amplitude, swing_fs, **options):
    """The five criteria on a record (options go to sharne.codes.judge: offset_y, skip, ...)."""
    return codes.judge(rec.code, rec.dout, rec.v1, rec.v2, amplitude, rec.f, rec.phase, rec.settle, swing_fs,
                       crossings=rec.crossings, outside=rec.outside, **options)
