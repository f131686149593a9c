"""Whether the modulator does its job at one code: the plan's five criteria (architecture, codes_ok).

A code counts when all five hold on the record after READY (clock 0 is the first clock after RST falls,
the record's bits are clocks settle.. settle + record - 1, the states and DOUT's crossings cover clocks
0.. settle + record - 1):
  1. swing: both states stay within the OTA's linear swing (FS);
  2. tone: the bitstream's tone at the centre, fitted at the known frequency and read along the phase the
     loop must give it (the input's phase plus arg STF, STF = -(az + 1)/(z(z + a)), |STF| = 1 at the
     centre), is within 1 dB of the input's amplitude; a sign-flipped or badly phased tone fails;
  3. density: the ones-density lies within the spread of the ideal loop's ensemble at the same code,
     record and start (16 tone phases, each with and without 8 seeded dithers of 1e-3 FS that stand for
     the circuit's own small differences; the NTF is 2 at DC, so the density wanders): its range or mean
     +- 4 sigma, whichever is wider, and three bits of the record more;
  4. loop: the recorded states obey the loop's equation. Least-squares fits, each with a constant (an
     OTA's offset is a constant a clock), of v1[n+1] on u[n], d[n], v1[n], v2[n] and of v2[n+1] on v1[n],
     over the record's clocks that have a decision and a next state: the coefficient of u within 5% of k,
     of d within 5% of -k, of v1 in v2's fit within 1% of 1; the resonator z^2 - c1 z - c2 e1 they imply
     has its poles' radius in 0.995..1 and its centre within 0.1% of fs of the drawn one, both widened by
     three of the fit's own standard errors. No clock in which DOUT differs from the sign of
     y = -(a v1 + v2) (drawn a) where |y| exceeds the larger of 10 mFS and three comparator offset sigmas
     referred to y. DOUT crosses mid-rail at most once a clock and only in its decision window;
  5. noise: the residual's power near the notch (+-fs/32 about the centre, Hann window, tone and DC
     fitted out) is at most 6 dB over the median of the same ensemble's, never one realisation's.
The ideal loop starts from reset like the circuit (sharne.loop, the first clock held) and takes the same input.
"""
import dataclasses
import math

import numpy as np

from . import design, loop, tone
from .wave import BadData

SETTLE = 8      # clocks from READY to the record, as the top bench runs it
RECORD = 96     # clocks recorded
HOLD = 1        # clocks held after RST falls (d = 0, DOUT = 0)

CRITERIA = ("swing", "tone", "density", "loop", "noise")
TONE_DB = 1.0
NOISE_DB = 6.0
NOISE_HALF_BAND = 1 / 32
PHASES = 16
DITHER = 1e-3
DITHER_SEEDS = tuple(range(8))
K_TOLERANCE = 0.05          # input and DAC coefficients against k
CELL2_TOLERANCE = 0.01      # cell 2's coefficient against 1
RADIUS = (0.995, 1.0)       # the ring-down rows' box for the pole radius
CENTRE_TOLERANCE = 1e-3     # and for the centre, fraction of fs
STANDARD_ERRORS = 3         # the box widened by this many of the fit's own standard errors
ROUNDING = 1e-9             # and by the arithmetic's own rounding (a noiseless fit has no standard error)
SIGN_FLOOR = 10e-3          # FS of y: decisions below max(this, 3 offset sigmas) may go either way
OFFSET_SUM = 1.5e-3         # V: the plan's budget for the comparator's offset sigma at the sum nodes


@dataclasses.dataclass
class Verdict:
    code: int
    swing: float          # largest |state| after READY, FS
    tone_db: float        # the bitstream's tone along the expected phase against the input, dB
    density: float
    window: tuple         # ideal ensemble's density spread
    noise_db: float       # noise near the notch against the ideal ensemble's median, dB
    fit: dict             # criterion 4's figures
    failed: dict          # criterion -> reason, for every criterion that fails
    skip: frozenset = frozenset()

    @property
    def reasons(self):
        return [reason for name, reason in self.failed.items() if name not in self.skip]

    @property
    def ok(self):
        return not self.reasons


def offset_sigma_y(code, volts=OFFSET_SUM, vdd=1.8):
    """The comparator's offset sigma at the sum nodes (volts, differential) in FS of y at CODE.

    The sum network shares n bank units of v1 with Cq = 48 units of v2 onto the sum nodes, so they carry
    48 (a v1 + v2)/(n + 48) in volts of the states (their parasitics left out): y = V (n + 48)/(48 VDD).
    """
    n = design.bank_units(code)
    return volts * (n + design.CQ) / (design.CQ * vdd)


def stf(a, f):
    """The signal transfer STF = -(az + 1)/(z(z + a)) at z = exp(j 2 pi f); 1 at the centre."""
    z = np.exp(2j * np.pi * f)
    return -(a * z + 1) / (z * (z + a))


def ensemble(code, amplitude, f, phases, settle, record, hold=HOLD):
    """The ideal loop at 16 tone phases from each phase in `phases`, each plain and with each seeded dither.

    Returns (densities, noises), each (len(phases), 16 * 9): the record's ones-density and its noise near
    the notch, one a realisation.
    """
    n = settle + record
    rows = []
    for phase in np.atleast_1d(np.asarray(phases, dtype=float)):
        for j in range(PHASES):
            u = loop.tone(n, amplitude, f, phase + 2 * np.pi * j / PHASES)
            rows.append(u)
            for seed in DITHER_SEEDS:
                rows.append(u + DITHER * np.random.default_rng(seed).standard_normal(n))
    bits = loop.run(np.array(rows), design.a_drawn(code), design.K, hold=hold)[0][:, settle:]
    noise = tone.band_power(tone.residual(2.0 * bits - 1.0, f), f, NOISE_HALF_BAND)
    width = PHASES * (1 + len(DITHER_SEEDS))
    return bits.mean(axis=1).reshape(-1, width), noise.reshape(-1, width)


def _fit(columns, target):
    """Least squares with standard errors: (coefficients, covariance, rank)."""
    x = np.column_stack(columns)
    coef, _, rank, _ = np.linalg.lstsq(x, target, rcond=None)
    dof = x.shape[0] - x.shape[1]
    if rank < x.shape[1] or dof < 1:
        return coef, None, rank
    rss = float(np.sum((target - x @ coef) ** 2))
    return coef, rss / dof * np.linalg.inv(x.T @ x), rank


def loop_figures(code, dout, v1, v2, amplitude, f, phase, settle, hold=HOLD):
    """Criterion 4's fits. Returns (figures, reason or None) for the fits alone."""
    a = design.a_drawn(code)
    record = dout.size
    first = max(settle, hold)                  # held clocks have d = 0 whatever DOUT says
    n = np.arange(first, settle + record - 1)  # clocks with a decision and a next state
    d = 2.0 * dout[n - settle] - 1.0
    u = amplitude * np.cos(2 * np.pi * f * n + phase)
    ones = np.ones(n.size)
    (cu, cd, c1, c2, c0), cov1, rank1 = _fit([u, d, v1[n], v2[n], ones], v1[n + 1])
    (e1, e0), cov2, rank2 = _fit([v1[n], ones], v2[n + 1])
    figures = {"k_in": cu / design.K, "k_dac": -cd / design.K, "cell2": e1, "offsets": (c0, e0)}
    if cov1 is None or cov2 is None:
        return figures, (f"the loop's fit cannot separate its terms (rank {rank1} of 5, {rank2} of 2): "
                         f"u, d and the states are not independent over the record")
    r2 = -c2 * e1
    if r2 <= 0 or abs(c1) >= 2 * math.sqrt(r2):
        return figures, f"the fitted resonator z^2 - {c1:.4f} z - {c2 * e1:.4f} has no complex pole pair"
    r = math.sqrt(r2)
    x = c1 / (2 * r)
    centre = math.acos(x) / (2 * math.pi)
    # standard errors through the two fits (independent): r(c2, e1), centre(c1, r)
    dr = np.array([0.0, -e1 / (2 * r), -c2 / (2 * r)])            # d r / d (c1, c2, e1)
    df_dx = -1 / (2 * math.pi * math.sqrt(1 - x * x))
    dfc = df_dx * (np.array([1 / (2 * r), 0.0, 0.0]) - c1 / (2 * r * r) * dr)
    cov = np.zeros((3, 3))
    cov[:2, :2] = cov1[2:4, 2:4]
    cov[2, 2] = cov2[0, 0]
    se_r, se_f = math.sqrt(max(dr @ cov @ dr, 0)), math.sqrt(max(dfc @ cov @ dfc, 0))
    figures.update(radius=r, centre=centre, centre_error=centre - design.centre(a), se_radius=se_r,
                   se_centre=se_f)
    return figures, None


def judge(code, dout, v1, v2, amplitude, f, phase, settle, swing_fs, *, crossings=None, outside=None,
          offset_y=None, hold=HOLD, skip=(), reference=None):
    """dout: bits of clocks settle.. (the record); v1, v2: states over all clocks from 0, in FS.

    phase: the input tone's phase at clock 0 (the first clock after RST falls), the input being
    amplitude cos(2 pi f n + phase) in clock n. crossings, outside: DOUT's mid-rail crossings in each clock
    0.. inside its decision window and outside it (sharne.record); without them criterion 4 cannot run and
    fails. offset_y: the comparator's offset sigma in FS of y (default: the plan's 1.5 mV at the sum nodes
    at 1.8 V). skip: criteria left out of `ok` (for the tests that show what each one alone catches).
    reference: the ideal ensemble's (densities, noises) at this code, phase and record, if already run
    (ensemble() runs many phases at once); else it is run here.
    """
    design.check_code(code)
    unknown = set(skip) - set(CRITERIA)
    if unknown:
        raise ValueError(f"no criteria {sorted(unknown)}")
    dout = np.asarray(dout)
    v1, v2 = np.asarray(v1, dtype=float), np.asarray(v2, dtype=float)
    record = dout.size
    clocks = settle + record
    if dout.ndim != 1 or record < 64 or not np.all(np.isin(dout, (0, 1))):
        raise BadData(f"code {code}: the bitstream must be at least 64 bits of 0 and 1")
    dout = dout.astype(int)
    if not isinstance(settle, (int, np.integer)) or settle < 0:
        raise BadData(f"code {code}: settle must be a count of clocks, not {settle!r}")
    if v1.shape != (clocks,) or v2.shape != (clocks,):
        raise BadData(f"code {code}: states cover {v1.size} and {v2.size} clocks, not {clocks}")
    if not (np.all(np.isfinite(v1)) and np.all(np.isfinite(v2))):
        raise BadData(f"code {code}: states are not finite")
    if not (amplitude > 0 and swing_fs > 0 and 0 < f < 0.5 and np.isfinite(phase)):
        raise BadData("amplitude and swing must be positive, f inside (0, fs/2), the phase finite")
    for name, counts in (("crossings", crossings), ("outside", outside)):
        if counts is not None:
            counts = np.asarray(counts)
            if counts.shape != (clocks,) or not np.all(np.isfinite(counts)) or np.any(counts < 0):
                raise BadData(f"code {code}: DOUT's {name} must be a count for each of {clocks} clocks")
    a = design.a_drawn(code)
    failed = {}

    # 1. swing
    swing = float(max(np.abs(v1).max(), np.abs(v2).max()))
    if swing > swing_fs:
        failed["swing"] = f"states reach {swing:.3f} FS, beyond the linear swing {swing_fs:.3f} FS"

    # 2. tone, along the phase the loop must give it
    bits = 2.0 * dout - 1.0
    expected = phase + 2 * np.pi * f * settle + float(np.angle(stf(a, f)))
    along = tone.in_phase(bits, f, expected)
    tone_db = float(20 * np.log10(along / amplitude)) if along > 0 else -math.inf
    if not abs(tone_db) <= TONE_DB:
        failed["tone"] = f"tone {tone_db:+.2f} dB against the input, along the expected phase"

    # 3. density, against the ideal ensemble
    if reference is None:
        reference = ensemble(code, amplitude, f, [phase], settle, record, hold)
    densities, noises = (np.ravel(np.asarray(x, dtype=float)) for x in reference)
    if densities.size < 2 or densities.shape != noises.shape or not np.all(np.isfinite(noises)):
        raise BadData(f"code {code}: the ideal ensemble is empty or garbled")
    density = float(dout.mean())
    mean, sigma = float(densities.mean()), float(densities.std())
    window = (min(densities.min(), mean - 4 * sigma) - 3 / record,
              max(densities.max(), mean + 4 * sigma) + 3 / record)
    if not window[0] <= density <= window[1]:
        failed["density"] = f"density {density:.4f} outside the ideal loop's {window[0]:.4f}..{window[1]:.4f}"

    # 4. loop
    fit, reason = loop_figures(code, dout, v1, v2, amplitude, f, phase, settle, hold)
    problems = [reason] if reason else []
    if not reason:
        if not abs(fit["k_in"] - 1) <= K_TOLERANCE:
            problems.append(f"coefficient of u {fit['k_in']:+.3f} k, not +k")
        if not abs(fit["k_dac"] - 1) <= K_TOLERANCE:
            problems.append(f"coefficient of d {-fit['k_dac']:+.3f} k, not -k")
        if not abs(fit["cell2"] - 1) <= CELL2_TOLERANCE:
            problems.append(f"cell 2's coefficient {fit['cell2']:.4f}")
        widen_r = STANDARD_ERRORS * fit["se_radius"] + ROUNDING
        widen_f = STANDARD_ERRORS * fit["se_centre"] + ROUNDING
        if not RADIUS[0] - widen_r <= fit["radius"] <= RADIUS[1] + widen_r:
            problems.append(f"pole radius {fit['radius']:.4f} (+-{widen_r:.4f})")
        if not abs(fit["centre_error"]) <= CENTRE_TOLERANCE + widen_f:
            problems.append(f"centre {fit['centre_error'] * 100:+.3f}% of fs off the drawn one "
                            f"(+-{widen_f * 100:.3f}%)")
    first = max(settle, hold)
    y = -(a * v1[first:] + v2[first:])
    limit = max(SIGN_FLOOR, 3 * (offset_sigma_y(code) if offset_y is None else offset_y))
    against = int(np.sum((np.abs(y) > limit) & ((y > 0) != (dout[first - settle:] == 1))))
    fit["against_y"] = against
    if against:
        problems.append(f"DOUT against the sign of y in {against} clocks at |y| > {limit * 1e3:.1f} mFS")
    if crossings is None or outside is None:
        problems.append("DOUT's crossings were not counted")
    else:
        fit["most_crossings"], fit["outside"] = int(np.max(crossings)), int(np.sum(outside))
        if fit["most_crossings"] > 1 or fit["outside"]:
            problems.append(f"DOUT crosses mid-rail up to {fit['most_crossings']} times in a clock and "
                            f"{fit['outside']} times outside the decision window")
    if problems:
        failed["loop"] = "; ".join(problems)

    # 5. noise, against the ensemble's median
    noise = tone.band_power(tone.residual(bits, f), f, NOISE_HALF_BAND)
    reference = float(np.median(noises))
    if reference <= 0:
        raise BadData(f"code {code}: the ideal loop shows no noise near the notch")
    noise_db = float(10 * np.log10(max(noise, 1e-30) / reference))
    if not noise_db <= NOISE_DB:
        failed["noise"] = f"noise near the notch {noise_db:+.1f} dB against the ideal ensemble's median"
    return Verdict(code, swing, tone_db, density, window, noise_db, fit, failed, frozenset(skip))
