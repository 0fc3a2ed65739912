# ==============================================================================
# test_params_blocks.py -- measurements of the block decks
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402


# ------------------------------------------------------------------------------
# Filter fit
# ------------------------------------------------------------------------------

def network(f, r=16e3, c1=60e-12, c2=1.5e-12):
    s = 2j * math.pi * f
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def test_filter_fit_recovers_the_network():
    f = np.logspace(3, 9, 121)
    fit = blocks.fit_filter(f, network(f))
    assert fit["r_ohm"] == pytest.approx(16e3, rel=1e-3)
    assert fit["c1_f"] == pytest.approx(60e-12, rel=1e-3)
    assert fit["c2_f"] == pytest.approx(1.5e-12, rel=1e-2)


def test_filter_fit_tells_c1_from_c2():
    f = np.logspace(3, 9, 121)
    fit = blocks.fit_filter(f, network(f, c1=30e-12, c2=3e-12))
    assert fit["c1_f"] == pytest.approx(30e-12, rel=1e-2)
    assert fit["c2_f"] == pytest.approx(3e-12, rel=1e-2)


def test_filter_fit_rejects_another_network():
    f = np.logspace(3, 9, 121)
    s = 2j * math.pi * f
    wrong = network(f) + 5e3 / (1 + s * 1e-7)
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(f, wrong)
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(f[:3], network(f[:3]))


# ------------------------------------------------------------------------------
# Divider delay
# ------------------------------------------------------------------------------

def square(t, edges, width):
    v = np.zeros_like(t)
    for edge in edges:
        v[(t >= edge) & (t < edge + width)] = 1.8
    return v


def divider_waves(delay_q=150e-12, delay_fb=600e-12, ratio=16, period=1.25e-9):
    t = np.arange(0, 90e-9, 1e-12)
    ck_edges = np.arange(1e-9, 90e-9, period)
    ck = square(t, ck_edges, period / 2)
    q_edges = ck_edges[::2] + delay_q
    q = square(t, q_edges, period)
    fb_edges = q_edges[ratio // 2 - 1::ratio // 2] + delay_fb
    fb = square(t, fb_edges, period * 2)
    return t, ck, q, fb


def test_divider_delay_through_q_beyond_one_ck_period():
    t, ck, q, fb = divider_waves(delay_q=150e-12, delay_fb=1.1e-9)
    assert blocks.trace_delay(t, ck, q, fb, 1.8, 16) == pytest.approx(1.25e-9, abs=3e-12)


def test_divider_delay_short():
    t, ck, q, fb = divider_waves(delay_q=150e-12, delay_fb=200e-12)
    assert blocks.trace_delay(t, ck, q, fb, 1.8, 16) == pytest.approx(350e-12, abs=3e-12)


def test_divider_with_the_wrong_ratio_raises():
    t, ck, q, fb = divider_waves(ratio=12)
    with pytest.raises(blocks.BlockError):
        blocks.trace_delay(t, ck, q, fb, 1.8, 16)


# ------------------------------------------------------------------------------
# Kvco step
# ------------------------------------------------------------------------------

def stepped_edges(f0=800e6, gain=450e6, dv=0.05, pole=80e6, t_step=14e-9, stop=36e-9):
    """Edges of an oscillator whose frequency follows a one-pole step."""
    t = np.arange(0, stop, 0.1e-12)
    tau = 1 / (2 * math.pi * pole)
    freq = f0 + np.where(t > t_step, gain * dv * (1 - np.exp(-(t - t_step) / tau)), 0.0)
    phase = np.cumsum(freq) * 0.1e-12
    return t[np.nonzero(np.diff(np.floor(phase)) > 0)[0] + 1]


def test_step_figures_of_a_one_pole_oscillator():
    edges = stepped_edges()
    result = blocks.step_figures(edges, 14e-9, (6e-9, 13.5e-9), (26e-9, 36e-9), 0.05)
    assert result["f_hz"] == pytest.approx(800e6, rel=1e-3)
    assert result["gain_hz_per_v"] == pytest.approx(450e6, rel=0.01)
    assert result["pole_hz"] == pytest.approx(80e6, rel=0.1)


def test_step_figures_tell_a_slow_pole():
    fast = blocks.step_figures(stepped_edges(pole=80e6), 14e-9, (6e-9, 13.5e-9), (26e-9, 36e-9), 0.05)
    slow = blocks.step_figures(stepped_edges(pole=40e6), 14e-9, (6e-9, 13.5e-9), (30e-9, 36e-9), 0.05)
    assert slow["pole_hz"] == pytest.approx(40e6, rel=0.1)
    assert fast["pole_hz"] > 1.6 * slow["pole_hz"]


def test_step_figures_sign_of_the_gain():
    edges = stepped_edges(gain=-450e6)
    result = blocks.step_figures(edges, 14e-9, (6e-9, 13.5e-9), (26e-9, 36e-9), 0.05)
    assert result["gain_hz_per_v"] == pytest.approx(-450e6, rel=0.01)


def test_step_that_does_not_move_raises():
    with pytest.raises(blocks.BlockError):
        blocks.step_figures(stepped_edges(gain=0.0), 14e-9, (6e-9, 13.5e-9), (26e-9, 36e-9), 0.05)


# ------------------------------------------------------------------------------
# Kicks
# ------------------------------------------------------------------------------

def test_impulse_response_of_known_shifts():
    period = 1.25e-9
    kicks = [20e-9 + k * 3.1 * period for k in range(10)]
    shifts = np.array([2e-12 * math.sin(2 * math.pi * k / 10) for k in range(10)])
    edges = []
    level = 0.0
    for n in range(80):
        t = 5e-9 + n * period
        level = sum(shift for kick, shift in zip(kicks, shifts) if kick < t - 1.5 * period)
        edges.append(t + level)
    phases, measured, floor = blocks.impulse_response(np.array(edges), kicks, 4e-9, kicks[0])
    assert np.allclose(measured, shifts, atol=1e-15)
    assert floor < 1e-15
    assert np.all((phases >= 0) & (phases < 1))


# ------------------------------------------------------------------------------
# Settling and file reading
# ------------------------------------------------------------------------------

def test_settle_fraction_of_an_exponential_both_ways():
    t = np.linspace(0, 10e-6, 100001)
    tau = 1e-6
    rising = np.where(t < 1e-6, 0.0, 1 - np.exp(-(t - 1e-6) / tau))
    assert blocks.settle_fraction(t, rising, 1e-6, 0.9) == pytest.approx(tau * math.log(10), rel=1e-3)
    falling = 5 - 2 * rising
    assert blocks.settle_fraction(t, falling, 1e-6, 0.9) == pytest.approx(tau * math.log(10), rel=1e-3)
    with pytest.raises(blocks.BlockError):
        blocks.settle_fraction(t, np.ones_like(t), 1e-6, 0.9)


def test_last_entry_into_a_band():
    t = np.linspace(0, 1e-6, 10001)
    y = 0.9 + 0.25 * np.exp(-t / 100e-9)
    assert blocks.last_entry(t, y, 0.9, 0.01) == pytest.approx(100e-9 * math.log(25), rel=1e-3)
    with pytest.raises(blocks.BlockError):
        blocks.last_entry(t, 0.9 + 0.25 * np.ones_like(t), 0.9, 0.01)


def test_table_and_echoed(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency zr zi\n 1e3 1.0 2.0\n 1e4 3.0 4.0\n")
    data = blocks.table(good)
    assert list(data) == ["frequency", "zr", "zi"] and data["zi"][1] == 4.0
    for text in (" time v(a)\n 0 1 2\n", " time v(a)\n 0 x\n", ""):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(blocks.BlockError):
            blocks.table(bad)
    with pytest.raises(blocks.BlockError):
        blocks.table(tmp_path / "missing.txt")
    assert blocks.echoed("vl = 0.65\nvh = 1.15\n", ["vl", "vh"]) == {"vl": 0.65, "vh": 1.15}
    with pytest.raises(blocks.BlockError):
        blocks.echoed("vl = 0.65\n", ["vl", "vh"])


def test_settled_frequency_of_a_steady_and_a_drifting_ring():
    steady = np.arange(20) * 1.25e-9
    assert blocks.settled_frequency(steady, "steady") == pytest.approx(800e6, rel=1e-9)
    drifting = np.cumsum(1.25e-9 * (1 + 0.002 * np.arange(20)))
    with pytest.raises(blocks.BlockError):
        blocks.settled_frequency(drifting, "drifting")
    with pytest.raises(blocks.BlockError):
        blocks.settled_frequency(steady[:5], "short")


def test_step_still_moving_in_its_window_raises():
    edges = stepped_edges(pole=10e6)
    with pytest.raises(blocks.StepUnsettled):
        blocks.step_figures(edges, 14e-9, (6e-9, 13.5e-9), (26e-9, 36e-9), 0.05)


# ------------------------------------------------------------------------------
# Ring runs and their doubled length
# ------------------------------------------------------------------------------

def ring_corner(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* stand-in\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def fake_ring_simulator(monkeypatch, settled_stop):
    """Stand-in for ngspice: each level's output is a sine at 1 GHz + (vctrl - 0.9) * 400 MHz/V,
    steady in a run reaching settled_stop and rising 1% a period in a shorter one."""
    stops = []

    def simulate(run, name, lines):
        level = stop = None
        for line in lines:
            words = line.split()
            if line.startswith("alter vctl"):
                level = float(words[-1])
            elif line.startswith("tran"):
                stop = float(words[2])
                stops.append(stop)
            elif line.startswith("wrdata"):
                f = 1e9 + (level - 0.9) * 400e6
                t = np.arange(0, stop, 1 / (60 * f))
                rate = f * (1 + (0.0 if stop >= settled_stop else 0.01) * f * t)
                phase = 2 * np.pi * np.cumsum(rate) / (60 * f)
                rows = "\n".join(f"{a:.9e} {b:.6e}" for a, b in zip(t, 0.3 * np.sin(phase)))
                (pathlib.Path(run) / words[1]).write_text(" time vd\n" + rows + "\n")
        return ""

    monkeypatch.setattr(blocks, "simulate", simulate)
    return stops


def test_ring_settled_in_the_short_run(monkeypatch, tmp_path):
    ring_corner(monkeypatch, tmp_path)
    stops = fake_ring_simulator(monkeypatch, settled_stop=0.0)
    result, length = blocks.ring(tmp_path, 8, [1.15, 0.65], frequency=1e9)
    assert length == 1 and len(stops) == 2
    assert result == pytest.approx([1.1e9, 0.9e9], rel=2e-4)


def test_ring_doubled_when_the_short_run_drifts(monkeypatch, tmp_path):
    ring_corner(monkeypatch, tmp_path)
    stops = fake_ring_simulator(monkeypatch, settled_stop=20e-9)
    result, length = blocks.ring(tmp_path, 8, [0.65, 1.15], frequency=1e9)
    assert length == 2 and len(stops) == 4
    assert stops[2] == pytest.approx(2 * stops[0]) and stops[2] > 20e-9 > stops[0]
    assert result == pytest.approx([0.9e9, 1.1e9], rel=2e-4)


def test_ring_starts_at_the_doubled_run(monkeypatch, tmp_path):
    ring_corner(monkeypatch, tmp_path)
    stops = fake_ring_simulator(monkeypatch, settled_stop=20e-9)
    result, length = blocks.ring(tmp_path, 8, [0.9], frequency=1e9, lengths=(2,))
    assert length == 2 and len(stops) == 1 and stops[0] > 20e-9
    assert result == pytest.approx([1e9], rel=2e-4)


def test_ring_that_never_settles_or_bad_lengths_raise(monkeypatch, tmp_path):
    ring_corner(monkeypatch, tmp_path)
    fake_ring_simulator(monkeypatch, settled_stop=1.0)
    with pytest.raises(blocks.RingUnsettled):
        blocks.ring(tmp_path, 8, [0.9], frequency=1e9)
    with pytest.raises(blocks.RingUnsettled):
        blocks.ring(tmp_path, 8, [0.9], frequency=1e9, lengths=(2,))
    for lengths in ((), (3,), (1, 4)):
        with pytest.raises(blocks.BlockError):
            blocks.ring(tmp_path, 8, [0.9], frequency=1e9, lengths=lengths)


# ------------------------------------------------------------------------------
# ngspice log failures
# ------------------------------------------------------------------------------

def test_solver_failures_inside_and_outside_source_stepping():
    completed = ("Note: Starting source stepping\nWarning: singular matrix:  check node xd2s.gate_b\n\n"
                 "Note: Source stepping completed\n")
    assert blocks.solver_failures("No. of Data Rows : 682\n" + completed) == []
    assert blocks.solver_failures("Note: Starting dynamic gmin stepping\n"
                                  "Warning: Dynamic gmin stepping failed\n") == []
    # a failed stepping, a singular matrix in the transient or a later stepping's failure all count
    failed = ("Note: Starting source stepping\nWarning: singular matrix:  check node a\n"
              "Warning: source stepping failed\n")
    assert blocks.solver_failures(failed)
    assert blocks.solver_failures(failed + completed)
    assert blocks.solver_failures(completed + "Warning: singular matrix:  check node b\n")
    assert blocks.solver_failures(completed + "doAnalyses: TRAN:  Timestep too small\n")
    # the warning with which gmin stepping hands over counts only if the source stepping fails
    handover = "Warning: singular matrix:  check node xbias.por\n\n"
    assert blocks.solver_failures("No. of Data Rows : 2112\n" + handover + completed) == []
    assert blocks.solver_failures(handover + failed)
    assert blocks.solver_failures(handover + "Note: Simulation executed\n" + completed)
