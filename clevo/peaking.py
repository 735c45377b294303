"""Shunt peaking of an RC load: peaking factor, active inductor, bandwidth.

Reference: In-Ho Cho and Yeongseog Lim, "Design and Fabrication of 0.25 um CMOS TIA
Using Active Inductor Shunt Peaking", J. KIEES, 2005, eq. (11) and Table 1.
"""

import numpy as np
from scipy.optimize import brentq


def peaking_factor(r, l, c):
    """m = L / (R^2 C): the inductor's time constant L/R over the load's RC (eq. 11)."""
    check_positive(r=r, c=c)
    return l / (r * r * c)


def active_inductance(rg, cgs, gm):
    """Inductance seen at the source of a transistor with gate resistor Rg: L = Rg Cgs / gm."""
    check_positive(rg=rg, cgs=cgs, gm=gm)
    return rg * cgs / gm


def normalized_gain(w, m):
    """|Z(jw)| / R of Z(s) = (R + sL) / (1 + sRC + s^2 LC), with w in units of 1/(RC)."""
    s = 1j * np.asarray(w, dtype=float)
    return np.abs((1 + m * s) / (1 + s + m * s * s))


def normalized_bandwidth(m):
    """-3 dB frequency of the shunt-peaked RC load in units of 1/(RC).

    Cho and Lim, Table 1: 1.00 at m = 0 (no peaking), 1.60 at m = 0.32 (best group
    delay), 1.72 at m = 0.41 (maximally flat), 1.85 at m = 0.71 (largest bandwidth).
    """
    if m < 0:
        raise ValueError(f"peaking factor must not be negative, got {m}")
    target = 1 / np.sqrt(2)
    # first frequency on a fine log grid where the gain has fallen below -3 dB
    grid = np.logspace(-2, 3, 5001)
    below = np.nonzero(normalized_gain(grid, m) < target)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError(f"no -3 dB frequency found for m = {m}")
    upper = below[0]
    return brentq(lambda w: normalized_gain(w, m) - target, grid[upper - 1], grid[upper], xtol=1e-12)


def check_positive(**values):
    for name, value in values.items():
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}")
