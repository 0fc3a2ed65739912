# ==============================================================================
# test_plant.py -- known answers of the event-driven loop
# ==============================================================================

import copy
import json
import math
from pathlib import Path

import pytest

from scivane import params as loop_params
from scivane.plant import Plant, PlantError, relock_time

CASES = Path(__file__).resolve().parent / "cases"
TREF  = 20e-9


@pytest.fixture(scope="module")
def tt():
    return loop_params.load(CASES / "params_tt.json")


def run(plant, cycles, band, fine, n, hold=False, t0=10e-9, offset=0.0):
    edges = []
    for k in range(cycles):
        fb, _, _ = plant.cycle(t0 + k * TREF + offset, band, fine, n // 2, hold, True)
        edges += fb
    return edges


# ------------------------------------------------------------------------------
# Open loop
# ------------------------------------------------------------------------------

def test_open_loop_count_follows_a_frequency_step(tt):
    plant = Plant(tt, n=16, band=8, fine=6, vctrl=tt["vmid"], hold=False)
    plant.pump_on = False
    before = len(run(plant, 100, 8, 6, 16))
    plant.scale = 1.05
    run(plant, 5, 8, 6, 16, t0=10e-9 + 100 * TREF)
    after = len(run(plant, 100, 8, 6, 16, t0=10e-9 + 105 * TREF))
    expected = 804.6e6 * 100 * TREF / 16
    assert abs(before - expected) <= 1
    assert abs(after - 1.05 * expected) <= 1


def test_divider_takes_a_new_ratio_at_its_terminal_count(tt):
    plant = Plant(tt, n=16, band=8, fine=6, vctrl=tt["vmid"], hold=False)
    plant.pump_on = False
    old = run(plant, 3, 8, 6, 16)
    # the count under way finishes at 16, every later one is 8
    edges = old[-1:] + run(plant, 40, 8, 6, 8, t0=10e-9 + 3 * TREF)
    periods = [b - a for a, b in zip(edges, edges[1:])]
    assert periods[0] == pytest.approx(16 / 804.6e6, rel=1e-3)
    assert all(p == pytest.approx(8 / 804.6e6, rel=1e-3) for p in periods[1:])


def test_tuning_is_the_tuning_law_of_params(tt):
    plant = Plant(tt)
    for band, fine, vctrl in ((0, 0, 0.7), (8, 6, 0.9), (17, 12, 1.1), (31, 3, 0.66)):
        assert plant.frequency(band, fine, vctrl) == pytest.approx(
            loop_params.frequency(tt, band, fine, vctrl), rel=1e-9)


def test_hold_and_fine_slew_meet_their_quoted_times(tt):
    plant = Plant(tt, n=16, band=8, fine=12, vctrl=tt["vl"], hold=True)
    run(plant, round(tt["hold_settle_s"] / TREF), 8, 6, 16, hold=True)
    assert abs(plant.vctrl() - tt["vmid"]) == pytest.approx(0.010, abs=0.001)

    slow = Plant(tt, n=16, band=8, fine=0, vctrl=tt["vmid"], hold=False)
    slow.pump_on = False
    run(slow, round(tt["fine_slow_s"] / TREF), 8, 10, 16)
    assert slow.fine_eff == pytest.approx(9.0, abs=0.05)


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def test_reference_step_settles_with_the_right_sign(tt):
    vctrl = 0.89
    plant = Plant(tt, n=16, band=8, fine=6, vctrl=vctrl, hold=False, first_fb_s=10e-9)
    run(plant, 50, 8, 6, 16)
    run(plant, 150, 8, 6, 16, t0=10e-9 + 50 * TREF, offset=1e-9)
    errors = plant.phase_errors()
    # the reference comes 1 ns late, so fb is first 1 ns early
    assert errors[50] == pytest.approx(-1e-9, abs=30e-12)
    assert all(abs(e) < 100e-12 for e in errors[-20:])
    target = 16 * tt["fref_hz"]
    assert loop_params.frequency(tt, 8, 6, plant.vctrl()) == pytest.approx(target, rel=2e-4)


def test_pump_up_raises_vctrl(tt):
    plant = Plant(tt, n=16, band=8, fine=6, vctrl=tt["vmid"], hold=False, first_fb_s=12e-9)
    plant.cycle(10e-9, 8, 6, 8, False, True)
    # the reference edge leads fb by 2 ns: about 40 fC more on the filter
    charge = (plant.vctrl() - tt["vmid"]) * (tt["c1_f"] + tt["c2_f"])
    assert charge == pytest.approx(2e-9 * 19.8e-6, rel=0.1)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("garble", ["missing", "shape", "text", "negative"])
def test_garbled_parameters_fail(tt, garble):
    bad = copy.deepcopy(tt)
    if garble == "missing":
        del bad["kvco_pole_hz"]
    elif garble == "shape":
        bad["bands_hz"] = bad["bands_hz"][:-1]
    elif garble == "text":
        bad["c1_f"] = "60p"
    else:
        bad["fine_slow_s"] = -1e-6
    with pytest.raises(loop_params.ParameterError):
        Plant(bad)


def test_codes_out_of_range_fail(tt):
    plant = Plant(tt)
    with pytest.raises(PlantError):
        plant.cycle(10e-9, 32, 6, 8, True, False)
    with pytest.raises(PlantError):
        plant.cycle(10e-9, 8, 13, 8, True, False)
    with pytest.raises(PlantError):
        plant.cycle(10e-9, 8, 6, 3, True, False)


def test_time_never_runs_back(tt):
    plant = Plant(tt)
    plant.cycle(10e-9, 8, 6, 8, True, False)
    with pytest.raises(PlantError):
        plant.cycle(5e-9, 8, 6, 8, True, False)


def test_tt_parameters_match_their_generator(tt):
    import importlib.util
    generator = Path(__file__).resolve().parent / "logic" / "params_tt.py"
    spec = importlib.util.spec_from_file_location("params_tt", generator)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert json.loads(json.dumps(module.build())) == tt


# ------------------------------------------------------------------------------
# Relock figure
# ------------------------------------------------------------------------------

def test_relock_is_the_later_of_gate_and_phase():
    refs = [k * TREF for k in range(10)]
    errors = [0, 500e-12, 300e-12, 90e-12, 150e-12, 80e-12, 50e-12, 20e-12, 10e-12, 5e-12]
    # phase last enters 100 ps at the edge of index 5
    assert relock_time(0.0, 50e-9, [52e-9], refs, errors) == pytest.approx(refs[5])
    # a later clk_out edge decides
    assert relock_time(0.0, 150e-9, [152e-9], refs, errors) == pytest.approx(152e-9)
    # the write time is subtracted
    assert relock_time(10e-9, 150e-9, [152e-9], refs, errors) == pytest.approx(142e-9)


def test_relock_never_reached_is_infinite():
    refs = [k * TREF for k in range(4)]
    assert math.isinf(relock_time(0.0, None, [], refs, [0, 0, 0, 0]))
    assert math.isinf(relock_time(0.0, 20e-9, [25e-9], refs, [0, 1e-9, 1e-9, 1e-9]))
    assert math.isinf(relock_time(0.0, 20e-9, [], refs, [0, 0, 0, 0]))
    with pytest.raises(PlantError):
        relock_time(0.0, 20e-9, [25e-9], refs, [0, 0])
