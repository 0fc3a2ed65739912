# ==============================================================================
# params.py -- loop parameters of one corner and the ring's tuning law
# ==============================================================================

import json
import math
import numbers
from pathlib import Path

import numpy as np

FINE_MID   = 6
FINE_UNITS = 12
BANDS      = 32

# key: (meaning, unit)
KEYS = {
    "corner":             ("corner name", ""),
    "vdd":                ("supply", "V"),
    "fref_hz":            ("reference frequency", "Hz"),
    "vl":                 ("window low edge", "V"),
    "vmid":               ("window centre and hold level", "V"),
    "vh":                 ("window high edge", "V"),
    "bands_hz":           ("ck frequency of each band at vl, vmid, vh, fine at mid code", "Hz"),
    "fine_step_rel":      ("relative frequency change for one more fine unit on, each band", ""),
    "fine_slow_s":        ("fine code edge to 90% of the change, shaped drive", "s"),
    "fine_fast_s":        ("fine code edge to 90% of the change, hold bypass", "s"),
    "kvco_pole_hz":       ("pole of the oscillator gain (replica loop)", "Hz"),
    "icp_up_a":           ("pump up current at vl, vmid, vh", "A"),
    "icp_dn_a":           ("pump down current at vl, vmid, vh", "A"),
    "r_ohm":              ("filter resistor", "ohm"),
    "c1_f":               ("filter series capacitor", "F"),
    "c2_f":               ("filter shunt capacitor", "F"),
    "div_delay_s":        ("ck edge to fb edge", "s"),
    "hold_settle_s":      ("hold asserted to vctrl within 10 mV of vmid", "s"),
    "bias_start_s":       ("supply up to bias within 1%", "s"),
}


class ParameterError(ValueError):
    pass


def _number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def check(params):
    """Raise on a missing, extra or malformed entry; return params."""
    missing = sorted(set(KEYS) - set(params))
    extra = sorted(set(params) - set(KEYS))
    if missing or extra:
        raise ParameterError(f"parameters: missing {missing}, unknown {extra}")
    if not isinstance(params["corner"], str) or not params["corner"]:
        raise ParameterError("corner must be a name")

    for key in KEYS:
        if key in ("corner", "bands_hz", "fine_step_rel", "icp_up_a", "icp_dn_a"):
            continue
        value = params[key]
        if not _number(value) or value <= 0:
            raise ParameterError(f"{key} must be a positive number, got {value!r}")
    if not params["vl"] < params["vmid"] < params["vh"] < params["vdd"]:
        raise ParameterError("window must satisfy vl < vmid < vh < vdd")

    bands = np.asarray(params["bands_hz"], dtype=float)
    if bands.shape != (BANDS, 3) or not np.all(np.isfinite(bands)) or np.any(bands <= 0):
        raise ParameterError(f"bands_hz must be {BANDS} rows of three positive frequencies")
    steps = np.asarray(params["fine_step_rel"], dtype=float)
    if steps.shape != (BANDS,) or not np.all(np.isfinite(steps)) or np.any(np.abs(steps) >= 0.5):
        raise ParameterError(f"fine_step_rel must be {BANDS} relative steps under 0.5")
    for key in ("icp_up_a", "icp_dn_a"):
        currents = np.asarray(params[key], dtype=float)
        if currents.shape != (3,) or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
            raise ParameterError(f"{key} must be three positive currents")
    return params


def load(path):
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as failure:
        raise ParameterError(f"{path}: {failure}") from None
    return check(params)


def save(params, path):
    check(params)
    Path(path).write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")


# ------------------------------------------------------------------------------
# Tuning law
# ------------------------------------------------------------------------------

def frequency(params, band, fine, vctrl):
    """ck frequency: the band's quadratic through vl, vmid, vh, scaled per fine unit.

    vctrl is not clipped, so the quadratic is an extrapolation outside the window."""
    if not (0 <= band < BANDS and 0 <= fine <= FINE_UNITS):
        raise ParameterError(f"band {band} or fine code {fine} out of range")
    volts = [params["vl"], params["vmid"], params["vh"]]
    fit = np.polyfit(volts, params["bands_hz"][band], 2)
    scale = (1.0 + params["fine_step_rel"][band]) ** (fine - FINE_MID)
    return float(np.polyval(fit, vctrl)) * scale


def gain(params, band, fine, vctrl, dv=1e-3):
    """Oscillator gain in Hz/V at ck."""
    return (frequency(params, band, fine, vctrl + dv) - frequency(params, band, fine, vctrl - dv)) / (2 * dv)


def pump_current(params, key, vctrl):
    volts = [params["vl"], params["vmid"], params["vh"]]
    return float(np.interp(vctrl, volts, params[key]))


def select_band(params, n, fine=FINE_MID):
    """The band a search keeps for N: the one whose frequency at vmid is nearest N fref."""
    target = n * params["fref_hz"]
    return min(range(BANDS), key=lambda band: abs(frequency(params, band, fine, params["vmid"]) - target))


# ------------------------------------------------------------------------------
# Tuning law fitted to a few measured bands
# ------------------------------------------------------------------------------

def fit_tuning(measured, fine_band=None, fine_measured=None, weight=1 / 3):
    """Fit the ring's period at each window level as a quadratic in the units switched on.

    A band holds `band` coarse units on each pair and a fine unit weighs w of one, so
    x = band + w (fine - 6) and the period is T(x) = a + b x + c x^2: the node capacitance
    grows with x, and the swing at speed grows with the period. measured maps a band to its
    frequencies at vl, vmid, vh (fine at mid code); fine_measured maps other fine codes of
    fine_band to their frequency at vmid. Returns the 32 bands, the fine steps, w and the
    largest residual of the fit on the measured periods."""
    bands = sorted(measured)
    if len(bands) < 4:
        raise ParameterError("the tuning fit needs at least four measured bands")
    try:
        rows = np.array([measured[band] for band in bands], dtype=float)
    except (TypeError, ValueError):
        raise ParameterError("each measured band needs three frequencies") from None
    if rows.shape != (len(bands), 3) or not np.all(np.isfinite(rows)) or np.any(rows <= 0):
        raise ParameterError("each measured band needs three positive frequencies")
    periods = 1 / rows
    x = np.array(bands, dtype=float)
    fits = [np.polyfit(x, periods[:, level], 2) for level in range(3)]
    residual = max(float(np.max(np.abs(np.polyval(fits[level], x) / periods[:, level] - 1)))
                   for level in range(3))

    weights = []
    for fine, freq in (fine_measured or {}).items():
        if fine == FINE_MID:
            continue
        a, b, c = fits[1]
        roots = np.roots([a, b, c - 1 / freq])
        roots = [r.real for r in roots if abs(r.imag) < 1e-12 and -10 < r.real < BANDS + 10]
        if len(roots) != 1:
            raise ParameterError(f"fine code {fine}: no single unit count for {freq:.4g} Hz")
        weights.append((roots[0] - fine_band) / (fine - FINE_MID))
    if weights:
        weight = float(np.mean(weights))
    if min(weights + [weight]) <= 0:
        raise ParameterError(f"fine unit weight must be positive, got {weights or weight}")

    span = np.linspace(-FINE_MID * weight, BANDS - 1 + FINE_MID * weight, 200)
    for fit in fits:
        if np.any(np.polyval(np.polyder(fit), span) <= 0):
            raise ParameterError("the fitted period does not rise with every unit switched on")
    codes = np.arange(BANDS, dtype=float)
    bands_hz = np.column_stack([1 / np.polyval(fit, codes) for fit in fits])
    steps = np.polyval(fits[1], codes) / np.polyval(fits[1], codes + weight) - 1
    return {"bands_hz": bands_hz.tolist(), "fine_step_rel": steps.tolist(), "fine_weight": weight,
            "fine_weights": weights, "residual": residual, "period_fits": [fit.tolist() for fit in fits]}
