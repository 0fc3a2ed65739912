# ==============================================================================
# test_params.py -- loop parameters, tuning law and band choice
# ==============================================================================

import copy
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from scivane import params  # noqa: E402

LEVELS = (0.65, 0.90, 1.15)


def law_periods(band, a=(0.92e-9, 0.79e-9, 0.70e-9), b=(0.064e-9, 0.053e-9, 0.046e-9),
                c=(0.6e-12, 0.5e-12, 0.4e-12)):
    return [a[k] + b[k] * band + c[k] * band ** 2 for k in range(3)]


def measured(bands=(0, 4, 8, 16, 24, 31)):
    return {band: [1 / period for period in law_periods(band)] for band in bands}


def sample_params():
    law = params.fit_tuning(measured())
    return {
        "corner": "tt", "vdd": 1.8, "fref_hz": 50e6, "vl": 0.65, "vmid": 0.9, "vh": 1.15,
        "bands_hz": law["bands_hz"], "fine_step_rel": law["fine_step_rel"],
        "fine_slow_s": 2.3e-6, "fine_fast_s": 0.2e-6, "kvco_pole_hz": 80e6,
        "icp_up_a": [19.8e-6, 19.8e-6, 19.7e-6], "icp_dn_a": [19.9e-6, 20.0e-6, 20.1e-6],
        "r_ohm": 16e3, "c1_f": 60e-12, "c2_f": 1.5e-12, "div_delay_s": 350e-12,
        "hold_settle_s": 0.5e-6, "bias_start_s": 2.5e-6,
    }


# ------------------------------------------------------------------------------
# Tuning law
# ------------------------------------------------------------------------------

def test_fit_recovers_a_quadratic_law_exactly():
    law = params.fit_tuning(measured())
    assert law["residual"] < 1e-9
    for band in (0, 5, 13, 31):
        assert law["bands_hz"][band] == pytest.approx([1 / p for p in law_periods(band)], rel=1e-9)


def test_fine_weight_from_the_fine_runs():
    # one fine unit weighs 0.3 of a band unit in this law
    band = 8
    fine = {code: 1 / law_periods(band + 0.3 * (code - 6))[1] for code in (0, 12)}
    law = params.fit_tuning(measured(), band, fine)
    assert law["fine_weight"] == pytest.approx(0.3, rel=1e-6)
    expected = law_periods(band)[1] / law_periods(band + 0.3)[1] - 1
    assert law["fine_step_rel"][band] == pytest.approx(expected, rel=1e-6)
    assert law["fine_step_rel"][band] < 0


def test_fit_without_fine_runs_keeps_a_third():
    assert params.fit_tuning(measured())["fine_weight"] == pytest.approx(1 / 3)


def test_fit_reports_its_residual():
    data = measured()
    data[16] = [value * 1.01 for value in data[16]]
    residual = params.fit_tuning(data)["residual"]
    assert 0.002 < residual < 0.01


@pytest.mark.parametrize("data", [
    {0: [1e9, 1.1e9, 1.2e9], 8: [8e8, 9e8, 1e9], 31: [3e8, 3.5e8, 4e8]},
    {**measured(), 8: [8e8, -9e8, 1e9]},
    {**measured(), 8: [8e8, 9e8]},
    {**measured(), 8: [8e8, float("nan"), 1e9]},
])
def test_bad_measurements_raise(data):
    with pytest.raises(params.ParameterError):
        params.fit_tuning(data)


def test_a_fine_run_that_speeds_up_raises():
    fine = {12: 1 / law_periods(6)[1]}
    with pytest.raises(params.ParameterError):
        params.fit_tuning(measured(), 8, fine)


# ------------------------------------------------------------------------------
# Tuning law in use
# ------------------------------------------------------------------------------

def test_frequency_and_gain_of_a_band():
    values = sample_params()
    assert params.frequency(values, 8, 6, 0.9) == pytest.approx(1 / law_periods(8)[1], rel=1e-9)
    assert params.frequency(values, 8, 7, 0.9) < params.frequency(values, 8, 6, 0.9)
    # frequency rises with vctrl, and the gain is its slope
    slope = (params.frequency(values, 8, 6, 0.95) - params.frequency(values, 8, 6, 0.85)) / 0.1
    assert params.gain(values, 8, 6, 0.9) == pytest.approx(slope, rel=0.01)
    assert params.gain(values, 8, 6, 0.9) > 0


def test_select_band_takes_the_nearest_at_vmid():
    values = sample_params()
    for n in (8, 12, 16):
        band = params.select_band(values, n)
        target = n * 50e6
        here = abs(params.frequency(values, band, 6, 0.9) - target)
        for other in (band - 1, band + 1):
            if 0 <= other < 32:
                assert here <= abs(params.frequency(values, other, 6, 0.9) - target)
    assert params.select_band(values, 16) < params.select_band(values, 8)


def test_check_rejects_missing_and_garbled_entries():
    values = sample_params()
    params.check(values)
    for key, value in (("r_ohm", -1.0), ("vl", 1.0), ("icp_up_a", [1e-5, 1e-5]), ("bands_hz", [[1, 2, 3]])):
        broken = copy.deepcopy(values)
        broken[key] = value
        with pytest.raises(params.ParameterError):
            params.check(broken)
    broken = copy.deepcopy(values)
    del broken["c2_f"]
    with pytest.raises(params.ParameterError):
        params.check(broken)


def test_save_and_load(tmp_path):
    values = sample_params()
    params.save(values, tmp_path / "params.json")
    assert params.load(tmp_path / "params.json")["r_ohm"] == values["r_ohm"]
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(params.ParameterError):
        params.load(tmp_path / "bad.json")
    assert math.isfinite(params.pump_current(values, "icp_dn_a", 1.0))
    assert np.isclose(params.pump_current(values, "icp_dn_a", 0.9), 20.0e-6)
