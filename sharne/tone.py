"""Tone and noise of a record, by least squares at a known frequency."""
import numpy as np

from .wave import BadData


def fit(x, f):
    """Least-squares fit x[i] ~ A cos(2 pi f i + p) + c at the known f (fraction of fs).

    Returns (A, p, c, residual). f must lie inside (0, 0.5).
    """
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 16 or not np.all(np.isfinite(x)):
        raise BadData("a tone fit needs at least 16 finite samples")
    if not 0 < f < 0.5:
        raise BadData(f"tone frequency {f} outside (0, fs/2)")
    i = np.arange(x.size)
    basis = np.column_stack([np.cos(2 * np.pi * f * i), -np.sin(2 * np.pi * f * i), np.ones(x.size)])
    (ci, cq, c), *_ = np.linalg.lstsq(basis, x, rcond=None)
    return float(np.hypot(ci, cq)), float(np.arctan2(cq, ci)), float(c), x - basis @ np.array([ci, cq, c])


def band_power(x, f, half_width):
    """Power of x in |f' - f| <= half_width (fractions of fs), from a Hann-windowed periodogram.

    Normalised so that a full-record sine of amplitude A inside the band gives about A^2/2.
    """
    x = np.asarray(x, dtype=float)
    if x.size < 16:
        raise BadData("a band power needs at least 16 samples")
    window = np.hanning(x.size)
    spectrum = np.abs(np.fft.rfft(x * window)) ** 2
    freqs = np.fft.rfftfreq(x.size)
    scale = 2.0 / (x.size * np.sum(window ** 2))   # Parseval, one-sided
    inside = np.abs(freqs - f) <= half_width
    if not inside.any():
        raise BadData("no bin inside the band")
    return float(np.sum(spectrum[inside]) * scale)
