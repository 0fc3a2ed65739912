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


# ------------------------------------------------------------------------------
# Added error against a quiet run
# ------------------------------------------------------------------------------

def differential_edges(t, p, n, hysteresis=0.05):
    """Rising crossings of p - n through zero."""
    p = np.asarray(p, dtype=float)
    n = np.asarray(n, dtype=float)
    if p.shape != n.shape:
        raise ValueError("the two nodes differ in length")
    return measure.crossings(t, p - n, 0.0, "rise", hysteresis=hysteresis)


def paired(edges, quiet, t_start, t_stop):
    """Edges of the two runs inside the window, one to one.

    Both runs start from the same state, so the k-th edge of one is the k-th
    of the other from the start. Every pair must lie within half a period,
    and no other edge of the run may fall among them."""
    edges = _checked(edges)
    quiet = _checked(quiet)
    if not t_stop > t_start:
        raise ValueError("the window must end after it starts")
    inside = quiet[(quiet >= t_start) & (quiet <= t_stop)]
    if inside.size < 8:
        raise ValueError(f"{inside.size} quiet edges in the window, too few for an added error")
    if edges.size < inside.size:
        raise ValueError("the run has fewer edges than the quiet run has in the window")
    period = (inside[-1] - inside[0]) / (inside.size - 1)

    first = int(np.count_nonzero(quiet < t_start))
    if int(np.argmin(np.abs(edges - inside[0]))) != first:
        raise ValueError("an edge missing or extra in one run before the window")
    if first + inside.size > edges.size:
        raise ValueError("the run's edges end before the quiet run's window does")
    matched = edges[first:first + inside.size]
    if np.any(np.abs(matched - inside) > 0.5 * period):
        raise ValueError("an edge missing or extra in one run: pairs lie apart by more than half a period")
    among = np.count_nonzero((edges > inside[0] - 0.5 * period) & (edges < inside[-1] + 0.5 * period))
    if among != inside.size:
        raise ValueError(f"an edge missing or extra in one run: {among} edges against {inside.size} quiet")
    return matched, inside


def added_error(edges, quiet, t_start, tone_hz, tone_periods=4):
    """Edge-by-edge difference from the quiet run less its least-squares line.

    Returns (pp in s, the residuals in s, the quiet run's mean frequency in
    Hz, edge count)."""
    if tone_hz <= 0:
        raise ValueError("the tone frequency must be positive")
    if tone_periods < 4:
        raise ValueError("the error is taken over at least four tone periods")
    t_stop = t_start + tone_periods / tone_hz
    for record in (edges, quiet):
        record = _checked(record)
        if record.size == 0 or record[-1] < t_stop:
            raise ValueError("the edges end before the last tone period does")

    _, period = tie(quiet, t_start, t_stop)
    matched, inside = paired(edges, quiet, t_start, t_stop)
    difference = matched - inside
    slope, offset = np.polyfit(inside, difference, 1)
    residual = difference - (offset + slope * inside)
    return float(residual.max() - residual.min()), residual, 1.0 / period, int(residual.size)


# ------------------------------------------------------------------------------
# The quiet run's own error
# ------------------------------------------------------------------------------

def period_jitter(edges, t_start, t_stop):
    """Peak-to-peak period and edge alternation inside the window.

    The alternation is the mean time-interval error of odd edges less that
    of even edges, unsigned, since which edge comes first is arbitrary."""
    residual, _ = tie(edges, t_start, t_stop)
    edges = _checked(edges)
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    periods = np.diff(inside)
    alternation = abs(residual[1::2].mean() - residual[0::2].mean())
    return float(periods.max() - periods.min()), float(alternation)


# ------------------------------------------------------------------------------
# Time error after a supply step
# ------------------------------------------------------------------------------

def step_error(edges, quiet, t_before, t_step, t_stop):
    """Time error of a stepped run against the quiet run, edge by edge.

    The difference is taken from its mean before the step. Returns a dict of
    the peak error after the step (s, signed), the peak-to-peak error less its
    least-squares line from the step to t_stop (s), the settled fractional
    frequency shift from the slope over the last half of that window, the
    shift over its third and last quarters, the difference's peak-to-peak before the
    step (s) and the quiet run's mean frequency (Hz)."""
    if not t_before < t_step < t_stop:
        raise ValueError("the window must run from before the step to after it")
    matched, inside = paired(edges, quiet, t_before, t_stop)
    difference = matched - inside
    before = inside < t_step
    if np.count_nonzero(before) < 8:
        raise ValueError("fewer than eight edges before the step")
    after = ~before
    if np.count_nonzero(after) < 16:
        raise ValueError("fewer than sixteen edges after the step")

    error = difference[after] - difference[before].mean()
    times = inside[after]
    slope, offset = np.polyfit(times, error, 1)
    residual = error - (offset + slope * times)

    # a slope s in the edge difference is a period (1 + s) times the quiet one
    def shift(start, stop):
        part = (times >= start) & (times <= stop)
        if np.count_nonzero(part) < 8:
            raise ValueError("fewer than eight edges in a part of the window")
        rate = np.polyfit(times[part], error[part], 1)[0]
        return float(1.0 / (1.0 + rate) - 1.0)

    span = t_stop - t_step
    return {"peak": float(error[np.argmax(np.abs(error))]),
            "pp": float(residual.max() - residual.min()),
            "shift": shift(t_step + 0.5 * span, t_stop),
            "shift_third_quarter": shift(t_step + 0.5 * span, t_step + 0.75 * span),
            "shift_last_quarter": shift(t_step + 0.75 * span, t_stop),
            "before_pp": float(np.ptp(difference[before])),
            "frequency": float((inside.size - 1) / (inside[-1] - inside[0]))}
