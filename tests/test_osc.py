# ==============================================================================
# test_osc.py -- known answers of the osc bench's figure code
# ==============================================================================

import importlib.util
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def load():
    spec = importlib.util.spec_from_file_location("osc_bench", ROOT / "benches" / "osc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


osc = load()
VOLTS = {"vl": 0.65, "vmid": 0.90, "vh": 1.15}


def point(low, mid, high):
    return {"vl": low, "vmid": mid, "vh": high}


def ladder(top, ratio, count):
    """count bands from top down, each ratio slower, spanning +-15% about vmid."""
    return {band: point(0.85 * top * ratio ** band, top * ratio ** band, 1.15 * top * ratio ** band)
            for band in range(count)}


# ------------------------------------------------------------------------------
# Overlap, gain and fine step
# ------------------------------------------------------------------------------

def test_overlap_is_shared_range_over_larger_span_in_both_orders():
    fast, slow = point(110, 125, 140), point(100, 110, 120)
    assert osc.overlap_pct(fast, slow) == pytest.approx(100 / 3)
    assert osc.overlap_pct(slow, fast) == pytest.approx(100 / 3)


def test_bands_that_do_not_meet_overlap_zero():
    assert osc.overlap_pct(point(130, 140, 150), point(100, 110, 120)) == 0.0


def test_band_with_reversed_span_fails():
    with pytest.raises(ValueError):
        osc.overlap_pct(point(120, 110, 100), point(100, 110, 120))


def test_relative_gain_of_a_known_band():
    # +-15% over 0.5 V is 0.6 /V, half of that over twice the window
    assert osc.gain_rel(point(85, 100, 115), VOLTS) == pytest.approx(0.6)
    assert osc.gain_rel(point(85, 100, 115), {"vl": 0.4, "vh": 1.4}) == pytest.approx(0.3)


def test_fine_step_is_per_unit_and_negative_for_more_units():
    assert osc.fine_step_rel(100.0, 100.0 * 0.98 ** 12) == pytest.approx(-0.02)
    assert osc.fine_step_rel(100.0 * 0.98 ** 12, 100.0) == pytest.approx(1 / 0.98 - 1)
    with pytest.raises(ValueError):
        osc.fine_step_rel(0.0, 100.0)


# ------------------------------------------------------------------------------
# Range and overlap figures
# ------------------------------------------------------------------------------

def test_figures_of_a_known_ladder():
    got = osc.figures(ladder(1000e6, 0.95, 32))
    assert got["f_high_mhz"] == pytest.approx(1150.0)
    assert got["f_low_mhz"] == pytest.approx(850.0 * 0.95 ** 31)
    # adjacent bands 5% apart, each +-15% about its vmid
    assert got["overlap_min_pct"] == pytest.approx(100 * (1.15 * 0.95 - 0.85) / 0.30)


@pytest.mark.parametrize("where", [0, 30])
def test_figures_pick_the_extremes_wherever_they_lie(where):
    points = ladder(1000e6, 0.95, 32)
    other = 30 if where == 0 else 0
    # a band that runs past band 0 at vh, and one that runs below band 31 at vl
    points[where] = dict(points[where], vh=1300e6)
    points[other + 1] = dict(points[other + 1], vl=100e6)
    got = osc.figures(points)
    assert got["f_high_mhz"] == pytest.approx(1300.0)
    assert got["f_low_mhz"] == pytest.approx(100.0)


@pytest.mark.parametrize("pair", [(3, 4), (27, 28)])
def test_overlap_is_the_smallest_pair(pair):
    points = ladder(1000e6, 0.95, 32)
    fast, slow = pair
    # the slower band pushed down until it shares a tenth of its span
    span = points[slow]["vh"] - points[slow]["vl"]
    shift = points[slow]["vh"] - (points[fast]["vl"] + 0.1 * span)
    points[slow] = {level: value - shift for level, value in points[slow].items()}
    got = osc.figures(points)
    larger = max(points[fast]["vh"] - points[fast]["vl"], span)
    assert got["overlap_min_pct"] == pytest.approx(100 * 0.1 * span / larger)


def test_missing_band_or_level_fails():
    points = ladder(1000e6, 0.95, 32)
    del points[17]
    with pytest.raises(ValueError):
        osc.figures(points)
    points = ladder(1000e6, 0.95, 32)
    del points[2]["vh"]
    with pytest.raises(ValueError):
        osc.figures(points)
    points = ladder(1000e6, 0.95, 32)
    points[3]["vl"] = float("nan")
    with pytest.raises(ValueError):
        osc.figures(points)


def test_partial_run_fails():
    with pytest.raises(ValueError):
        osc.figures(ladder(1200e6, 0.93, 4))


# ------------------------------------------------------------------------------
# Windows and frequencies
# ------------------------------------------------------------------------------

def test_window_frequency_of_known_edges():
    edges = np.arange(0.0, 20e-9, 1e-9)
    frequency, drift = osc.window_frequency(edges, 4.5e-9, 9.5e-9)
    assert frequency == pytest.approx(1e9)
    assert drift == pytest.approx(0.0, abs=1e-12)


def test_drift_sign_follows_lengthening_periods():
    edges = np.cumsum([1e-9, 1.0e-9, 1.1e-9, 1.2e-9])
    _, drift = osc.window_frequency(edges, 1.5e-9, 10e-9)
    assert drift == pytest.approx(0.2 / (3.3 / 3))
    _, drift = osc.window_frequency(edges[::-1] * -1 + edges[-1], 1.0e-9, 10e-9)
    assert drift < -0.15


def test_window_with_too_few_edges_fails():
    with pytest.raises(osc.ShortWindow):
        osc.window_frequency(np.array([1e-9, 2e-9, 3e-9]), 2.5e-9, 3.5e-9)


def test_window_with_no_edge_before_it_fails():
    with pytest.raises(osc.ShortWindow):
        osc.window_frequency(np.array([1e-9, 2e-9, 3e-9]), 0.5e-9, 3.5e-9)


def test_edges_out_of_order_fail():
    with pytest.raises(osc.BenchError):
        osc.window_frequency(np.array([1e-9, 3e-9, 2e-9, 4e-9]), 1.5e-9, 5e-9)


def test_segment_starts_after_three_periods_or_the_minimum():
    period = osc.period_estimate(16, "vl", 1.0)
    band, level, start, measure_from, end = osc.segment(16, "vl", 1.0)
    assert (band, level, start) == (16, "vl", 0.0)
    assert measure_from == pytest.approx(osc.START_PERIODS * period)
    assert end - measure_from == pytest.approx(osc.SLACK * (osc.PERIODS + 1) * period)
    # band 0 at vh at ff: three periods are under the minimum start
    fast = osc.segment(0, "vh", osc.SPEED["ff"])
    assert 3 * osc.period_estimate(0, "vh", osc.SPEED["ff"]) < osc.START_MIN
    assert fast[3] == pytest.approx(osc.START_MIN)


def test_second_try_lengthens_start_and_window():
    first = osc.segment(5, "vmid", 1.0)
    second = osc.segment(5, "vmid", 1.0, osc.RETRY, osc.LINGER)
    assert second[3] == pytest.approx(osc.LINGER * first[3])
    assert (second[4] - second[3]) / (first[4] - first[3]) == pytest.approx(osc.RETRY / osc.SLACK)


def consecutive(pairs, speed=1.0):
    """Segments laid one after another, for waveforms with several windows."""
    segments, t = [], 0.0
    for band, level in pairs:
        _, _, _, start, end = osc.segment(band, level, speed)
        segments.append((band, level, t, t + start, t + end))
        t += end
    return segments


def waveform(segments, frequencies, vdd=1.8, step=5e-12, drop=None):
    """Ring pair and clk_out whose frequency in each segment is known; drop
    removes clk_out's edges from one segment."""
    t = np.arange(0.0, segments[-1][4], step)
    rate = np.zeros_like(t)
    for (band, level, start, _, end), frequency in zip(segments, frequencies):
        rate[(t >= start) & (t < end)] = frequency
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(rate[1:] * np.diff(t))))
    clock = vdd * (np.sin(phase - 0.3) > 0)
    if drop is not None:
        start, end = segments[drop][3], segments[drop][4]
        clock[(t >= start) & (t < end)] = 0.0
    return {"time": t, "v(o3p)": 1.6 + 0.1 * np.sin(phase), "v(o3n)": 1.6 - 0.1 * np.sin(phase),
            "v(clk_out)": clock}


def test_frequencies_of_a_known_waveform():
    segments = consecutive([(0, "vl"), (1, "vl"), (1, "vh"), (0, "vh")])
    known = [2.5e9, 2.25e9, 3.0e9, 3.25e9]
    got = osc.frequencies(waveform(segments, known), segments, 1.8)
    for (band, level, *_), frequency in zip(segments, known):
        assert got[(band, level)][0] == pytest.approx(frequency, rel=1e-3)


def test_clock_that_stops_fails():
    segments = consecutive([(0, "vl"), (1, "vl"), (1, "vh"), (0, "vh")])
    with pytest.raises(osc.BenchError):
        osc.frequencies(waveform(segments, [2.5e9, 2.25e9, 3.0e9, 3.25e9], drop=2), segments, 1.8)


def test_missing_vector_fails():
    segments = [osc.segment(0, "vl", 1.0)]
    data = waveform(segments, [2.5e9])
    del data["v(clk_out)"]
    with pytest.raises(osc.BenchError):
        osc.frequencies(data, segments, 1.8)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "b00.txt"
    path.write_text("time v(o3p) v(o3n) v(clk_out)\n0 1.6 1.6 0\n1e-12 1.6 oops 0\n")
    with pytest.raises(ValueError):
        osc.measure.read_wrdata(path)


def try_segments(attempt, band=1):
    """The one segment of band at vl as run_point lays it out on its first or second try."""
    retry = () if attempt == 1 else (osc.RETRY, osc.LINGER)
    return [osc.segment(band, "vl", 1.0, *retry)]


ENV = {"SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}


def test_short_window_is_run_once_more_then_fails(monkeypatch, tmp_path):
    calls = []

    def fake_ngspice(run, name, text):
        calls.append(name)
        segments = try_segments(len(calls))
        # twice the estimated period: too slow for the first window only
        return waveform(segments, [1 / (2.0 * osc.period_estimate(1, "vl", 1.0))])

    monkeypatch.setattr(osc, "ngspice", fake_ngspice)
    monkeypatch.setattr(osc, "deck", lambda *args: "")
    got = osc.run_point(tmp_path, ENV, "b01_vl", 6, 1, "vl", {})
    assert len(calls) == 2
    assert got[0] == pytest.approx(1 / (2.0 * osc.period_estimate(1, "vl", 1.0)), rel=1e-3)

    def slow_ngspice(run, name, text):
        calls.append(name)
        return waveform(try_segments(len(calls)), [0.1e9])

    calls.clear()
    monkeypatch.setattr(osc, "ngspice", slow_ngspice)
    with pytest.raises(osc.ShortWindow):
        osc.run_point(tmp_path, ENV, "b01_vl", 6, 1, "vl", {})
    assert len(calls) == 2


def test_unsettled_window_is_run_once_more_with_a_longer_start(monkeypatch, tmp_path):
    calls = []

    def fake_ngspice(run, name, text):
        calls.append(name)
        band, level, start, measure_from, end = try_segments(len(calls))[0]
        # the frequency settles just after the first try's window opens
        late = osc.segment(1, "vl", 1.0)[3] + 0.5 * osc.period_estimate(1, "vl", 1.0)
        return waveform([(1, "vl", 0.0, late, late), (1, "vl", late, late, end)], [2.5e9, 2.25e9])

    monkeypatch.setattr(osc, "ngspice", fake_ngspice)
    monkeypatch.setattr(osc, "deck", lambda *args: "")
    got = osc.run_point(tmp_path, ENV, "b01_vl", 6, 1, "vl", {})
    assert len(calls) == 2
    assert got[0] == pytest.approx(2.25e9, rel=1e-3)

    calls.clear()
    with pytest.raises(osc.Unsettled):
        osc.frequencies(fake_ngspice(None, "b01_vl", ""), try_segments(1), 1.8)


def test_seed_state_drops_the_kicked_nodes_and_needs_the_ring(monkeypatch, tmp_path):
    vectors = [("time", "time"), ("v(vctrl)", "voltage"), ("v(o3p)", "voltage"), ("v(o3n)", "voltage"),
               ("v(clk_out)", "voltage"), ("v(o1p)", "voltage"), ("v(xcore.en4)", "voltage"),
               ("v(xd2s.amp_p)", "voltage"), ("v(xd2s.amp_n)", "voltage"), ("i(vdd)", "current")]
    values = [0.0, 0.9, 1.5, 1.4, 1.8, 1.8, 1.7, 1.8, 1.3, -1e-3]
    monkeypatch.setattr(osc, "ngspice", lambda run, name, text: (vectors, [values]))
    monkeypatch.setattr(osc, "deck", lambda *args, **kwargs: "")
    state = osc.seed_state(tmp_path, ENV)
    # the d2s pair outputs at their mean, 1.8 and 1.3 V read
    assert state == {"vctrl": 0.9, "o3p": 1.5, "o3n": 1.4, "clk_out": 1.8, "xcore.en4": 1.7,
                     "xd2s.amp_p": 1.55, "xd2s.amp_n": 1.55}
    no_pair = [k for k, v in enumerate(vectors) if v[0] != "v(xd2s.amp_n)"]
    monkeypatch.setattr(osc, "ngspice", lambda run, name, text: ([vectors[k] for k in no_pair],
                                                                 [[values[k] for k in no_pair]]))
    with pytest.raises(osc.BenchError):
        osc.seed_state(tmp_path, ENV)
    monkeypatch.setattr(osc, "ngspice", lambda run, name, text: (vectors[:2], [values[:2]]))
    with pytest.raises(osc.BenchError):
        osc.seed_state(tmp_path, ENV)


def test_deck_guides_the_search_only_where_asked():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.8",
           "SIGNOFF_CORNER": "tt"}
    segments = [osc.segment(3, "vl", 1.0)]
    plain = osc.deck("b03_vl", env, 6, segments, 1e-11)
    guided = osc.deck("b03_vl", env, 6, segments, 1e-11, {"vbn": 0.61, "xcore.en0": 1.8})
    assert ".nodeset" not in plain
    held = osc.deck("b03_vl", env, 6, segments, 1e-11, {"vbn": 0.61, "xd2s.amp_p": 1.55,
                                                        "xd2s.amp_n": 1.55})
    assert ".ic v(o1p)=1.8 v(o1n)=1.3 v(xd2s.amp_p)=1.55 v(xd2s.amp_n)=1.55" in held
    assert ".nodeset v(vbn)=0.61\n" in held
    assert ".nodeset v(vbn)=0.61 v(xcore.en0)=1.8" in guided
    # band 3 sets bits 0 and 1 (inverted at the sources)
    assert "vsrc_c0 c0_n 0 pwl(0 0.0000)" in plain and "vsrc_c2 c2_n 0 pwl(0 1.8000)" in plain
    assert "vctl vctrl 0 pwl(0 0.6500)" in plain
