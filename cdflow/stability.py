"""Two-port stability factor."""

import numpy as np


def mu(s):
    """Edwards-Sinsky mu for an array of 2x2 S-matrices (shape (n, 2, 2)) or one matrix.

        mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|),  D = S11 S22 - S12 S21

    mu > 1 is necessary and sufficient for unconditional stability.
    """
    s = np.asarray(s)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    d = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - d * np.conj(s11)) + np.abs(s12 * s21))
