#!/usr/bin/env python3
# ==============================================================================
# params_tt.py -- generator of tests/cases/params_tt.json
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from scivane import params as loop_params

OUTPUT = ROOT / "tests" / "cases" / "params_tt.json"

# ------------------------------------------------------------------------------
# Figures of the datasheet at tt (schematic)
# ------------------------------------------------------------------------------

VL, VMID, VH = 0.65, 0.90, 1.15
BAND8_HZ     = (680.9e6, 804.6e6, 910.7e6)   # Ring at 800 MHz
BAND0_VH_HZ  = 1415e6                        # Band tuning, tuning_f_high_mhz
BAND31_VL_HZ = 286.6e6                       # Band tuning, tuning_f_low_mhz
GAIN_BAND0   = 0.525                         # Band tuning, pbot 0.2
GAIN_BAND31  = 0.656                         # Band tuning, tuning_kvco_rel_max
FINE_RANGE31 = 0.0526                        # Band tuning, tuning_fine_range_min_pct
FINE_RATIO   = 0.328                         # Band tuning, tuning_fine_step_ratio

FIXED = {
    "corner":        "tt",
    "vdd":           1.8,
    "fref_hz":       50e6,
    "vl":            VL,
    "vmid":          VMID,
    "vh":            VH,
    "fine_slow_s":   2.28e-6,                # finecap_delay_settle_us
    "fine_fast_s":   0.3e-6,                 # no bypass yet: the plan's bound
    "kvco_pole_hz":  80.2e6,                 # kvco_pole_mhz
    "icp_up_a":      None,
    "icp_dn_a":      None,
    "r_ohm":         24.00e3,                # lpf_r_kohm
    "c1_f":          40.01e-12,              # lpf_c1_pf
    "c2_f":          1.528e-12,              # lpf_c2_pf
    "div_delay_s":   278e-12,                # divn_fb_delay_ps
    "hold_settle_s": 2.50e-6,                # cp_hold_settle_us
    "bias_start_s":  2.48e-6,                # bias_startup_us
}

# pump currents at 0.45, 0.90 and 1.35 V (cp bench), interpolated to vl and vh
PUMP_VOLTS = (0.45, 0.90, 1.35)
PUMP_UP_A  = (9.960e-6, 9.954e-6, 9.911e-6)
PUMP_DN_A  = (9.880e-6, 10.080e-6, 10.113e-6)


def window_shape():
    """Curvature of the band-8 tuning curve relative to its gain, per volt."""
    low, mid, high = (f / BAND8_HZ[1] - 1 for f in BAND8_HZ)
    gain = (high - low) / (VH - VL)
    curve = (high + low) / (2 * (VH - VMID) ** 2)
    return curve / gain


def relative(gain, shape, dv):
    return gain * dv + shape * gain * dv * dv


def build():
    shape = window_shape()
    gains = np.linspace(GAIN_BAND0, GAIN_BAND31, loop_params.BANDS)

    # 1/f is a cubic in the band code through bands 0, 8 and 31 at vmid and
    # the band 30-31 step that the fine range and fine ratio give
    mid0 = BAND0_VH_HZ / (1 + relative(gains[0], shape, VH - VMID))
    mid31 = BAND31_VL_HZ / (1 + relative(gains[-1], shape, VL - VMID))
    fine31 = (1 + FINE_RANGE31) ** (1 / 6) - 1
    step31 = fine31 / FINE_RATIO
    rows = [[b ** 3, b ** 2, b, 1] for b in (0, 8, 31, 30)]
    period = [1 / mid0, 1 / BAND8_HZ[1], 1 / mid31, 1 / mid31 / (1 + step31)]
    cubic = np.linalg.solve(np.array(rows, float), np.array(period))
    mids = 1 / np.polyval(cubic, np.arange(loop_params.BANDS))

    bands = [[m * (1 + relative(g, shape, v - VMID)) for v in (VL, VMID, VH)]
             for m, g in zip(mids, gains)]
    bands[8] = list(BAND8_HZ)
    steps = list(mids[:-1] / mids[1:] - 1) + [step31]
    fine = [-FINE_RATIO * s for s in steps]

    result = dict(FIXED)
    result["bands_hz"] = [[round(f, 1) for f in row] for row in bands]
    result["fine_step_rel"] = [round(s, 6) for s in fine]
    result["icp_up_a"] = [round(float(np.interp(v, PUMP_VOLTS, PUMP_UP_A)), 10) for v in (VL, VMID, VH)]
    result["icp_dn_a"] = [round(float(np.interp(v, PUMP_VOLTS, PUMP_DN_A)), 10) for v in (VL, VMID, VH)]
    return loop_params.check(result)


def units_per_count(params, window=28):
    """The search's fine units per count error, in sixteenths, for each band."""
    return [round(16 / (window * abs(s))) for s in params["fine_step_rel"]]


if __name__ == "__main__":
    table = build()
    loop_params.save(table, OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    print("units per count (1/16):", units_per_count(table))
    assert math.isclose(table["bands_hz"][8][1], BAND8_HZ[1], rel_tol=1e-6)
