# ==============================================================================
# test_linear.py -- known answers of the linear loop model
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from scivane import linear  # noqa: E402


# ------------------------------------------------------------------------------
# Second-order loop
# ------------------------------------------------------------------------------

def second_order(r=16e3):
    """No C2, no replica pole, no sampling delay: H / N = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    loop = linear.Loop(c2=0.0, fpole=math.inf, delay=0.0, r=r)
    wn = math.sqrt(loop.icp * loop.kvco / (loop.n * loop.c1))
    zeta = loop.r * loop.c1 * wn / 2
    return loop, wn, zeta


@pytest.mark.parametrize("r", [4e3, 16e3])
def test_second_order_bandwidth(r):
    loop, wn, zeta = second_order(r)
    # |H / N|^2 = (1 + a x) / ((1 - x)^2 + a x) with x = (w / wn)^2 and a = 4 zeta^2, set to -3 dB
    a = 4 * zeta ** 2
    g = 10 ** (-0.3)
    b = a - 2 - a / g
    x = (-b + math.sqrt(b ** 2 - 4 * (1 - 1 / g))) / 2
    expected = wn * math.sqrt(x) / (2 * math.pi)
    assert linear.bandwidth_hz(loop) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("r", [4e3, 16e3])
def test_second_order_peaking(r):
    loop, wn, zeta = second_order(r)
    a = 4 * zeta ** 2
    x = (math.sqrt(1 + 2 * a) - 1) / a
    expected = 10 * math.log10((1 + a * x) / ((1 - x) ** 2 + a * x))
    assert linear.peaking_db(loop) == pytest.approx(expected, abs=2e-4)


def test_second_order_crossover_and_margin():
    loop, wn, zeta = second_order()
    tau = loop.r * loop.c1
    # |G| = wn^2 sqrt(1 + (w tau)^2) / w^2 = 1 is a quadratic in w^2
    b = wn ** 4 * tau ** 2
    w2 = (b + math.sqrt(b ** 2 + 4 * wn ** 4)) / 2
    expected = math.sqrt(w2) / (2 * math.pi)
    assert linear.crossover_hz(loop) == pytest.approx(expected, rel=1e-5)
    assert linear.phase_margin_deg(loop) == pytest.approx(math.degrees(math.atan(math.sqrt(w2) * tau)), abs=1e-3)


def test_second_order_step_error():
    loop, wn, zeta = second_order(r=4e3)
    assert zeta < 1
    wd = wn * math.sqrt(1 - zeta ** 2)
    t = np.linspace(0, 4e-6, 4001)
    expected = 1e-9 * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    assert np.max(np.abs(linear.step_error(loop, t, 1e-9) - expected)) < 1e-13

    dense = np.linspace(0, 8e-6, 800001)
    closed_form = 1e-9 * np.exp(-zeta * wn * dense) * (np.cos(wd * dense) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * dense))
    last_outside = dense[np.nonzero(np.abs(closed_form) > 50e-12)[0][-1]]
    assert linear.settling_time(loop, 1e-9, 50e-12) == pytest.approx(last_outside, abs=2e-9)
    assert linear.peak_error(loop, 1e-9) == pytest.approx(-closed_form.min(), rel=1e-4)


def test_step_sign():
    loop = linear.Loop()
    t = np.linspace(0, 3e-6, 3001)
    lagging = linear.step_error(loop, t, 1e-9)
    leading = linear.step_error(loop, t, -1e-9)
    assert lagging[0] == pytest.approx(1e-9, rel=1e-3)
    assert abs(lagging[-1]) < 1e-11
    assert np.allclose(leading, -lagging, atol=1e-15)
    assert linear.peak_error(loop, -1e-9) == pytest.approx(linear.peak_error(loop, 1e-9), rel=1e-6)
    assert linear.peak_error(loop, 1e-9) == pytest.approx(-lagging.min(), rel=1e-3)


# ------------------------------------------------------------------------------
# Loop values of the architecture (section Loop)
# ------------------------------------------------------------------------------

def test_loop_values_without_replica_pole():
    # 2.3 MHz and 0.8 dB, with C2 and the half-period delay but no replica pole
    loop = linear.Loop(fpole=math.inf)
    assert linear.bandwidth_hz(loop) == pytest.approx(2.3e6, rel=0.03)
    assert linear.peaking_db(loop) == pytest.approx(0.8, abs=0.05)


@pytest.mark.parametrize("scale", [0.85, 1.0, 1.15])
def test_loop_values_with_replica_pole(scale):
    # 1.9 to 3.2 MHz, at most 1.3 dB and at least 53 degrees with Kvco +-15% and an 8 MHz pole
    loop = linear.Loop(kvco=480e6 * scale, fpole=8e6)
    assert 1.9e6 <= linear.bandwidth_hz(loop) <= 3.2e6
    assert linear.peaking_db(loop) <= 1.3
    assert linear.phase_margin_deg(loop) >= 53


def test_replica_pole_and_delay_cost_margin():
    bare = linear.phase_margin_deg(linear.Loop(fpole=math.inf, delay=0.0))
    delayed = linear.phase_margin_deg(linear.Loop(fpole=math.inf))
    slowed = linear.phase_margin_deg(linear.Loop(fpole=8e6))
    assert bare > delayed > slowed
    crossover = linear.crossover_hz(linear.Loop(fpole=math.inf))
    assert bare - delayed == pytest.approx(360 * crossover * 10e-9, rel=0.05)


def test_pump_current_scales_crossover():
    nominal = linear.crossover_hz(linear.Loop())
    assert 1.75 <= linear.crossover_hz(linear.Loop(icp=40e-6)) / nominal <= 2.05
    assert 1.75 <= nominal / linear.crossover_hz(linear.Loop(icp=10e-6)) <= 2.05


def test_settling_of_loop_values():
    loop = linear.Loop()
    settling = linear.settling_time(loop, 1e-9, 50e-12)
    t = np.linspace(0, 6e-6, 120001)
    error = linear.step_error(loop, t, 1e-9)
    assert np.all(np.abs(error[t > settling + 1e-9]) <= 50e-12)
    assert np.any(np.abs(error[(t > settling - 5e-9) & (t < settling)]) > 50e-12)
    assert linear.settling_time(loop, 1e-9, 100e-12) < settling


def test_bench_step_figures_second_order():
    loop, wn, zeta = second_order(r=4e3)
    wd = wn * math.sqrt(1 - zeta ** 2)
    times = np.arange(151) / loop.fref
    closed_form = 1e-9 * np.exp(-zeta * wn * times) * (np.cos(wd * times) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * times))
    final = closed_form[-20:].mean()
    deviation = np.abs(closed_form - final)
    last = np.nonzero(deviation > 50e-12)[0][-1]
    expected = times[last] + (deviation[last] - 50e-12) / (deviation[last] - deviation[last + 1]) / loop.fref

    settling, peak = linear.bench_step_figures(loop, 3e-6)
    assert settling == pytest.approx(expected, abs=20e-12)
    assert peak == pytest.approx(np.max(final - closed_form), rel=1e-3)


def test_bench_step_figures_follow_the_tail():
    loop = linear.Loop()
    long_settling, long_peak = linear.bench_step_figures(loop, 12e-6)
    assert long_settling == pytest.approx(linear.settling_time(loop), abs=20e-9)
    assert long_peak == pytest.approx(linear.peak_error(loop), rel=0.01)
    short_settling, _ = linear.bench_step_figures(loop, 3e-6)
    assert short_settling < long_settling - 10e-9
    with pytest.raises(ValueError):
        linear.bench_step_figures(loop, 0.3e-6)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [
    {"c1": -60e-12},
    {"c2": -1.5e-12},
    {"n": 0},
    {"n": 16.5},
    {"icp": 0.0},
    {"r": float("nan")},
    {"kvco": "480e6"},
    {"fpole": -8e6},
    {"delay": -1e-9},
    {"delay": "10n"},
    {"icp": float("inf")},
])
def test_garbled_loop_raises(values):
    with pytest.raises(ValueError):
        linear.Loop(**values)


def test_zero_band_raises():
    with pytest.raises(ValueError):
        linear.settling_time(linear.Loop(), 1e-9, 0.0)


# ------------------------------------------------------------------------------
# Noise transfers
# ------------------------------------------------------------------------------

def test_noise_transfers_at_their_limits():
    loop = linear.Loop(fpole=math.inf)
    low, high = np.array([1e3]), np.array([300e6])
    # vctrl noise: free oscillator above the loop, held down below it
    assert abs(linear.vctrl_noise_transfer(loop, high)[0]) == pytest.approx(loop.kvco / 300e6, rel=0.02)
    held = 2 * math.pi * loop.n * 2 * math.pi * 1e3 * (loop.c1 + loop.c2) / loop.icp
    assert abs(linear.vctrl_noise_transfer(loop, low)[0]) == pytest.approx(held, rel=1e-2)
    # pump noise: input-referred current 2 pi N / Icp in band
    assert abs(linear.pump_noise_transfer(loop, low)[0]) == pytest.approx(2 * math.pi * loop.n / loop.icp, rel=1e-3)
    assert abs(linear.pump_noise_transfer(loop, high)[0]) < 1e-2 * 2 * math.pi * loop.n / loop.icp


# ------------------------------------------------------------------------------
# Loop of a corner
# ------------------------------------------------------------------------------

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from test_params import sample_params  # noqa: E402


def test_loop_at_takes_the_corner_values():
    values = sample_params()
    loop = linear.loop_at(values, 16, 8, values["vh"])
    assert loop.icp == pytest.approx(0.5 * (19.7e-6 + 20.1e-6))
    assert loop.delay == pytest.approx(10e-9 + 350e-12)
    assert loop.fpole == 80e6 and loop.n == 16
    assert loop.kvco == pytest.approx(linear.parameters.gain(values, 8, 6, values["vh"]))


def test_bandwidth_rows_cover_every_n_at_both_edges():
    rows = linear.bandwidth_rows(sample_params())
    assert sorted({row["n"] for row in rows}) == [8, 10, 12, 14, 16]
    assert len(rows) == 10 and {row["edge"] for row in rows} == {"vl", "vh"}
    figures = linear.bandwidth_figures(rows)
    assert figures["bw_min_mhz"] * 1e6 == pytest.approx(min(row["bw_hz"] for row in rows))


@pytest.mark.parametrize("order", [1, -1])
def test_bandwidth_figures_pick_the_worst_in_either_order(order):
    rows = [{"bw_hz": 1.5e6, "peaking_db": 0.4}, {"bw_hz": 3.5e6, "peaking_db": 1.7},
            {"bw_hz": 2.0e6, "peaking_db": 0.9}][::order]
    figures = linear.bandwidth_figures(rows)
    assert figures == {"bw_min_mhz": 1.5, "bw_max_mhz": 3.5, "peaking_max_db": 1.7}


def test_a_larger_pump_current_widens_the_corner_loop():
    values = sample_params()
    wide = dict(values, icp_up_a=[2 * x for x in values["icp_up_a"]], icp_dn_a=[2 * x for x in values["icp_dn_a"]])
    narrow = linear.bandwidth_figures(linear.bandwidth_rows(values))
    widened = linear.bandwidth_figures(linear.bandwidth_rows(wide))
    assert widened["bw_min_mhz"] > 1.5 * narrow["bw_min_mhz"]


def test_empty_rows_raise():
    with pytest.raises(ValueError):
        linear.bandwidth_figures([])
