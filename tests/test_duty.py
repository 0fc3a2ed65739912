# ==============================================================================
# test_duty.py -- known-answer tests of the duty measurement
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("duty_measure", ROOT / "benches" / "duty_measure.py")
duty_measure = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(duty_measure)


# ------------------------------------------------------------------------------
# Signals with known answers
# ------------------------------------------------------------------------------

def pulses(segments, vdd=1.8, step=1e-12, edge=40e-12):
    """Trapezoid clock from (frequency, duty, duration) segments, first rise at 100 ps.

    Each edge is a linear ramp of the given 0 to 100% time, so the crossings at
    vdd/2 lie exactly on the ideal edge times."""
    times, start = [], 100e-12
    for frequency, duty, duration in segments:
        period = 1 / frequency
        count = int(round(duration / period))
        for k in range(count):
            times.append((start + k * period, start + k * period + duty * period))
        start += count * period
    t = np.arange(0.0, start + 1e-9, step)
    v = np.zeros_like(t)
    for rise, fall in times:
        up = np.clip((t - rise) / edge + 0.5, 0, 1)
        down = np.clip((t - fall) / edge + 0.5, 0, 1)
        v += up - down
    return t, vdd * v


def data(t, v, ring=None, vdd=1.8, ibuf=-200e-6, igate=-400e-6):
    """Bench vectors with the ring's o3p - o3n following clk_out unless given."""
    ring = v if ring is None else ring
    return {"time": t, "v(vdd)": np.full_like(t, vdd), "v(clk_out)": v,
            "v(o3p)": vdd - 0.2 + 0.1 * (ring / vdd - 0.5), "v(o3n)": vdd - 0.2 - 0.1 * (ring / vdd - 0.5),
            "i(vbuf)": np.full_like(t, ibuf), "i(vgate)": np.full_like(t, igate)}


WINDOWS = [(800e6, 2e-9, 3), (400e6, 12.5e-9, 3)]


def two_rates(high_duty, low_duty):
    return pulses([(800e6, high_duty, 10e-9), (400e6, low_duty, 12.5e-9)])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_duty_of_a_known_clock():
    t, v = pulses([(800e6, 0.30, 10e-9)])
    duties, start, end = duty_measure.period_duties(t, v, 0.9, 2e-9, 4, 1 / 800e6)
    assert duties == pytest.approx([0.30] * 4, abs=2e-4)
    assert start == pytest.approx(100e-12 + 2 / 800e6, abs=1e-13)
    assert end - start == pytest.approx(4 / 800e6, rel=1e-9)


def test_inverted_clock_reads_the_complement():
    t, v = pulses([(800e6, 0.30, 10e-9)])
    duties, _, _ = duty_measure.period_duties(t, 1.8 - v, 0.9, 2e-9, 4, 1 / 800e6)
    assert duties == pytest.approx([0.70] * 4, abs=2e-4)


def test_high_share_of_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.8, 1.8, 0.0])
    assert duty_measure.high_fraction(t, v, 0.9, 0.0, 3.0) == pytest.approx(2.0 / 3.0)
    assert duty_measure.high_fraction(t, v, 0.9, 0.25, 0.75) == pytest.approx(0.5)
    assert duty_measure.high_fraction(t, v, 0.9, 2.5, 3.0) == pytest.approx(0.0)


def test_smallest_and_largest_in_both_orders():
    for high, low in ((0.46, 0.53), (0.53, 0.46)):
        t, v = two_rates(high, low)
        result = duty_measure.figures(data(t, v), WINDOWS)
        assert result["duty_min_pct"] == pytest.approx(46.0, abs=0.05)
        assert result["duty_max_pct"] == pytest.approx(53.0, abs=0.05)
        assert result["duty_f_800_mhz"] == pytest.approx(800.0, rel=1e-3)
        assert result["duty_f_400_mhz"] == pytest.approx(400.0, rel=1e-3)


def test_power_from_the_supply_currents_of_the_first_window():
    t, v = two_rates(0.5, 0.5)
    result = duty_measure.figures(data(t, v, ibuf=-200e-6, igate=-400e-6), WINDOWS)
    assert result["duty_d2s_power_uw"] == pytest.approx(360.0, rel=1e-6)
    assert result["duty_gate_power_uw"] == pytest.approx(720.0, rel=1e-6)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_too_few_periods_fail():
    t, v = pulses([(800e6, 0.5, 3e-9)])
    with pytest.raises(ValueError, match="run ends"):
        duty_measure.period_duties(t, v, 0.9, 0.0, 8, 1 / 800e6)


def test_a_stuck_output_reads_as_no_duty_or_all_duty():
    t, ring = two_rates(0.5, 0.5)
    low = duty_measure.figures(data(t, np.zeros_like(t), ring=ring), WINDOWS)
    assert low["duty_min_pct"] == 0.0 and low["duty_max_pct"] == 0.0
    high = duty_measure.figures(data(t, np.full_like(t, 1.8), ring=ring), WINDOWS)
    assert high["duty_min_pct"] == 100.0 and high["duty_max_pct"] == 100.0


def test_a_dropped_pulse_reads_as_a_low_duty():
    t, ring = two_rates(0.5, 0.5)
    t_half, v_half = pulses([(400e6, 0.25, 12.5e-9)])
    halved = np.interp(t, t_half, v_half, right=0.0)
    result = duty_measure.figures(data(t, halved, ring=ring), WINDOWS[:1])
    assert result["duty_min_pct"] == pytest.approx(25.0, abs=0.05)
    assert result["duty_max_pct"] == pytest.approx(25.0, abs=0.05)
    assert result["duty_f_800_mhz"] == pytest.approx(800.0, rel=1e-3)


def test_a_runt_pulse_under_the_level_merges_two_periods():
    t, v = pulses([(800e6, 0.5, 10e-9)])
    period = 1 / 800e6
    runt = np.where((t > 100e-12 + 2.9 * period) & (t < 100e-12 + 3.9 * period), np.minimum(v, 0.8), v)
    duties, start, end = duty_measure.period_duties(t, runt, 0.9, 2e-9, 4, period)
    assert duties == pytest.approx([0.25, 0.5, 0.5], abs=2e-4)
    assert end - start == pytest.approx(4 * period, rel=1e-6)


def test_a_clock_that_stops_is_judged_over_the_periods_left():
    t, v = pulses([(800e6, 0.5, 10e-9)])
    period = 1 / 800e6
    low = np.where(t > 100e-12 + 3.75 * period, 0.0, v)
    duties, start, end = duty_measure.period_duties(t, low, 0.9, 2e-9, 4, period)
    assert duties == pytest.approx([0.5, 0.5 / 3], abs=2e-4)
    assert end - start == pytest.approx(4 * period, rel=1e-6)

    # the step to the stuck level is a last rise
    high = np.where(t > 100e-12 + 3.75 * period, 1.8, v)
    duties, start, end = duty_measure.period_duties(t, high, 0.9, 2e-9, 4, period)
    assert duties == pytest.approx([0.5, 0.5 / 0.75, 1.0], abs=2e-4)


def test_wrong_ring_frequency_fails():
    t, v = pulses([(800e6, 0.5, 10e-9), (600e6, 0.5, 12.5e-9)])
    with pytest.raises(ValueError, match="MHz in the window for 400 MHz"):
        duty_measure.figures(data(t, v), WINDOWS)


def test_missing_and_garbled_window_files_fail(tmp_path):
    with pytest.raises(ValueError, match="no window file"):
        duty_measure.read_windows(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("window 800e6 10e-9\n")
    with pytest.raises(ValueError, match="unparsed"):
        duty_measure.read_windows(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError, match="no windows"):
        duty_measure.read_windows(empty)


def test_window_file_as_the_deck_writes_it(tmp_path):
    path = tmp_path / "duty_windows.txt"
    path.write_text("window 800e6 4e-9 3 duty_800.txt\nwindow 400e6 6.0E-09 3 duty_400.txt\n")
    assert duty_measure.read_windows(path) == [(800e6, 4e-9, 3, "duty_800.txt"),
                                               (400e6, 6e-9, 3, "duty_400.txt")]
    # the former form with no waveform file, and a file outside the folder
    path.write_text("window 800e6 10e-9 3\n")
    with pytest.raises(ValueError, match="unparsed"):
        duty_measure.read_windows(path)
    path.write_text("window 800e6 10e-9 3 ../duty.txt\n")
    with pytest.raises(ValueError, match="unparsed"):
        duty_measure.read_windows(path)


def write_wrdata(path, vectors):
    names = ["time"] + [name for name in vectors if name != "time"]
    rows = np.column_stack([vectors[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows))


def test_each_window_from_its_own_run_in_both_orders(tmp_path):
    for high, low in ((0.46, 0.53), (0.53, 0.46)):
        t_hi, v_hi = pulses([(800e6, high, 10e-9)])
        t_lo, v_lo = pulses([(400e6, low, 15e-9)])
        write_wrdata(tmp_path / "duty_800.txt", data(t_hi, v_hi, ibuf=-100e-6))
        write_wrdata(tmp_path / "duty_400.txt", data(t_lo, v_lo, ibuf=-300e-6))
        windows = [(800e6, 2e-9, 3, "duty_800.txt"), (400e6, 4e-9, 3, "duty_400.txt")]
        result = duty_measure.window_figures(tmp_path, windows)
        assert result["duty_min_pct"] == pytest.approx(46.0, abs=0.05)
        assert result["duty_max_pct"] == pytest.approx(53.0, abs=0.05)
        assert result["duty_f_800_mhz"] == pytest.approx(800.0, rel=1e-3)
        assert result["duty_f_400_mhz"] == pytest.approx(400.0, rel=1e-3)
        # the power of the first window's run, 1.8 V at 100 uA
        assert result["duty_d2s_power_uw"] == pytest.approx(180.0, rel=1e-6)
    # a missing run and a run with no clk_out fail
    with pytest.raises(ValueError, match="no such waveform"):
        duty_measure.window_figures(tmp_path, [(800e6, 2e-9, 3, "none.txt")])
    vectors = data(t_hi, v_hi)
    del vectors["v(clk_out)"]
    write_wrdata(tmp_path / "bare.txt", vectors)
    with pytest.raises(ValueError, match="no v\\(clk_out\\)"):
        duty_measure.window_figures(tmp_path, [(800e6, 2e-9, 3, "bare.txt")])


def test_two_windows_at_one_frequency_fail():
    part = {"duty_min_pct": 49.0, "duty_max_pct": 50.0, "duty_f_800_mhz": 800.0}
    with pytest.raises(ValueError, match="two windows"):
        duty_measure.combined([part, dict(part)])
    with pytest.raises(ValueError, match="no windows"):
        duty_measure.combined([])


def test_a_first_rise_over_a_period_late_is_judged_from_t0():
    # stuck low for 4.6 periods after t0, then a 50% clock: the first span, t0 to
    # the first rise, is all low, and the run ends before 3 periods from that rise
    period = 1 / 800e6
    t, v = pulses([(800e6, 0.5, 12e-9)])
    late = np.where(t < 100e-12 + 4.6 * period, 0.0, v)
    keep = t <= 2e-9 + 5.0 * period
    duties, start, end = duty_measure.period_duties(t[keep], late[keep], 0.9, 2e-9, 3, period)
    assert start == pytest.approx(2e-9)
    assert duties[0] < 0.05
    assert end <= t[keep][-1]


def test_a_first_rise_within_a_period_starts_the_spans():
    t, v = pulses([(800e6, 0.5, 10e-9)])
    period = 1 / 800e6
    late = np.where(t < 100e-12 + 3.9 * period, 0.0, v)
    # t0 0.62 period before the first rise
    duties, start, end = duty_measure.period_duties(t, late, 0.9, 4.2e-9, 3, period)
    assert duties == pytest.approx([0.5, 0.5, 0.5], abs=2e-4)
    assert start == pytest.approx(100e-12 + 4 * period, abs=1e-13)
    # t0 2.4 periods before it: the pulses dropped since t0 read as low spans
    duties, start, end = duty_measure.period_duties(t, late, 0.9, 2e-9, 3, period)
    assert start == pytest.approx(2e-9)
    assert duties.min() < 0.05
