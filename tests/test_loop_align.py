# ==============================================================================
# test_loop_align.py -- known answers of the loop bench's preset search step
# ==============================================================================

import importlib.util
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def loop():
    names = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
             "SIGNOFF_DIR": "/nonexistent", "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}
    saved = {name: os.environ.get(name) for name in names}
    os.environ.update(names)
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
    return module


TARGET = 800e6


def test_first_step_uses_the_block_gain(loop):
    # 20 MHz high at 200 MHz/V: 0.1 V down
    vctrl, slope = loop.next_preset([(0.9, 820e6)], 200e6, TARGET)
    assert slope == 200e6
    assert vctrl == pytest.approx(0.8)


def test_whole_top_secant_replaces_the_block_gain(loop):
    # the whole top at 500 MHz/V, the block fit at 200: the secant lands on the target
    seen = [(0.90, 820e6), (0.80, 770e6)]
    vctrl, slope = loop.next_preset(seen, 200e6, TARGET)
    assert slope == pytest.approx(500e6)
    assert vctrl == pytest.approx(0.86)


def test_the_secant_on_a_line_converges_where_the_block_gain_diverged(loop):
    # the line of the drawn core at ss against a block gain 2.5 times too low
    def top(v):
        return 800e6 + 542e6 * (v - 0.9)
    seen = [(0.94, top(0.94))]
    for _ in range(3):
        vctrl, _ = loop.next_preset(seen, 215.7e6, TARGET)
        seen.append((vctrl, top(vctrl)))
    assert abs(seen[-1][1] / TARGET - 1) < 1e-6
    # the block gain alone: each step overshoots 1.5 times further
    v = 0.94
    errors = []
    for _ in range(3):
        v += (TARGET - top(v)) / 215.7e6
        errors.append(abs(top(v) - TARGET))
    assert errors[2] > errors[1] > errors[0]


def test_a_secant_of_the_wrong_sign_or_far_off_is_not_used(loop):
    # frequency falling with vctrl: the block gain stays
    _, slope = loop.next_preset([(0.90, 820e6), (0.80, 830e6)], 200e6, TARGET)
    assert slope == 200e6
    # ten times the block gain: taken as a misread, the block gain stays
    _, slope = loop.next_preset([(0.90, 820e6), (0.80, 620e6)], 200e6, TARGET)
    assert slope == 200e6


def test_a_bracket_holds_the_next_preset_in_either_order(loop):
    # presets on both sides and a gain far too low: the step would leave the
    # bracket (to 0.40 V or 1.30 V), so the next preset is put halfway
    for seen in ([(0.80, 790e6), (0.90, 810e6)], [(0.90, 810e6), (0.80, 790e6)]):
        vctrl, _ = loop.next_preset(seen, 20e6, TARGET)
        assert vctrl == pytest.approx(0.85)
    # the nearest bracketing pair is used, not the outer one
    vctrl, _ = loop.next_preset([(0.70, 700e6), (0.95, 900e6), (0.80, 790e6), (0.90, 810e6)], 20e6, TARGET)
    assert vctrl == pytest.approx(0.85)
    # inside the bracket the step stands
    vctrl, slope = loop.next_preset([(0.80, 790e6), (0.90, 810e6)], 200e6, TARGET)
    assert slope == pytest.approx(200e6)
    assert vctrl == pytest.approx(0.85)
    vctrl, _ = loop.next_preset([(0.80, 790e6), (0.90, 812e6)], 200e6, TARGET)
    assert vctrl == pytest.approx(0.90 - 12e6 / 220e6)


# ------------------------------------------------------------------------------
# Reference grid and the transistor run's judgement
# ------------------------------------------------------------------------------

def test_reference_grid_answers_the_seen_edges_then_steps(loop):
    fb = [21e-9, 41e-9, 61e-9]
    delay, offset = 130e-12, 20e-12
    edges, t_step = loop.reference_grid(fb, delay, offset, locked=3, step_cycles=2)
    first = 61e-9 - delay - offset
    expected = [21e-9 - 150e-12, 41e-9 - 150e-12, first, first + 20e-9, first + 40e-9,
                first + 60e-9 - loop.STEP, first + 80e-9 - loop.STEP]
    assert edges == pytest.approx(expected, abs=1e-15)
    assert t_step == pytest.approx(first + 60e-9 - loop.STEP)
    # the step comes earlier, by STEP and not by its double or its negative
    assert edges[5] - edges[4] == pytest.approx(20e-9 - 1e-9)
    with pytest.raises(loop.BenchError):
        loop.reference_grid([41e-9, 21e-9], delay, offset)
    with pytest.raises(loop.BenchError):
        loop.reference_grid([], delay, offset)


def run_errors(loop, locked_error, after):
    """Edge times and errors: TAIL + 2 cycles at locked_error, then the step's errors."""
    period = 1 / loop.FREF
    count = loop.TAIL + 2
    times = [k * period for k in range(count + len(after))]
    errors = [locked_error] * count + list(after)
    fb = [t + e for t, e in zip(times, errors)]
    return np.array(times), np.array(errors), np.array(fb), count * period - 0.5e-9



def test_lock_figures_of_a_locked_run_that_corrects(loop):
    times, errors, fb, t_step = run_errors(loop, 15e-12, [0.9e-9, 0.7e-9, 0.5e-9, 0.35e-9, 0.25e-9])
    figures, lock_times, lock_errors = loop.lock_figures(times, errors, fb, t_step)
    assert figures["lock_run_locked"] == 1 and figures["step_correction"] == 1
    assert figures["final_error_ps"] == pytest.approx(15.0)
    assert figures["step_ps"] == pytest.approx(900.0)
    assert lock_errors.size == loop.TAIL + 2


def test_lock_figures_catch_a_wrong_sign_an_error_and_a_missing_edge(loop):
    # the step answered the wrong way: the error grows
    times, errors, fb, t_step = run_errors(loop, 15e-12, [0.9e-9, 1.1e-9, 1.3e-9, 1.5e-9, 1.7e-9])
    assert loop.lock_figures(times, errors, fb, t_step)[0]["step_correction"] == 0
    # a step read with the opposite sign
    times, errors, fb, t_step = run_errors(loop, 15e-12, [-0.9e-9, -0.7e-9, -0.5e-9, -0.35e-9, -0.25e-9])
    assert loop.lock_figures(times, errors, fb, t_step)[0]["step_correction"] == 0
    # one locked error past 100 ps
    times, errors, fb, t_step = run_errors(loop, 15e-12, [0.9e-9, 0.7e-9, 0.5e-9, 0.35e-9, 0.25e-9])
    errors[loop.TAIL] = 120e-12
    assert loop.lock_figures(times, errors, fb, t_step)[0]["lock_run_locked"] == 0
    # fb missing one edge inside the judged window
    times, errors, fb, t_step = run_errors(loop, 15e-12, [0.9e-9, 0.7e-9, 0.5e-9, 0.35e-9, 0.25e-9])
    assert loop.lock_figures(times, errors, np.delete(fb, loop.TAIL - 3), t_step)[0]["lock_run_locked"] == 0
    # too few edges after the step
    with pytest.raises(loop.BenchError):
        loop.lock_figures(times[:-3], errors[:-3], fb[:-3], t_step)
