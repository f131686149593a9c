"""Tone and noise of a record, by least squares at a known frequency.

A record x[i] (one a row for an ensemble) is fitted as
    x[i] ~ p cos(2 pi f i + phi) + q sin(2 pi f i + phi) + c
at the known f and reference phase phi: p is the tone along the expected phase (negative for a sign-flipped
tone), hypot(p, q) its amplitude, c the DC; what is left is the residual the noise is measured on.
"""
import numpy as np

from .wave import BadData


def _check(x, f):
    x = np.asarray(x, dtype=float)
    if x.ndim not in (1, 2) or x.shape[-1] < 16 or not np.all(np.isfinite(x)):
        raise BadData("a tone fit needs at least 16 finite samples a record")
    if not 0 < f < 0.5:
        raise BadData(f"tone frequency {f} outside (0, fs/2)")
    return x


def _solve(x, f, phase):
    i = np.arange(x.shape[-1])
    basis = np.column_stack([np.cos(2 * np.pi * f * i + phase), np.sin(2 * np.pi * f * i + phase), np.ones(i.size)])
    coef = np.linalg.lstsq(basis, x.T, rcond=None)[0]        # (3,) or (3, rows)
    return coef, x - (basis @ coef).T


def fit(x, f):
    """Least-squares fit x[i] ~ A cos(2 pi f i + p) + c at the known f (fraction of fs).

    Returns (A, p, c, residual). f must lie inside (0, 0.5).
    """
    x = _check(x, f)
    if x.ndim != 1:
        raise BadData("fit takes one record")
    (ci, cq, c), residual = _solve(x, f, 0.0)
    return float(np.hypot(ci, cq)), float(np.arctan2(-cq, ci)), float(c), residual


def in_phase(x, f, phase):
    """The tone at f along cos(2 pi f i + phase): the fitted amplitude times the cosine of its phase error,
    negative when the tone is more than a quarter turn off. One record gives a float, rows an array."""
    x = _check(x, f)
    coef, _ = _solve(x, f, phase)
    return float(coef[0]) if x.ndim == 1 else coef[0]


def residual(x, f):
    """x with the tone at f (any phase) and the DC fitted out, record by record."""
    return _solve(_check(x, f), f, 0.0)[1]


def band_power(x, f, half_width):
    """Power of x in |f' - f| <= half_width (fractions of fs), from a Hann-windowed periodogram.

    Normalised so that a full-record sine of amplitude A inside the band gives about A^2/2. Rows of x give
    one power each.
    """
    x = np.asarray(x, dtype=float)
    if x.ndim not in (1, 2) or x.shape[-1] < 16:
        raise BadData("a band power needs at least 16 samples")
    n = x.shape[-1]
    window = np.hanning(n)
    spectrum = np.abs(np.fft.rfft(x * window, axis=-1)) ** 2
    freqs = np.fft.rfftfreq(n)
    scale = 2.0 / (n * np.sum(window ** 2))   # Parseval, one-sided
    inside = np.abs(freqs - f) <= half_width
    if not inside.any():
        raise BadData("no bin inside the band")
    power = np.sum(spectrum[..., inside], axis=-1) * scale
    return float(power) if x.ndim == 1 else power
