# ==============================================================================
# test_noise.py -- known answers of the phase noise estimate
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from scivane import linear, noise  # noqa: E402

F = np.logspace(3, 9, 601)


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_flat_floor_integrates_to_closed_form():
    level = np.full(F.size, 1e-12)
    assert noise.integrate(F, level, 1e4, 25e6) == pytest.approx(1e-12 * (25e6 - 1e4), rel=1e-4)


def test_flat_floor_jitter_counts_both_sidebands():
    # twice the single-sideband integral, as time at 800 MHz
    level = np.full(F.size, 1e-12)
    expected = math.sqrt(2 * 1e-12 * (25e6 - 1e4)) / (2 * math.pi * 800e6)
    jitter = noise.jitter_rms(F, level, 800e6)
    assert jitter == pytest.approx(expected, rel=1e-4)
    assert abs(jitter / expected - math.sqrt(2)) > 0.3 and abs(jitter / expected - 1 / math.sqrt(2)) > 0.2


def test_inverse_square_integrates_exactly():
    # L = a / f^2 integrates to a (1/f1 - 1/f2)
    level = 1e2 / F ** 2
    assert noise.integrate(F, level, 1e4, 25e6) == pytest.approx(1e2 * (1 / 1e4 - 1 / 25e6), rel=1e-4)


def test_jitter_scales_with_carrier():
    level = np.full(F.size, 1e-12)
    assert noise.jitter_rms(F, level, 400e6) == pytest.approx(2 * noise.jitter_rms(F, level, 800e6), rel=1e-9)


@pytest.mark.parametrize("f, level", [
    (F, np.full(F.size - 1, 1e-12)),
    (F[::-1], np.full(F.size, 1e-12)),
    (F, np.where(F > 1e6, -1e-12, 1e-12)),
    (F, np.where(F > 1e6, np.nan, 1e-12)),
    (np.logspace(5, 9, 10), np.full(10, 1e-12)),
])
def test_garbled_spectrum_raises(f, level):
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, level, 1e4, 25e6)


def test_bad_limits_raise():
    with pytest.raises(noise.NoiseError):
        noise.integrate(F, np.full(F.size, 1e-12), 25e6, 1e4)
    with pytest.raises(noise.NoiseError):
        noise.jitter_rms(F, np.full(F.size, 1e-12), 0.0)


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def kicks(amplitude, count=24, offset=0.0):
    phase = (np.arange(count) / count + offset) % 1.0
    return phase, amplitude * np.sin(2 * math.pi * phase)


def test_white_ring_noise_uses_the_rms_sensitivity():
    phase, isf = kicks(1e13)
    bias = np.arange(12) / 12
    density = np.full((12, F.size), 1e-22)
    level = noise.ring_phase_noise(F, phase, isf, bias, density, stages=3)
    # mean of sin^2 is 1/2
    expected = 3 * 0.5 * 1e26 * 1e-22 / (2 * (2 * math.pi * F) ** 2)
    assert np.allclose(level, expected, rtol=2e-3)


def test_stages_scale_the_ring_noise():
    phase, isf = kicks(1e13)
    bias = np.arange(12) / 12
    density = np.full((12, F.size), 1e-22)
    one = noise.ring_phase_noise(F, phase, isf, bias, density, stages=1)
    three = noise.ring_phase_noise(F, phase, isf, bias, density, stages=3)
    assert np.allclose(three, 3 * one)


def test_flicker_cancels_on_a_symmetric_sensitivity_but_not_on_an_offset_one():
    phase, isf = kicks(1e13)
    bias = np.arange(12) / 12
    white = 1e-22
    density = white + np.outer(np.ones(12), 1e-16 / F)
    symmetric = noise.ring_phase_noise(F, phase, isf, bias, density, stages=1)
    floor = 0.5 * 1e26 * white / (2 * (2 * math.pi * F) ** 2)
    assert np.allclose(symmetric, floor, rtol=2e-3)

    shifted = noise.ring_phase_noise(F, phase, isf + 1e13, bias, density, stages=1)
    # h = 1e13 (1 + sin): mean h = 1e13, mean h^2 = 1.5e26
    expected = (1.5e26 * white + 1e26 * 1e-16 / F) / (2 * (2 * math.pi * F) ** 2)
    assert np.allclose(shifted, expected, rtol=1e-2)


def test_ring_noise_rejects_too_few_kicks_and_mismatched_points():
    phase, isf = kicks(1e13, count=4)
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_noise(F, phase, isf, np.arange(12) / 12, np.full((12, F.size), 1e-22))
    phase, isf = kicks(1e13)
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_noise(F, phase, isf, np.arange(12) / 12, np.full((10, F.size), 1e-22))


# ------------------------------------------------------------------------------
# Closed-loop shaping
# ------------------------------------------------------------------------------

def test_ring_noise_is_high_passed_and_reference_noise_low_passed():
    loop = linear.Loop()
    flat = np.ones(F.size)
    shaped = noise.shaped(loop, F, {"ring": flat, "reference": flat})
    assert shaped["ring"][0] < 1e-4 and shaped["ring"][-1] == pytest.approx(1.0, rel=1e-2)
    # in band the output phase is N times the input; L is half the one-sided density
    assert shaped["reference"][0] == pytest.approx(loop.n ** 2 / 2, rel=1e-3)
    assert shaped["reference"][-1] < 1e-2


def test_vctrl_noise_follows_the_free_oscillator_above_the_loop():
    loop = linear.Loop(fpole=math.inf)
    density = np.full(F.size, 1e-14)
    shaped = noise.shaped(loop, F, {"bias": ("vctrl", density)})["bias"]
    high = F > 100e6
    free = (loop.kvco / F[high]) ** 2 * 1e-14 / 2
    assert np.allclose(shaped[high], free, rtol=0.02)


def test_pump_noise_in_band_is_the_input_referred_current():
    loop = linear.Loop()
    density = np.full(F.size, 1e-22)
    shaped = noise.shaped(loop, F, {"pump": density})["pump"]
    expected = (2 * math.pi * loop.n / loop.icp) ** 2 * 1e-22 / 2
    assert shaped[0] == pytest.approx(expected, rel=1e-3)


def test_unknown_source_kind_raises():
    with pytest.raises(noise.NoiseError):
        noise.shaped(linear.Loop(), F, {"supply": ("supply", np.ones(F.size))})


def test_edge_and_resistor_densities():
    # 1 ps rms once per 50 MHz cycle
    assert noise.edge_phase_noise(1e-12, 50e6) == pytest.approx((2 * math.pi * 50e6) ** 2 * 2e-24 / 50e6)
    assert noise.resistor_density(16e3, 27) == pytest.approx(4 * 1.380649e-23 * 300.15 * 16e3)
    with pytest.raises(noise.NoiseError):
        noise.edge_phase_noise(-1e-12, 50e6)
