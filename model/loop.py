"""Phase-domain transfer functions of the charge-pump loop: filter, open loop, margins and bandwidth."""

import numpy as np
from scipy.optimize import brentq

# Open-loop gain of the third-order loop
#   G(s) = Icp / (2 pi) * Z(s) * 2 pi Kv / s / (1 + s lag) / N * exp(-s T_ref / 2)
# with Z(s) the series R, C1 branch shunted by C2, Kv in Hz/V, the ring's lag behind vctrl as
# one pole (params.lag; none where it was not fitted), and half a reference period of delay for
# the PFD's sampling.


def impedance(s, r, c1, c2):
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f, kv, icp, r, c1, c2, n, t_ref, lag=0.0):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * kv * impedance(s, r, c1, c2) / (s * n * (1 + s * lag)) * np.exp(-s * t_ref / 2)


def closed_loop(f, kv, icp, r, c1, c2, n, t_ref, lag=0.0):
    """Reference to output phase over N: G / (1 + G)."""
    g = open_loop(f, kv, icp, r, c1, c2, n, t_ref, lag)
    return g / (1 + g)


# MARGINS
# Both figures are found on a log grid and refined by root finding. A loop with no unity-gain
# crossing, or whose closed-loop gain never falls 3 dB, in the grid raises.
GRID = np.logspace(3, 9, 1201)


def crossover(kv, icp, r, c1, c2, n, t_ref, lag=0.0):
    magnitude = lambda f: np.log(abs(open_loop(f, kv, icp, r, c1, c2, n, t_ref, lag)))
    values = magnitude(GRID)
    below = np.nonzero(values < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the open-loop gain does not cross unity between 1 kHz and 1 GHz")
    index = below[0]
    return brentq(magnitude, GRID[index - 1], GRID[index], xtol=1e-3)


def phase_margin(kv, icp, r, c1, c2, n, t_ref, lag=0.0):
    f = crossover(kv, icp, r, c1, c2, n, t_ref, lag)
    return 180.0 + np.degrees(np.angle(open_loop(f, kv, icp, r, c1, c2, n, t_ref, lag)))


def bandwidth(kv, icp, r, c1, c2, n, t_ref, lag=0.0):
    """Highest frequency at which the closed-loop gain falls through -3 dB."""
    level = lambda f: abs(closed_loop(f, kv, icp, r, c1, c2, n, t_ref, lag)) - 1 / np.sqrt(2)
    values = level(GRID)
    above = np.nonzero(values > 0)[0]
    if len(above) == 0 or above[-1] == len(GRID) - 1:
        raise ValueError("the closed-loop gain has no -3 dB point between 1 kHz and 1 GHz")
    index = above[-1]
    return brentq(level, GRID[index], GRID[index + 1], xtol=1e-3)
