# ==============================================================================
# measure.py -- edge, phase-error, settling, spur and power measurement
# ==============================================================================

import math
from pathlib import Path

import numpy as np
from scipy.signal import windows


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")

    names = lines[0].split()
    if not names or names[0] != "time":
        raise ValueError(f"{path}: first column is not time (header {lines[0]!r})")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector names in the header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed line {line!r}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_printed(path, names):
    """Values of ngspice print lines 'name[index] = value', one for each of names and no other."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such print file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] != "=" or "[" not in fields[0]:
            raise ValueError(f"{path}:{number}: unparsed line {line!r}")
        name = fields[0][:fields[0].rindex("[")]
        try:
            value = float(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed value {fields[2]!r}") from None
        if name in values or not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {name} repeated or not finite")
        values[name] = value
    if set(values) != set(names):
        missing = sorted(set(names) - set(values))[:3]
        raise ValueError(f"{path}: {len(values)} values against {len(names)} names (missing {missing})")
    return values


def raw_points(path):
    """[(name, kind)] of an ngspice ASCII raw file of real vectors, and its points (one row a point)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such raw file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not an ASCII raw file (header incomplete)") from None
    if count < 2 or points < 1 or values - start - 1 != count:
        raise ValueError(f"{path}: {values - start - 1} variables listed against {count} announced")

    vectors = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(len(vectors)):
            raise ValueError(f"{path}: unparsed variable line {line!r}")
        vectors.append((fields[1], fields[2]))
    if vectors[0] != ("time", "time"):
        raise ValueError(f"{path}: the first vector is not time")

    fields = " ".join(lines[values:]).split()
    if len(fields) != points * (count + 1):
        raise ValueError(f"{path}: {len(fields)} fields against {points} points of {count} vectors")
    table = np.array(fields, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(index) for index in range(points)]:
        raise ValueError(f"{path}: points out of order")
    try:
        data = table[:, 1:].astype(float)
    except ValueError:
        raise ValueError(f"{path}: unparsed value") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return vectors, data


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and signal must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or signal holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    return t, v


def crossings(t, v, level, edge, hysteresis=0.0):
    """Interpolated times at which v crosses level, rising or falling.

    A crossing counts only after the signal has been hysteresis beyond the
    level on the other side, so ringing on a slow edge gives one edge."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _checked(t, v)
    if edge == "fall":
        v, level = -v, -level

    below = v < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    if hysteresis <= 0.0 or index.size == 0:
        return times

    armed_at = np.nonzero(v < level - hysteresis)[0]
    kept = []
    last = -1
    for position, sample in enumerate(index):
        earlier = armed_at[(armed_at > last) & (armed_at <= sample)]
        if earlier.size:
            kept.append(position)
            last = sample
    return times[kept]


def edge_errors(t_ref, t_fb):
    """For each reference edge, the nearest fb edge less the reference edge (fb late is positive)."""
    t_ref = np.asarray(t_ref, dtype=float)
    t_fb = np.asarray(t_fb, dtype=float)
    if t_ref.size == 0 or t_fb.size == 0:
        raise ValueError("no reference or no fb edges")
    if np.any(np.diff(t_ref) <= 0) or np.any(np.diff(t_fb) <= 0):
        raise ValueError("edge times must rise strictly")
    if t_fb.size == 1:
        nearest = np.full(t_ref.size, t_fb[0])
    else:
        after = np.clip(np.searchsorted(t_fb, t_ref), 1, t_fb.size - 1)
        before = after - 1
        pick_after = np.abs(t_fb[after] - t_ref) < np.abs(t_fb[before] - t_ref)
        nearest = np.where(pick_after, t_fb[after], t_fb[before])
    return t_ref, nearest - t_ref


# ------------------------------------------------------------------------------
# Lock, settling and peak error
# ------------------------------------------------------------------------------

def locked(times, errors, period, cycles=20, tol=100e-12, t_fb=None, tau=None, movement=10e-12):
    """1 when each of the last cycles errors is within tol, given t_fb fb has one edge a cycle, and
    given tau the movement still to come (slow_tail) is within movement."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size < cycles:
        raise ValueError(f"need at least {cycles} reference edges with errors")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError("times or errors hold a value that is not finite")
    if period <= 0:
        raise ValueError("the reference period must be positive")
    if np.any(np.abs(errors[-cycles:]) > tol):
        return 0
    if t_fb is not None:
        t_fb = np.asarray(t_fb, dtype=float)
        for edge in times[-cycles:]:
            inside = np.count_nonzero((t_fb >= edge - period / 2) & (t_fb < edge + period / 2))
            if inside != 1:
                return 0
    if tau is not None and abs(slow_tail(times, errors, tau, cycles)[1]) > movement:
        return 0
    return 1


def final_mean(errors, tail_cycles=20):
    errors = np.asarray(errors, dtype=float)
    if errors.size < tail_cycles + 1:
        raise ValueError(f"need more than {tail_cycles} errors")
    return float(np.mean(errors[-tail_cycles:]))


def slow_tail(times, errors, tau, cycles=20):
    """Least-squares fit of the last cycles errors to a level plus one exponential of time constant tau.

    Returns the level (s) and the movement still to come, the fitted error at
    the last edge less the level (s, signed)."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise ValueError("times and errors must be equal one-dimensional arrays")
    if cycles < 3 or times.size < cycles:
        raise ValueError(f"need at least {max(cycles, 3)} errors")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError("times or errors hold a value that is not finite")
    if not (math.isfinite(tau) and tau > 0):
        raise ValueError(f"the time constant must be positive, not {tau!r}")
    times, errors = times[-cycles:], errors[-cycles:]
    if np.any(np.diff(times) <= 0):
        raise ValueError("edge times must rise strictly")
    decay = np.exp((times[-1] - times) / tau)
    if decay[0] - 1 < 1e-3:
        raise ValueError("the window is too short against the time constant to see any movement")
    basis = np.column_stack([np.ones(cycles), decay])
    (level, remaining), *_ = np.linalg.lstsq(basis, errors, rcond=None)
    return float(level), float(remaining)


def settling_time(times, errors, t_step, band=50e-12, tail_cycles=20):
    """Time from t_step until the error last leaves band about its final mean.

    The return is interpolated between the last sample outside the band and
    the next one; it is infinite when a sample of the tail is still outside."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape:
        raise ValueError("times and errors differ in length")
    final = final_mean(errors, tail_cycles)
    keep = times >= t_step
    times, deviation = times[keep], np.abs(errors[keep] - final)
    outside = np.nonzero(deviation > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= times.size - tail_cycles:
        return math.inf
    t0, t1 = times[last], times[last + 1]
    d0, d1 = deviation[last], deviation[last + 1]
    return float(t0 + (d0 - band) / (d0 - d1) * (t1 - t0) - t_step)


def peak_error(times, errors, step_sign, tail_cycles=20, t_step=None):
    """Largest excursion beyond the final mean on the side opposite to the step (positive, seconds)."""
    if step_sign not in (1, -1):
        raise ValueError("step_sign must be +1 or -1")
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape:
        raise ValueError("times and errors differ in length")
    final = final_mean(errors, tail_cycles)
    if t_step is not None:
        errors = errors[times >= t_step]
    excursion = -(errors - final) * step_sign
    return float(max(0.0, excursion.max()))


def detector_gain(errors, charges):
    """Least-squares line of the charge a cycle against the edge error.

    Returns its slope (A) and the error at which the charge is zero (s)."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1:
        raise ValueError("errors and charges differ in shape")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ValueError("errors and charges must be finite")
    if np.unique(np.round(errors * 1e15)).size < 3:
        raise ValueError("need at least three distinct errors")
    slope, intercept = np.polyfit(errors, charges, 1)
    if not slope > 0:
        raise ValueError(f"charge falls as the error grows (slope {slope:g} A)")
    return float(slope), float(-intercept / slope)


# ------------------------------------------------------------------------------
# Spectrum and power
# ------------------------------------------------------------------------------

def uniform(t, v, t0, t1, step):
    """v resampled on a uniform grid from t0 (inclusive) to t1 (exclusive)."""
    t, v = _checked(t, v)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window {t0:g} to {t1:g} s lies outside the waveform {t[0]:g} to {t[-1]:g} s")
    grid = t0 + step * np.arange(int(round((t1 - t0) / step)))
    return grid, np.interp(grid, t, v)


def carrier_from_edges(edges, t0, t1):
    """Mean frequency of the rising edges that lie from t0 to t1: edge count less one over their span."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= t0) & (edges <= t1)]
    if inside.size < 3:
        raise ValueError(f"{inside.size} edges from {t0:g} to {t1:g} s, too few for a frequency")
    if np.any(np.diff(inside) <= 0):
        raise ValueError("edge times must rise strictly")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def tone_amplitude(t, v, frequency, t0, t1, step=2e-12):
    """Amplitude of one frequency in v from t0 to t1, through a Blackman-Harris window.

    The transform is taken at the frequency itself rather than at the nearest
    bin, so the answer does not depend on how the window falls on the grid."""
    if frequency <= 0 or step <= 0:
        raise ValueError("frequency and step must be positive")
    grid, samples = uniform(t, v, t0, t1, step)
    window = windows.blackmanharris(samples.size, sym=False)
    samples = samples - samples.mean()
    phasor = np.sum(window * samples * np.exp(-2j * np.pi * frequency * (grid - t0)))
    return float(2 * abs(phasor) / window.sum())


def spur_dbc(t, v, f_ref, carrier, t0, t1, step=2e-12):
    """Larger reference sideband against the carrier, both taken at their exact frequencies."""
    if f_ref <= 0 or carrier <= 0:
        raise ValueError("reference and carrier frequencies must be positive")
    if carrier <= 1.5 * f_ref:
        raise ValueError("carrier must lie above 1.5 times the reference frequency")
    if (t1 - t0) * f_ref < 6:
        raise ValueError("window too short to resolve the reference sidebands")
    main = tone_amplitude(t, v, carrier, t0, t1, step)
    if main <= 0:
        raise ValueError("no carrier in the window")
    larger = max(tone_amplitude(t, v, carrier - f_ref, t0, t1, step),
                 tone_amplitude(t, v, carrier + f_ref, t0, t1, step))
    return float(20.0 * math.log10(max(larger, 1e-300) / main))


def mean_value(t, y, t0, t1):
    """Time average of y from t0 to t1, by the trapezoid rule on the simulator's own points."""
    t, y = _checked(t, y)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window {t0:g} to {t1:g} s lies outside the waveform {t[0]:g} to {t[-1]:g} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt) / (t1 - t0))
