# ==============================================================================
# test_loop_align.py -- known answers of the loop bench's preset search step
# ==============================================================================

import importlib.util
import os
import sys
from pathlib import Path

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
