"""The noise transfer function at the drawn ratios.

States x = [v1, v2], one clock:  x[n+1] = A x[n] + b (u - d),  y = c x, with (P side, C the drawn values)
    A = [[1 - (Cr1 + s Cbank)/Cf1, -Cx21/Cf1], [Cx12/Cf2, 1 - Cr2/Cf2]],  b = [Cdac/Cf1, 0],
    c = [-s Cybank/Cyq, -1],  s = +1 through Sa+, -1 through Sa-.
With the quantizer's gain taken as Cf1/Cdac (the plan's unity loop), d = g y + e gives
    NTF(z) = 1 / (1 + g c (zI - A)^-1 b),
which for exact ratios is (z^2 + 2az + 1)/(z(z + a)) (Zhu et al., Section II).
"""
import numpy as np

from . import design


def coefficients(drawn, code):
    design.check_code(code)
    groups = abs(code - 4) + 1
    s = design.sign(code)
    bank, ybank = sum(drawn["bank"][:groups]), sum(drawn["ybank"][:groups])
    a_matrix = np.array([[1 - (drawn["cr1"] + s * bank) / drawn["cf1"], -drawn["cx21"] / drawn["cf1"]],
                         [drawn["cx12"] / drawn["cf2"], 1 - drawn["cr2"] / drawn["cf2"]]])
    b = np.array([drawn["cdac"] / drawn["cf1"], 0.0])
    c = np.array([-s * ybank / drawn["cyq"], -1.0])
    return a_matrix, b, c, drawn["cf1"] / drawn["cdac"]


def gain(drawn, code, freqs):
    """|NTF| at the frequencies (fractions of fs)."""
    a_matrix, b, c, g = coefficients(drawn, code)
    out = []
    for f in np.asarray(freqs, dtype=float):
        # with M = zI - A: (zI - A)^-1 = adj(M)/det(M), so NTF = det / (det + g c adj(M) b), finite at the notch
        m = np.exp(2j * np.pi * f) * np.eye(2) - a_matrix
        det = m[0, 0] * m[1, 1] - m[0, 1] * m[1, 0]
        adj = np.array([[m[1, 1], -m[0, 1]], [-m[1, 0], m[0, 0]]])
        out.append(abs(det / (det + g * c @ adj @ b)))
    return np.array(out)
