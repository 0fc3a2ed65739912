# ==============================================================================
# test_measure.py -- known-answer tests of the measurement code
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from scivane import measure

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Signals with known answers
# ------------------------------------------------------------------------------

def clock(frequency, duration, step=2e-12, phase=None, swing=1.8, edge=30e-12):
    """A rounded square wave whose rising zero-phase points are known."""
    t = np.arange(0.0, duration, step)
    theta = 2 * np.pi * frequency * t if phase is None else 2 * np.pi * frequency * t + phase(t)
    sharpness = 1.0 / (2 * np.pi * frequency * edge)
    return t, swing / 2 * (1 + np.tanh(sharpness * np.sin(theta)))


def test_crossings_of_a_ramp_are_exact():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75, 3.75])


def test_crossings_period_of_a_clock():
    t, v = clock(800e6, 20e-9)
    rising = measure.crossings(t, v, 0.9, "rise")
    assert np.diff(rising) == pytest.approx(1.25e-9, rel=1e-4)
    assert rising[0] == pytest.approx(1.25e-9, abs=2e-12)
    falling = measure.crossings(t, v, 0.9, "fall")
    assert falling[0] == pytest.approx(0.625e-9, abs=2e-12)


def test_hysteresis_drops_ringing():
    t = np.arange(10.0)
    v = np.array([0, 1, 0.45, 0.55, 1, 1, 0, 0, 1, 1], dtype=float)
    assert len(measure.crossings(t, v, 0.5, "rise")) == 3
    assert len(measure.crossings(t, v, 0.5, "rise", hysteresis=0.2)) == 2


def test_edge_errors_sign_fb_late_is_positive():
    ref = np.arange(10) * 20e-9
    _, late = measure.edge_errors(ref, ref + 1e-9)
    _, early = measure.edge_errors(ref, ref - 1e-9)
    assert late == pytest.approx(np.full(10, 1e-9))
    assert early == pytest.approx(np.full(10, -1e-9))


# ------------------------------------------------------------------------------
# Lock, settling and peak error
# ------------------------------------------------------------------------------

def damped_error(t_step=0.0, amplitude=1e-9, tau=200e-9, period=20e-9, cycles=200, offset=0.0):
    """An error that starts at amplitude and rings down: e(t) = A cos(wt) exp(-t/tau) + offset."""
    times = t_step + period * np.arange(cycles)
    omega = 2 * np.pi / (8 * tau)
    errors = amplitude * np.cos(omega * (times - t_step)) * np.exp(-(times - t_step) / tau) + offset
    return times, errors


def test_settling_time_of_an_exponential():
    times = 20e-9 * np.arange(300)
    errors = 1e-9 * np.exp(-times / 300e-9) + 10e-12
    # 1 ns * exp(-t / 300 ns) = 50 ps at t = 300 ns * ln(20)
    expected = 300e-9 * math.log(20)
    assert measure.settling_time(times, errors, 0.0) == pytest.approx(expected, rel=0.02)
    twice = 1e-9 * np.exp(-times / 600e-9) + 10e-12
    assert measure.settling_time(times, twice, 0.0) == pytest.approx(2 * expected, rel=0.02)


def test_settling_time_not_settled_is_infinite():
    times = 20e-9 * np.arange(100)
    errors = 1e-9 * np.cos(times / 40e-9)
    assert measure.settling_time(times, errors, 0.0) == math.inf


def test_peak_error_opposite_to_the_step():
    times, errors = damped_error(offset=20e-12)
    t = times - times[0]
    omega = 2 * np.pi / (8 * 200e-9)
    samples = 1e-9 * np.cos(omega * t) * np.exp(-t / 200e-9)
    assert measure.peak_error(times, errors, +1) == pytest.approx(-samples.min(), rel=0.01)
    assert measure.peak_error(times, errors, -1) == pytest.approx(1e-9, rel=0.01)
    # a step of the other sign mirrors the answer
    assert measure.peak_error(times, -errors, -1) == pytest.approx(-samples.min(), rel=0.01)


def test_locked_and_unlocked():
    times = 20e-9 * np.arange(40)
    assert measure.locked(times, np.full(40, 90e-12), 20e-9) == 1
    assert measure.locked(times, np.full(40, -110e-12), 20e-9) == 0
    errors = np.full(40, 10e-12)
    errors[-5] = 150e-12
    assert measure.locked(times, errors, 20e-9) == 0
    fb = times + 10e-12
    assert measure.locked(times, np.full(40, 10e-12), 20e-9, t_fb=fb) == 1
    doubled = np.sort(np.concatenate([fb, [times[-3] + 6e-9]]))
    assert measure.locked(times, np.full(40, 10e-12), 20e-9, t_fb=doubled) == 0


# ------------------------------------------------------------------------------
# Spur and power
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("beta, expected", [(0.02, -40.0), (0.04, -33.98)])
def test_spur_of_phase_modulation(beta, expected):
    # a phase modulation of beta radians gives sidebands of beta / 2 on the fundamental
    f0, fm = 800e6, 50e6
    t, v = clock(f0, 441e-9, phase=lambda t: beta * np.sin(2 * np.pi * fm * t))
    spur = measure.spur_dbc(t, v, fm, f0, 40e-9, 440e-9)
    assert spur == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("lower, upper", [(0.01, 0.003), (0.003, 0.01)])
def test_spur_takes_the_larger_sideband(lower, upper):
    f0, fm = 800e6, 50e6
    t = np.arange(0.0, 441e-9, 2e-12)
    v = np.cos(2 * np.pi * f0 * t) + lower * np.cos(2 * np.pi * (f0 - fm) * t) + upper * np.cos(2 * np.pi * (f0 + fm) * t)
    assert measure.spur_dbc(t, v, fm, f0, 40e-9, 440e-9) == pytest.approx(-40.0, abs=0.2)


def test_spur_off_the_bin_grid():
    # 801.3 MHz over a 400 ns window falls between FFT bins; the exact transform still reads -40 dBc
    f0, fm = 801.3e6, 50e6
    t = np.arange(0.0, 441e-9, 2e-12)
    v = np.cos(2 * np.pi * f0 * t) + 0.01 * np.cos(2 * np.pi * (f0 + fm) * t)
    assert measure.spur_dbc(t, v, fm, f0, 40e-9, 440e-9) == pytest.approx(-40.0, abs=0.2)


def test_spur_without_a_carrier_fails():
    t = np.arange(0.0, 441e-9, 2e-12)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, np.zeros_like(t), 50e6, 800e6, 40e-9, 440e-9)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, np.ones_like(t), 50e6, 60e6, 40e-9, 440e-9)


def test_carrier_from_edge_counts():
    t, v = clock(801.3e6, 420e-9)
    rising = measure.crossings(t, v, 0.9, "rise")
    assert measure.carrier_from_edges(rising, 10e-9, 410e-9) == pytest.approx(801.3e6, rel=1e-5)
    t, v = clock(400.0e6, 420e-9)
    rising = measure.crossings(t, v, 0.9, "rise")
    assert measure.carrier_from_edges(rising, 10e-9, 410e-9) == pytest.approx(400e6, rel=1e-5)
    with pytest.raises(ValueError):
        measure.carrier_from_edges(rising, 10e-9, 12e-9)


def test_slow_tail_of_an_exponential():
    # 40 ps static error, 30 ps more at the first edge, decaying with R C1 = 0.96 us
    tau = 0.96e-6
    times = 20e-9 * np.arange(45)
    errors = 40e-12 + 30e-12 * np.exp(-times / tau)
    level, remaining = measure.slow_tail(times, errors, tau)
    assert level == pytest.approx(40e-12, rel=1e-6)
    assert remaining == pytest.approx(30e-12 * math.exp(-44 * 20e-9 / tau), rel=1e-6)
    assert measure.slow_tail(times, -errors, tau) == pytest.approx((-level, -remaining), rel=1e-6)
    assert measure.slow_tail(times, 40e-12 + 60e-12 * np.exp(-times / tau), tau)[1] == pytest.approx(
        2 * remaining, rel=1e-6)


def lock_record(offset, tau, static=25e-12, cycles=25, ripple=0.0):
    """Errors of a loop that starts offset from its static error and decays with tau."""
    times = 20e-9 * np.arange(cycles)
    errors = static + offset * np.exp(-times / tau) + ripple * (-1.0) ** np.arange(cycles)
    return times, errors


@pytest.mark.parametrize("offset", [30e-12, -30e-12])
def test_lock_judged_against_the_slow_time_constant(offset):
    tau = 0.96e-6
    times, errors = lock_record(offset, tau)
    # within 100 ps and moving 10 ps over the window, so the window alone passes it
    assert measure.locked(times, errors, 20e-9) == 1
    assert measure.locked(times, errors, 20e-9, tau=tau) == 0
    # the loop's own slow mode, a little faster than R C1, reads unlocked as well
    times, errors = lock_record(offset, 0.85 * tau)
    assert measure.locked(times, errors, 20e-9, tau=tau) == 0
    # started 2 ps off, with 0.5 ps of alternation, it is locked
    times, errors = lock_record(offset / 15, tau, ripple=0.5e-12)
    assert measure.locked(times, errors, 20e-9, tau=tau) == 1


def test_slow_tail_refuses():
    tau = 0.96e-6
    times, errors = lock_record(30e-12, tau)
    with pytest.raises(ValueError):
        measure.slow_tail(times[:10], errors[:10], tau)
    with pytest.raises(ValueError):
        measure.slow_tail(times, errors[:-1], tau)
    with pytest.raises(ValueError):
        measure.slow_tail(times, np.where(np.arange(25) == 20, math.nan, errors), tau)
    with pytest.raises(ValueError):
        measure.slow_tail(times[::-1], errors, tau)
    with pytest.raises(ValueError):
        measure.slow_tail(times, errors, 0.0)
    with pytest.raises(ValueError):
        measure.slow_tail(times, errors, 1.0)
    with pytest.raises(ValueError):
        measure.locked(times[:10], errors[:10], 20e-9, tau=tau)
    with pytest.raises(ValueError):
        measure.locked(times, np.where(np.arange(25) == 20, math.nan, errors), 20e-9)


def test_mean_value_on_an_uneven_grid():
    t = np.sort(np.concatenate([np.linspace(0, 1e-6, 3001), np.random.default_rng(1).uniform(0, 1e-6, 500)]))
    y = 5e-3 + 2e-3 * np.sin(2 * np.pi * 20e6 * t)
    assert measure.mean_value(t, y, 0.0, 1e-6) == pytest.approx(5e-3, rel=1e-3)
    assert measure.mean_value(t, 2 * y, 0.0, 1e-6) == pytest.approx(10e-3, rel=1e-3)


def test_detector_gain_of_a_known_pump():
    # 23 uA a second of error and 0.11 fC a cycle down, so zero charge at +4.78 ps
    errors = np.array([-100e-12, -50e-12, 0.0, 50e-12, 100e-12, 100e-12])
    charges = 23e-6 * errors - 0.11e-15
    gain, static = measure.detector_gain(errors, charges)
    assert gain == pytest.approx(23e-6, rel=1e-9)
    assert static == pytest.approx(0.11e-15 / 23e-6, rel=1e-9)
    assert measure.detector_gain(errors[::-1], charges[::-1]) == pytest.approx((gain, static), rel=1e-9)
    assert measure.detector_gain(errors, 2 * charges)[0] == pytest.approx(46e-6, rel=1e-9)
    assert measure.detector_gain(errors, charges + 0.22e-15)[1] == pytest.approx(-static, rel=1e-9)


def test_detector_gain_refuses():
    errors = np.array([-50e-12, 0.0, 50e-12])
    with pytest.raises(ValueError):
        measure.detector_gain(errors, -20e-6 * errors)
    with pytest.raises(ValueError):
        measure.detector_gain([0.0, 0.0, 50e-12], [0.0, 0.0, 1e-15])
    with pytest.raises(ValueError):
        measure.detector_gain(errors, [0.0, 1e-15])
    with pytest.raises(ValueError):
        measure.detector_gain(errors, [0.0, math.nan, 1e-15])


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_read_wrdata_case():
    data = measure.read_wrdata(CASES / "wrdata_good.txt")
    assert list(data) == ["time", "v(ref)", "v(fb)"]
    assert data["v(fb)"][2] == pytest.approx(1.8)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_no_header.txt", "wrdata_missing.txt"])
def test_read_wrdata_refuses(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name)


def test_raw_points_case():
    vectors, data = measure.raw_points(CASES / "raw_good.txt")
    assert vectors == [("time", "time"), ("v(in)", "voltage"), ("v(out)", "voltage"), ("v(out2)", "voltage"),
                       ("v(vdd)", "voltage"), ("i(vdd)", "current"), ("i(vin)", "current")]
    assert data.shape == (2, 7)
    assert data[0, 2] == pytest.approx(1.390909090909091)
    assert data[-1, 0] == pytest.approx(2e-16)
    assert data[-1, 5] == pytest.approx(-5.454545454545460e-4)


@pytest.mark.parametrize("name", ["raw_garbled.txt", "raw_short.txt", "raw_no_count.txt", "raw_missing.txt",
                                  "wrdata_good.txt"])
def test_raw_points_refuses(name):
    with pytest.raises(ValueError):
        measure.raw_points(CASES / name)


PRINTED = ["time", "v(in)", "v(out)"]


def test_read_printed_case():
    values = measure.read_printed(CASES / "printed_good.txt", PRINTED)
    assert values == {"time": pytest.approx(2.2e-8), "v(in)": pytest.approx(1.0), "v(out)": pytest.approx(0.6319379)}


@pytest.mark.parametrize("name", ["printed_garbled.txt", "printed_short.txt", "printed_missing.txt", "wrdata_good.txt"])
def test_read_printed_refuses(name):
    with pytest.raises(ValueError):
        measure.read_printed(CASES / name, PRINTED)
    with pytest.raises(ValueError):
        measure.read_printed(CASES / "printed_good.txt", PRINTED[:2])


def test_refuses_bad_arrays():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0], 0.5, "rise")
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
    with pytest.raises(ValueError):
        measure.edge_errors([], [1.0])
    with pytest.raises(ValueError):
        measure.settling_time(np.arange(5.0), np.zeros(5), 0.0)
    with pytest.raises(ValueError):
        measure.mean_value([0.0, 1.0], [1.0, float("nan")], 0.0, 1.0)
