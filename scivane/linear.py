# ==============================================================================
# linear.py -- linear phase-domain model of the charge-pump loop
# ==============================================================================

import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

from . import measure, params as parameters


@dataclass(frozen=True)
class Loop:
    """Loop values in SI units; kvco is the oscillator gain in Hz/V before the divider."""

    icp:   float = 20e-6
    r:     float = 16e3
    c1:    float = 60e-12
    c2:    float = 1.5e-12
    kvco:  float = 480e6
    n:     int   = 16
    fref:  float = 50e6
    fpole: float = 8e6
    delay: float | None = None

    def __post_init__(self):
        def real(value):
            return isinstance(value, numbers.Real) and not isinstance(value, bool)

        # fpole may be infinite, for an oscillator with no replica pole
        for name in ("icp", "r", "c1", "kvco", "fref", "fpole"):
            value = getattr(self, name)
            if not (real(value) and 0 < value and (value < math.inf or name == "fpole")):
                raise ValueError(f"{name} must be a positive number, got {value!r}")
        if not (real(self.c2) and 0 <= self.c2 < math.inf):
            raise ValueError(f"c2 must be zero or positive, got {self.c2!r}")
        if not (isinstance(self.n, numbers.Integral) and not isinstance(self.n, bool) and self.n >= 1):
            raise ValueError(f"n must be a positive integer, got {self.n!r}")
        if self.delay is not None and not (real(self.delay) and 0 <= self.delay < math.inf):
            raise ValueError(f"delay must be zero or positive, got {self.delay!r}")

    @property
    def sampling_delay(self):
        return 0.5 / self.fref if self.delay is None else self.delay

    @property
    def tau_zero(self):
        return self.r * self.c1

    @property
    def tau_pole(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)


# ------------------------------------------------------------------------------
# Transfer functions
# ------------------------------------------------------------------------------

def filter_impedance(loop, s):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    s = np.asarray(s, dtype=complex)
    return (1 + s * loop.tau_zero) / (s * (loop.c1 + loop.c2) * (1 + s * loop.tau_pole))


def vco_gain(loop, s):
    """Phase per volt of the oscillator, 2 pi Kvco / (s (1 + s / wp))."""
    s = np.asarray(s, dtype=complex)
    wp = 2 * math.pi * loop.fpole
    return 2 * math.pi * loop.kvco / (s * (1 + s / wp))


def open_loop(loop, f):
    """G = Icp / (2 pi) Z(s) 2 pi Kvco / (N s (1 + s / wp)) exp(-s Tref / 2)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    pfd = loop.icp / (2 * math.pi)
    return pfd * filter_impedance(loop, s) * vco_gain(loop, s) / loop.n * np.exp(-s * loop.sampling_delay)


def closed_loop(loop, f):
    """H = N G / (1 + G), output phase over reference phase."""
    g = open_loop(loop, f)
    return loop.n * g / (1 + g)


def error_transfer(loop, f):
    """E = 1 / (1 + G), phase error over reference phase."""
    return 1 / (1 + open_loop(loop, f))


def vctrl_noise_transfer(loop, f):
    """Output phase per volt of noise at vctrl: Kvco(s) / (1 + G)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return vco_gain(loop, s) / (1 + open_loop(loop, f))


def pump_noise_transfer(loop, f):
    """Output phase per ampere of pump noise current: Z(s) Kvco(s) / (1 + G)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return filter_impedance(loop, s) * vco_gain(loop, s) / (1 + open_loop(loop, f))


def open_loop_phase_deg(loop, f):
    """Phase of G, unwrapped by summing its factors."""
    w = 2 * math.pi * np.asarray(f, dtype=float)
    wp = 2 * math.pi * loop.fpole
    radians = (-math.pi + np.arctan(w * loop.tau_zero) - np.arctan(w * loop.tau_pole)
               - np.arctan(w / wp) - w * loop.sampling_delay)
    return np.degrees(radians)


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

def _grid(loop):
    return np.logspace(math.log10(loop.fref) - 6, math.log10(loop.fref) + 1, 7001)


def _relative_db(loop, f):
    return 20 * np.log10(np.abs(closed_loop(loop, f)) / loop.n)


def crossover_hz(loop):
    """Frequency where |G| = 1."""
    f = _grid(loop)
    magnitude = np.abs(open_loop(loop, f))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("open-loop gain does not cross unity on the analysis grid")
    i = below[0]
    return optimize.brentq(lambda x: np.log(np.abs(open_loop(loop, x))), f[i - 1], f[i], xtol=1e-6)


def phase_margin_deg(loop):
    return 180 + float(open_loop_phase_deg(loop, crossover_hz(loop)))


def bandwidth_hz(loop):
    """Highest frequency below which |H| / N stays above -3 dB."""
    f = _grid(loop)
    below = np.nonzero(_relative_db(loop, f) < -3)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("closed-loop response does not fall by 3 dB on the analysis grid")
    i = below[0]
    return optimize.brentq(lambda x: _relative_db(loop, x) + 3, f[i - 1], f[i], xtol=1e-6)


def peaking_db(loop):
    """Largest |H| / N in dB (zero when the response never rises above its DC value)."""
    f = _grid(loop)
    response = _relative_db(loop, f)
    i = int(np.argmax(response))
    if i == 0 or i == f.size - 1:
        return max(0.0, float(response[i]))
    best = optimize.minimize_scalar(lambda x: -_relative_db(loop, x), bounds=(f[i - 1], f[i + 1]),
                                    method="bounded", options={"xatol": 1e-3})
    return max(0.0, float(-best.fun))


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def _pade(delay, order):
    """Numerator and denominator of the (order, order) Pade form of exp(-s delay), highest power first."""
    k = np.arange(order + 1)
    c = np.array([math.factorial(2 * order - j) * math.factorial(order)
                  / (math.factorial(2 * order) * math.factorial(j) * math.factorial(order - j)) for j in k])
    numerator = c * (-delay) ** k
    denominator = c * delay ** k
    return numerator[::-1], denominator[::-1]


def error_system(loop, unit=1e-6, pade_order=4):
    """1 / (1 + G) as a rational system in time units of `unit` seconds; the delay is a Pade form."""
    tau_zero = loop.tau_zero / unit
    tau_pole = loop.tau_pole / unit
    tau_vco = 1 / (2 * math.pi * loop.fpole) / unit
    gain = loop.icp * loop.kvco / (loop.n * (loop.c1 + loop.c2)) * unit ** 2

    if loop.sampling_delay > 0:
        delay_num, delay_den = _pade(loop.sampling_delay / unit, pade_order)
    else:
        delay_num, delay_den = np.array([1.0]), np.array([1.0])

    open_num = np.polymul(gain * np.array([tau_zero, 1.0]), delay_num)
    open_den = np.polymul(np.polymul([1.0, 0.0, 0.0], [tau_pole, 1.0]),
                          np.polymul([tau_vco, 1.0], delay_den))
    # A zero time constant leaves a leading zero coefficient, which the step solver rejects.
    error_num = np.trim_zeros(open_den, "f")
    error_den = np.trim_zeros(np.polyadd(open_den, open_num), "f")
    return signal.TransferFunction(error_num, error_den)


def step_error(loop, t, step=1e-9, resolution=10e-12):
    """Phase error (s, positive when fb lags) after a reference step that leaves fb `step` behind at t = 0.

    Before the step the error is zero."""
    t = np.asarray(t, dtype=float)
    unit = 1e-6
    uniform = t.ndim == 1 and t.size > 1 and t[0] == 0 and np.allclose(np.diff(t), t[1] - t[0], rtol=1e-9, atol=0)
    if uniform:
        _, response = signal.step(error_system(loop, unit), T=t / unit)
        return step * response

    # The step solver needs a uniform grid from zero, so other times are interpolated on one.
    span = max(float(np.max(t)), 0.0)
    grid = np.linspace(0, span, max(2, int(math.ceil(span / resolution)) + 1))
    _, response = signal.step(error_system(loop, unit), T=grid / unit)
    return np.where(t < 0, 0.0, step * np.interp(t, grid, response))


def settling_time(loop, step=1e-9, band=50e-12, span=None, points=200001):
    """Time after the step until the error last leaves `band` about zero."""
    if band <= 0:
        raise ValueError("band must be positive")
    span = 40 / (2 * math.pi * crossover_hz(loop)) if span is None else span
    t = np.linspace(0, span, points)
    error = step_error(loop, t, step)
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return 0.0
    i = outside[-1]
    if i == t.size - 1:
        raise ValueError("error has not settled within the analysed span")
    level = math.copysign(band, error[i])
    return float(t[i] + (t[i + 1] - t[i]) * (error[i] - level) / (error[i] - error[i + 1]))


def peak_error(loop, step=1e-9, span=None, points=200001):
    """Largest excursion of the error beyond zero on the side opposite to the step (s, positive)."""
    span = 40 / (2 * math.pi * crossover_hz(loop)) if span is None else span
    t = np.linspace(0, span, points)
    error = step_error(loop, t, step)
    return float(max(0.0, np.max(-math.copysign(1, step) * error)))


# ------------------------------------------------------------------------------
# Step figures as a bench reads them
# ------------------------------------------------------------------------------

def bench_step_figures(loop, run, step=1e-9, band=50e-12, tail_cycles=20):
    """Settling and peak error (s) of the error sampled at each reference edge of a run `run` long.

    The band and the excursion are taken about the mean of the last tail_cycles
    errors, exactly as the benches take them, so a run that stops on the loop's
    slow tail reads a shorter settling than the band about zero gives."""
    if run <= 0:
        raise ValueError("run must be positive")
    times = np.arange(int(math.floor(run * loop.fref)) + 1) / loop.fref
    errors = step_error(loop, times, step)
    settling = measure.settling_time(times, errors, 0.0, band=band, tail_cycles=tail_cycles)
    if not math.isfinite(settling):
        raise ValueError("error has not settled within the run")
    peak = measure.peak_error(times, errors, 1 if step > 0 else -1, tail_cycles=tail_cycles, t_step=0.0)
    return settling, peak


# ------------------------------------------------------------------------------
# The loop of a corner
# ------------------------------------------------------------------------------

N_VALUES = (8, 10, 12, 14, 16)


def loop_at(params, n, band, vctrl, fine=parameters.FINE_MID):
    """Loop values of a corner at one N, band and vctrl.

    The pump current is the mean of up and down at vctrl, and the detector's half-period
    sampling delay carries the divider's delay on top."""
    icp = 0.5 * (parameters.pump_current(params, "icp_up_a", vctrl)
                 + parameters.pump_current(params, "icp_dn_a", vctrl))
    return Loop(icp=icp, r=params["r_ohm"], c1=params["c1_f"], c2=params["c2_f"],
                kvco=parameters.gain(params, band, fine, vctrl), n=n, fref=params["fref_hz"],
                fpole=params["kvco_pole_hz"], delay=0.5 / params["fref_hz"] + params["div_delay_s"])


def bandwidth_rows(params, n_values=N_VALUES):
    """Bandwidth and peaking at each N with the band it selects and vctrl at vl and vh."""
    rows = []
    for n in n_values:
        band = parameters.select_band(params, n)
        for edge in ("vl", "vh"):
            loop = loop_at(params, n, band, params[edge])
            if loop.kvco <= 0:
                raise ValueError(f"N {n}, band {band}: gain {loop.kvco:.3g} Hz/V at {edge} is not positive")
            rows.append({"n": n, "band": band, "vctrl": params[edge], "edge": edge,
                         "kvco_hz_per_v": loop.kvco, "icp_a": loop.icp,
                         "bw_hz": bandwidth_hz(loop), "peaking_db": peaking_db(loop),
                         "pm_deg": phase_margin_deg(loop)})
    return rows


def bandwidth_figures(rows):
    """Smallest and largest bandwidth (MHz) and largest peaking (dB) over the rows."""
    if not rows:
        raise ValueError("no loop rows")
    return {"bw_min_mhz": min(row["bw_hz"] for row in rows) / 1e6,
            "bw_max_mhz": max(row["bw_hz"] for row in rows) / 1e6,
            "peaking_max_db": max(row["peaking_db"] for row in rows)}
