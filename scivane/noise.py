# ==============================================================================
# noise.py -- phase noise estimate of the loop, by source
# ==============================================================================

import math

import numpy as np

from . import linear

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    pass


def _spectrum(f, density, name):
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape[-1:] or f.size < 2:
        raise NoiseError(f"{name}: frequency and density do not match")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise NoiseError(f"{name}: a value is not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError(f"{name}: frequencies must be positive and rising")
    if np.any(density < 0):
        raise NoiseError(f"{name}: a density is negative")
    return f, density


def resample(f, density, grid, name="spectrum"):
    """Density on a new grid, interpolated in log-log; the grid must lie inside the data."""
    f, density = _spectrum(f, density, name)
    grid = np.asarray(grid, dtype=float)
    if grid.min() < f[0] * (1 - 1e-9) or grid.max() > f[-1] * (1 + 1e-9):
        raise NoiseError(f"{name}: grid {grid.min():.3g} to {grid.max():.3g} Hz outside the data")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(floor)))


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def integrate(f, level, f_low, f_high, points=4001):
    """Integral of a single-sideband phase noise (1/Hz, linear) from f_low to f_high.

    The density is interpolated in log-log, so power laws integrate exactly."""
    if not 0 < f_low < f_high:
        raise NoiseError("integration limits must satisfy 0 < f_low < f_high")
    grid = np.logspace(math.log10(f_low), math.log10(f_high), points)
    values = resample(f, level, grid, "phase noise")
    # trapezoid in log f: integral of L(f) f d(ln f)
    return float(np.trapezoid(values * grid, np.log(grid)))


def jitter_rms(f, level, carrier, f_low=10e3, f_high=25e6):
    """Integrated jitter (s rms): twice the single-sideband phase noise, as time at carrier."""
    if carrier <= 0:
        raise NoiseError("carrier must be positive")
    return math.sqrt(2 * integrate(f, level, f_low, f_high)) / (2 * math.pi * carrier)


def dbc(level):
    return 10 * np.log10(np.asarray(level, dtype=float))


# ------------------------------------------------------------------------------
# Ring: impulse sensitivity and cyclostationary noise
# ------------------------------------------------------------------------------

def isf_squared(isf_phase, isf, phase):
    """h(phase)^2 (rad^2/C^2) from kicks at isf_phase (0 to 1), periodic, on new phases."""
    isf_phase = np.asarray(isf_phase, dtype=float)
    isf = np.asarray(isf, dtype=float)
    if isf_phase.shape != isf.shape or isf.size < 8:
        raise NoiseError("impulse sensitivity needs at least 8 kicks with their phases")
    if not (np.all(np.isfinite(isf)) and np.all((isf_phase >= 0) & (isf_phase < 1))):
        raise NoiseError("kick phases must lie in [0, 1) and sensitivities be finite")
    order = np.argsort(isf_phase)
    x = np.concatenate([isf_phase[order] - 1, isf_phase[order], isf_phase[order] + 1])
    y = np.tile(isf[order], 3)
    return np.interp(np.asarray(phase, dtype=float) % 1.0, x, y) ** 2


def ring_phase_noise(f, isf_phase, isf, noise_phase, current_density, stages=3):
    """Open-loop single-sideband phase noise of the ring (1/Hz).

    S(f, phase) is the one-sided differential noise current of one stage at each bias
    point and h the phase shift per unit differential charge. The white floor of S (its
    smallest value over the sweep) converts through the mean of h^2 S, and the rest, the
    flicker, through the square of the mean of h sqrt(S), because a slow source is summed
    over the cycle before it moves the phase. For each stage,

        L(f) = [mean(h^2 S_white) + mean(h sqrt(S - S_white))^2] / (2 (2 pi f)^2)."""
    f, current_density = _spectrum(f, current_density, "ring noise")
    noise_phase = np.asarray(noise_phase, dtype=float)
    if current_density.ndim != 2 or current_density.shape[0] != noise_phase.size:
        raise NoiseError("ring noise needs one spectrum for each bias point")
    weights = isf_squared(isf_phase, isf, noise_phase)
    signs = np.sign(periodic(isf_phase, isf, noise_phase))
    white = current_density.min(axis=1)
    slow = current_density - white[:, None]
    white_part = np.mean(weights * white)
    slow_part = np.mean((signs * np.sqrt(weights))[:, None] * np.sqrt(slow), axis=0) ** 2
    return stages * (white_part + slow_part) / (2 * (2 * math.pi * f) ** 2)


def periodic(isf_phase, isf, phase):
    """h(phase) interpolated on new phases, periodic."""
    isf_phase = np.asarray(isf_phase, dtype=float)
    order = np.argsort(isf_phase)
    x = np.concatenate([isf_phase[order] - 1, isf_phase[order], isf_phase[order] + 1])
    y = np.tile(np.asarray(isf, dtype=float)[order], 3)
    return np.interp(np.asarray(phase, dtype=float) % 1.0, x, y)


# ------------------------------------------------------------------------------
# Sources shaped by the closed loop
# ------------------------------------------------------------------------------

def shaped(loop, f, sources):
    """Output single-sideband phase noise (1/Hz) of each source, by name.

    sources holds any of:
      ring:       open-loop phase noise of the oscillator (1/Hz)
      vctrl:      one-sided noise voltage at vctrl (V^2/Hz), ring bias and filter resistor alike
      pump:       one-sided pump noise current averaged over the cycle (A^2/Hz)
      reference:  one-sided input phase noise at the detector (rad^2/Hz)
    Any other name must be given as (kind, density)."""
    f = np.asarray(f, dtype=float)
    transfers = {
        "ring": lambda: np.abs(linear.error_transfer(loop, f)) ** 2,
        "vctrl": lambda: np.abs(linear.vctrl_noise_transfer(loop, f)) ** 2 / 2,
        "pump": lambda: np.abs(linear.pump_noise_transfer(loop, f)) ** 2 / 2,
        "reference": lambda: np.abs(linear.closed_loop(loop, f)) ** 2 / 2,
    }
    result = {}
    for name, value in sources.items():
        kind, density = value if isinstance(value, tuple) else (name, value)
        if kind not in transfers:
            raise NoiseError(f"unknown noise source kind {kind!r}")
        _, density = _spectrum(f, density, name)
        result[name] = transfers[kind]() * density
    return result


def parts_jitter(loop, f, carrier, kind, f_data, parts):
    """Integrated jitter (s rms) of each part of one source, each shaped exactly as the whole.

    parts maps a name to its density on f_data, in the units of kind."""
    result = {}
    for name, density in parts.items():
        level = shaped(loop, f, {name: (kind, resample(f_data, density, f, name))})[name]
        result[name] = jitter_rms(f, level, carrier)
    return result


def split(loop, f, carrier, kind, f_data, parts, whole, tolerance=0.02):
    """parts_jitter() of parts that make up a whole source, whose jitter is whole.

    The parts' jitter adds in power, and must add up to the whole within tolerance (of its
    power), or one is missing or garbled."""
    if not parts:
        raise NoiseError("no parts to split the source into")
    result = parts_jitter(loop, f, carrier, kind, f_data, parts)
    power = sum(value ** 2 for value in result.values())
    if not whole > 0 or abs(power / whole ** 2 - 1) > tolerance:
        raise NoiseError(f"the parts add up to {math.sqrt(power) * 1e12:.3f} ps rms, "
                         f"against {whole * 1e12:.3f} for the whole")
    return result


def edge_phase_noise(edge_jitter, fref):
    """One-sided input phase noise (rad^2/Hz) of white edge jitter (s rms) once a cycle."""
    if edge_jitter < 0 or fref <= 0:
        raise NoiseError("edge jitter must be zero or more and fref positive")
    return (2 * math.pi * fref) ** 2 * 2 * edge_jitter ** 2 / fref


def resistor_density(r, temperature_c):
    """One-sided thermal noise voltage of a resistor (V^2/Hz)."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) * r
