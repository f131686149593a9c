"""Whether the modulator does its job at one code: the plan's four criteria (F3).

A code counts when, over the record,
  1. both states stay within the OTA's linear swing,
  2. the bitstream's tone at the centre (least-squares fit at the known frequency) is within 1 dB of the input,
  3. the ones-density lies within the spread the ideal loop shows at the same code, record and start
     (16 tone phases, each with and without a seeded 1e-3 FS dither that stands for the circuit's own
     small differences; the NTF is 2 at DC, so the density wanders): their range or mean +- 4 sigma,
     whichever is wider, and three bits of the record more,
  4. the in-band noise near the notch (+-fs/32 about the centre, tone and DC fitted out) is within 6 dB of
     the ideal loop's at the same tone phase.
The ideal loop starts from reset like the circuit (sharne.loop) and takes the same input.
"""
import dataclasses

import numpy as np

from . import design, loop, tone
from .wave import BadData

SETTLE = 8      # clocks from READY to the record, as the top bench runs it
RECORD = 96     # clocks recorded
TONE_DB = 1.0
NOISE_DB = 6.0
NOISE_HALF_BAND = 1 / 32
PHASES = 16
DITHER = 1e-3
DITHER_SEEDS = tuple(range(8))


@dataclasses.dataclass
class Verdict:
    code: int
    swing: float          # largest |state| over the record, FS
    tone_db: float        # fitted tone against the input, dB
    density: float
    window: tuple         # ideal loop's density spread
    noise_db: float       # in-band noise against the ideal loop's, dB
    reasons: list

    @property
    def ok(self):
        return not self.reasons


def ideal(code, amplitude, f, phase, settle, record, hold=1, seed=None):
    """The ideal loop's bitstream and states over the same clocks as the circuit's record.

    seed: None for the plain tone, else a seeded white dither of DITHER FS rms on the input.
    """
    n = settle + record
    u = loop.tone(n, amplitude, f, phase)
    if seed is not None:
        u = u + DITHER * np.random.default_rng(seed).standard_normal(n)
    return loop.run(u, design.a_drawn(code), design.K, hold=hold)


def judge(code, dout, v1, v2, amplitude, f, phase, settle, swing_fs):
    """dout: bits of clocks settle.. (the record); v1, v2: states over all clocks from 0, in FS.

    phase is the input tone's phase at clock 0 (the first clock after RST falls).
    """
    design.check_code(code)
    dout = np.asarray(dout)
    v1, v2 = np.asarray(v1, dtype=float), np.asarray(v2, dtype=float)
    record = dout.size
    if record < 64 or not np.all(np.isin(dout, (0, 1))):
        raise BadData(f"code {code}: the bitstream must be at least 64 bits of 0 and 1")
    if v1.size != settle + record or v2.size != settle + record:
        raise BadData(f"code {code}: states cover {v1.size} and {v2.size} clocks, not {settle + record}")
    if not (np.all(np.isfinite(v1)) and np.all(np.isfinite(v2))):
        raise BadData(f"code {code}: states are not finite")
    if amplitude <= 0 or swing_fs <= 0:
        raise BadData("amplitude and swing must be positive")
    reasons = []
    swing = float(max(np.abs(v1).max(), np.abs(v2).max()))
    if swing > swing_fs:
        reasons.append(f"states reach {swing:.3f} FS, beyond the linear swing {swing_fs:.3f} FS")

    d = 2.0 * dout - 1.0
    fitted, _, _, residual = tone.fit(d, f)
    tone_db = float(20 * np.log10(fitted / amplitude)) if fitted > 0 else -np.inf
    if not abs(tone_db) <= TONE_DB:
        reasons.append(f"tone {tone_db:+.2f} dB against the input")

    density = float(dout.mean())
    spread = []
    for j in range(PHASES):
        for seed in (None, *DITHER_SEEDS):
            ideal_bits = ideal(code, amplitude, f, phase + 2 * np.pi * j / PHASES, settle, record, seed=seed)[0][settle:]
            spread.append(ideal_bits.mean())
    mean, sigma = float(np.mean(spread)), float(np.std(spread))
    window = (min(min(spread), mean - 4 * sigma) - 3 / record, max(max(spread), mean + 4 * sigma) + 3 / record)
    if not window[0] <= density <= window[1]:
        reasons.append(f"density {density:.4f} outside the ideal loop's {window[0]:.4f}..{window[1]:.4f}")

    ideal_bits = ideal(code, amplitude, f, phase, settle, record)[0][settle:]
    ideal_residual = tone.fit(2.0 * ideal_bits - 1.0, f)[3]
    noise = tone.band_power(residual, f, NOISE_HALF_BAND)
    reference = tone.band_power(ideal_residual, f, NOISE_HALF_BAND)
    if reference <= 0:
        raise BadData(f"code {code}: the ideal loop shows no noise near the notch")
    noise_db = float(10 * np.log10(max(noise, 1e-30) / reference))
    if not noise_db <= NOISE_DB:
        reasons.append(f"noise near the notch {noise_db:+.1f} dB against the ideal loop")
    return Verdict(code, swing, tone_db, density, window, noise_db, reasons)
