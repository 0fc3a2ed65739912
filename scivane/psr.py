# ==============================================================================
# psr.py -- time-interval error of a clock under supply ripple
# ==============================================================================

import numpy as np

from scivane import measure


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def rising_edges(t, v, supply, hysteresis=0.2):
    """Rising crossings of v through half of the instantaneous supply."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if supply.shape != v.shape:
        raise ValueError("signal and supply differ in length")
    if np.any(supply <= 0):
        raise ValueError("the supply is not positive everywhere")
    return measure.crossings(t, v - 0.5 * supply, 0.0, "rise", hysteresis=hysteresis)


# ------------------------------------------------------------------------------
# Time-interval error
# ------------------------------------------------------------------------------

def _checked(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edge times must be a one-dimensional finite array")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must rise strictly")
    return edges


def tie(edges, t_start, t_stop):
    """Edge times from t_start to t_stop less their least-squares line.

    Returns the residuals (s) and the line's period (s)."""
    edges = _checked(edges)
    if not t_stop > t_start:
        raise ValueError("the window must end after it starts")
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    if inside.size < 8:
        raise ValueError(f"{inside.size} edges in the window, too few for a time-interval error")
    if inside[0] - t_start > 0.25 * (t_stop - t_start) or t_stop - inside[-1] > 0.25 * (t_stop - t_start):
        raise ValueError("the edges do not cover the window")

    index = np.arange(inside.size, dtype=float)
    period, offset = np.polyfit(index, inside, 1)
    residual = inside - (offset + period * index)
    if not period > 0:
        raise ValueError("the fitted period is not positive")
    gaps = np.diff(inside)
    if gaps.max() > 1.5 * period or gaps.min() < 0.5 * period:
        raise ValueError("a missing or extra edge in the window")
    return residual, float(period)


def tie_pp(edges, t_start, tone_hz, tone_periods=4):
    """Peak-to-peak time-interval error over whole tone periods from t_start.

    Returns (pp in s, mean frequency in Hz, edge count)."""
    if tone_hz <= 0:
        raise ValueError("the tone frequency must be positive")
    if tone_periods < 4:
        raise ValueError("the error is taken over at least four tone periods")
    edges = _checked(edges)
    t_stop = t_start + tone_periods / tone_hz
    if edges.size == 0 or edges[-1] < t_stop:
        raise ValueError("the edges end before the last tone period does")
    residual, period = tie(edges, t_start, t_stop)
    return float(residual.max() - residual.min()), 1.0 / period, int(residual.size)
