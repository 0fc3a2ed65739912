# ==============================================================================
# test_supply_sweep.py -- time error after a supply step, and the step deck
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from scivane import psr

ROOT   = Path(__file__).resolve().parents[1]
F0     = 800e6
BEFORE = 25e-9
STEP   = 50e-9
STOP   = 250e-9


def quiet(cycles=240):
    return (np.arange(cycles) + 2) / F0


def stepped(shift=0.0, jump=0.0, bump=None):
    """Quiet edges that after STEP run at F0 (1 + shift), are delayed by jump
    and carry bump(t) on top."""
    edges = quiet()
    after = edges >= STEP
    edges[after] = STEP + (edges[after] - STEP) / (1 + shift) + jump
    if bump is not None:
        edges[after] += bump(edges[after])
    return edges


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_frequency_step_gives_its_shift_and_growing_error():
    result = psr.step_error(stepped(shift=1e-3), quiet(), BEFORE, STEP, STOP)
    assert result["shift"] == pytest.approx(1e-3, rel=1e-3)
    assert result["shift_third_quarter"] == pytest.approx(1e-3, rel=1e-3)
    assert result["shift_last_quarter"] == pytest.approx(1e-3, rel=1e-3)
    assert result["peak"] == pytest.approx(-1e-3 / 1.001 * (STOP - STEP), rel=0.01)
    assert result["pp"] < 0.01e-12
    assert result["before_pp"] == 0.0
    assert result["frequency"] == pytest.approx(F0, rel=1e-6)


def test_slower_run_gives_negative_shift_and_late_edges():
    result = psr.step_error(stepped(shift=-2e-3), quiet(), BEFORE, STEP, STOP)
    assert result["shift"] == pytest.approx(-2e-3, rel=1e-3)
    assert result["peak"] > 0


def test_twice_the_shift_gives_twice_the_figures():
    single = psr.step_error(stepped(shift=1e-3), quiet(), BEFORE, STEP, STOP)
    double = psr.step_error(stepped(shift=2e-3), quiet(), BEFORE, STEP, STOP)
    assert double["shift"] / single["shift"] == pytest.approx(2.0, rel=0.01)
    assert double["peak"] / single["peak"] == pytest.approx(2.0, rel=0.01)


def test_phase_jump_is_a_peak_error_and_no_tie():
    result = psr.step_error(stepped(jump=10e-12), quiet(), BEFORE, STEP, STOP)
    assert result["peak"] == pytest.approx(10e-12, rel=1e-6)
    assert result["pp"] < 0.01e-12
    assert result["shift"] == pytest.approx(0.0, abs=1e-9)


def test_cosine_over_the_window_gives_twice_its_amplitude():
    # even about the window's middle with no mean there, so the line takes none
    middle, span = 0.5 * (STEP + STOP), STOP - STEP

    def bump(t, amplitude):
        return amplitude * np.cos(2 * np.pi * (t - middle) / span)

    single = psr.step_error(stepped(bump=lambda t: bump(t, 5e-12)), quiet(), BEFORE, STEP, STOP)
    double = psr.step_error(stepped(bump=lambda t: bump(t, 10e-12)), quiet(), BEFORE, STEP, STOP)
    assert single["pp"] == pytest.approx(10e-12, rel=0.01)
    assert double["pp"] == pytest.approx(20e-12, rel=0.01)


def test_peak_is_the_larger_excursion_in_both_orders():
    def pulses(first, second):
        def bump(t):
            return first * np.exp(-((t - 80e-9) / 5e-9) ** 2) + second * np.exp(-((t - 180e-9) / 5e-9) ** 2)
        return bump

    result = psr.step_error(stepped(bump=pulses(10e-12, -20e-12)), quiet(), BEFORE, STEP, STOP)
    assert result["peak"] == pytest.approx(-20e-12, rel=0.01)
    result = psr.step_error(stepped(bump=pulses(20e-12, -10e-12)), quiet(), BEFORE, STEP, STOP)
    assert result["peak"] == pytest.approx(20e-12, rel=0.01)


def test_shift_still_settling_shows_in_the_quarters():
    # frequency offset decaying to half its start with a 50 ns time constant
    def bump(t):
        tau, start = 50e-9, 2e-3
        return -0.5 * start * tau * (1 - np.exp(-(t - STEP) / tau))

    result = psr.step_error(stepped(shift=1e-3, bump=bump), quiet(), BEFORE, STEP, STOP)
    assert result["shift_third_quarter"] > result["shift_last_quarter"] > 1e-3
    assert result["shift"] == pytest.approx(1e-3, rel=0.1)


def test_offset_before_the_step_is_taken_out():
    edges = stepped(shift=1e-3) + 3e-12
    result = psr.step_error(edges, quiet(), BEFORE, STEP, STOP)
    assert result["peak"] == pytest.approx(-1e-3 / 1.001 * (STOP - STEP), rel=0.01)
    assert result["before_pp"] == pytest.approx(0.0, abs=1e-18)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_missing_edge_fails():
    edges = np.delete(stepped(shift=1e-3), 100)
    with pytest.raises(ValueError):
        psr.step_error(edges, quiet(), BEFORE, STEP, STOP)


def test_garbled_edges_fail():
    edges = stepped(shift=1e-3)
    edges[50] = np.nan
    with pytest.raises(ValueError):
        psr.step_error(edges, quiet(), BEFORE, STEP, STOP)
    with pytest.raises(ValueError):
        psr.step_error(edges[::-1], quiet(), BEFORE, STEP, STOP)
    with pytest.raises(ValueError):
        psr.step_error([], quiet(), BEFORE, STEP, STOP)


def test_run_ending_before_the_window_fails():
    edges = stepped(shift=1e-3)
    with pytest.raises(ValueError):
        psr.step_error(edges[edges < 150e-9], quiet(), BEFORE, STEP, STOP)


def test_window_not_around_the_step_fails():
    with pytest.raises(ValueError):
        psr.step_error(stepped(), quiet(), STEP, STEP, STOP)
    with pytest.raises(ValueError):
        psr.step_error(stepped(), quiet(), BEFORE, STOP, STEP)
    with pytest.raises(ValueError):
        psr.step_error(stepped(), quiet(), STEP - 2e-9, STEP, STOP)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@pytest.fixture
def bench_module():
    spec = importlib.util.spec_from_file_location("psr_bench", ROOT / "benches" / "psr.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def bench(bench_module, tmp_path):
    return bench_module.Bench({"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8",
                               "SIGNOFF_CORNER": "tt"})


def test_step_deck_steps_every_domain_and_no_tone(bench_module, bench):
    every = tuple(bench_module.DOMAINS)
    lines = bench.ripple("step", 4, 0.86, every, step=(50e-9, 0.05, 1e-9), tstop=250e-9)
    sources = [line for line in lines if line.startswith("vsup_")]
    assert len(sources) == len(every)
    assert all("pwl(0 1.8 5.00000e-08 1.8 5.10000e-08 1.8500)" in line for line in sources)
    assert not any("sin(" in line for line in lines)
    assert any(line.startswith(".tran") and " 2.50000e-07 " in line for line in lines)


def test_tone_deck_runs_four_periods_of_its_own_tone(bench_module, bench):
    every = tuple(bench_module.DOMAINS)
    lines = bench.ripple("tone2", 4, 0.86, every, tone=2e6)
    assert all("sin(1.8 0.01 2.000000e+06 0 0 0)" in line for line in lines if line.startswith("vsup_"))
    tstop = bench_module.SETTLE + 4 / 2e6 + 3 / bench_module.TARGET
    assert any(line.startswith(".tran") and f" {tstop:.5e} " in line for line in lines)
