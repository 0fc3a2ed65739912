# ==============================================================================
# test_psr.py -- known-answer tests of the time-interval error
# ==============================================================================

import numpy as np
import pytest

from scivane import psr

F0   = 800e6
TONE = 25e6
VDD  = 1.8


# ------------------------------------------------------------------------------
# Signals with known answers
# ------------------------------------------------------------------------------

def square(rises, falls, duration, step=1e-12, edge=20e-12, supply=None):
    """A clock of linear edges at the given mid-swing times."""
    t = np.arange(0.0, duration, step)
    v = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        v += np.clip((t - rise) / edge + 0.5, 0, 1) - np.clip((t - fall) / edge + 0.5, 0, 1)
    supply = np.full_like(t, VDD) if supply is None else supply(t)
    return t, v * supply, supply


def modulated(amplitude, frequency=F0, cycles=180, rise_only=False):
    """Rising edges k/f + amplitude cos(2 pi TONE (t - 100 ns)), falling edges half a period later.

    The modulation is even about the middle of the 20 to 180 ns window and has
    no mean there, so the least-squares line takes none of it and the error is
    exactly twice the amplitude."""
    ideal = (np.arange(cycles) + 2) / frequency
    shift = amplitude * np.cos(2 * np.pi * TONE * (ideal - 100e-9))
    rises = ideal + shift
    falls = ideal + 0.5 / frequency + (0 if rise_only else shift)
    return rises, falls


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_sine_modulation_gives_twice_its_amplitude():
    rises, _ = modulated(10e-12)
    pp, frequency, count = psr.tie_pp(rises, 20e-9, TONE)
    assert pp == pytest.approx(20e-12, rel=0.005)
    assert frequency == pytest.approx(F0, rel=1e-4)
    assert count >= 4 * F0 / TONE


def test_waveform_gives_the_rising_edges_error_not_the_falling():
    rises, falls = modulated(10e-12, rise_only=True)
    t, v, supply = square(rises, falls, 200e-9)
    edges = psr.rising_edges(t, v, supply)
    assert edges[:20] == pytest.approx(rises[:20], abs=0.2e-12)
    pp, _, _ = psr.tie_pp(edges, 20e-9, TONE)
    assert pp == pytest.approx(20e-12, rel=0.01)

    rises, falls = modulated(10e-12)
    still = (np.arange(180) + 2) / F0
    t, v, supply = square(still, falls, 200e-9)
    pp, _, _ = psr.tie_pp(psr.rising_edges(t, v, supply), 20e-9, TONE)
    assert pp < 0.5e-12


def test_threshold_follows_a_rippled_supply():
    def rippled(t):
        return VDD + 0.01 * np.sin(2 * np.pi * TONE * t)

    rises, falls = modulated(0.0)
    t, v, supply = square(rises, falls, 200e-9, supply=rippled)
    pp, _, _ = psr.tie_pp(psr.rising_edges(t, v, supply), 20e-9, TONE)
    assert pp < 0.5e-12


def test_line_takes_the_slope_of_a_sine_window():
    # A sine over whole tone periods has a least-squares slope of -3A/(2 pi L)
    # for a window of length L, and what remains spans 2.299 times the
    # amplitude (continuous), 2.291 times at 32 edges a tone period.
    ideal = (np.arange(180) + 2) / F0
    rises = ideal + 10e-12 * np.sin(2 * np.pi * TONE * (ideal - 20e-9))
    pp, _, _ = psr.tie_pp(rises, 20e-9, TONE)
    assert pp == pytest.approx(22.95e-12, rel=0.005)


def test_frequency_offset_is_no_error():
    rises, _ = modulated(0.0, frequency=F0 * 1.01)
    pp, frequency, _ = psr.tie_pp(rises, 20e-9, TONE)
    assert pp < 1e-15
    assert frequency == pytest.approx(1.01 * F0, rel=1e-6)


def test_larger_modulation_gives_larger_error_in_both_orders():
    small, _ = modulated(5e-12)
    large, _ = modulated(15e-12)
    pp_small, _, _ = psr.tie_pp(small, 20e-9, TONE)
    pp_large, _, _ = psr.tie_pp(large, 20e-9, TONE)
    assert pp_large == pytest.approx(3 * pp_small, rel=0.02)


# ------------------------------------------------------------------------------
# Added error against a quiet run
# ------------------------------------------------------------------------------

def drifting(cycles=180, alternation=1.5e-12):
    """A quiet run whose frequency falls from 808.4 to 807.9 MHz over 200 ns,
    with odd edges late by the alternation."""
    start, end = 808.4e6, 807.9e6
    edges = [0.0]
    for index in range(1, cycles):
        frequency = start + (end - start) * edges[-1] / 200e-9
        edges.append(edges[-1] + 1 / frequency)
    edges = np.array(edges) + 2 / F0
    return edges + alternation * (np.arange(cycles) % 2)


def with_tone(quiet, amplitude):
    """The quiet run's edges moved by amplitude cos(2 pi TONE (t - 100 ns))."""
    return quiet + amplitude * np.cos(2 * np.pi * TONE * (quiet - 100e-9))


def test_added_error_is_the_tone_alone():
    quiet = drifting()
    tone = with_tone(quiet, 4e-12)
    pp, residual, frequency, count = psr.added_error(tone, quiet, 20e-9, TONE)
    assert pp == pytest.approx(8e-12, rel=0.01)
    assert frequency == pytest.approx(808.15e6, rel=2e-4)
    assert count >= 4 * 800e6 / TONE

    # the quiet run alone reads its drift and alternation as error
    own, _, _ = psr.tie_pp(quiet, 20e-9, TONE)
    assert own > 10e-12


def test_added_error_is_the_tone_run_less_the_quiet():
    quiet = drifting()
    tone = with_tone(quiet, 4e-12)
    _, residual, _, _ = psr.added_error(tone, quiet, 20e-9, TONE)
    middle = int(np.argmin(np.abs(quiet[(quiet >= 20e-9) & (quiet <= 180e-9)] - 100e-9)))
    assert residual[middle] == pytest.approx(4e-12, abs=0.1e-12)
    _, swapped, _, _ = psr.added_error(quiet, tone, 20e-9, TONE)
    assert swapped[middle] == pytest.approx(-4e-12, abs=0.1e-12)


def test_identical_runs_add_nothing():
    quiet = drifting()
    pp, _, _, _ = psr.added_error(quiet.copy(), quiet, 20e-9, TONE)
    assert pp == 0.0


def test_larger_tone_gives_larger_added_error_in_both_orders():
    quiet = drifting()
    small, _, _, _ = psr.added_error(with_tone(quiet, 2e-12), quiet, 20e-9, TONE)
    large, _, _, _ = psr.added_error(with_tone(quiet, 6e-12), quiet, 20e-9, TONE)
    assert large == pytest.approx(3 * small, rel=0.01)
    assert small == pytest.approx(4e-12, rel=0.01)


def test_swing_of_four_tenths_of_a_period_is_measured():
    quiet = drifting()
    pp, _, _, _ = psr.added_error(with_tone(quiet, 0.4 / 808e6 / 2), quiet, 20e-9, TONE)
    assert pp == pytest.approx(0.4 / 808e6, rel=0.01)


def test_offset_and_frequency_step_between_runs_are_no_error():
    quiet = drifting()
    tone = quiet * (1 + 1e-3) + 7e-12
    pp, _, _, _ = psr.added_error(tone, quiet, 20e-9, TONE)
    assert pp < 1e-15


def test_ring_pair_crossing_rejects_common_mode():
    rises = (np.arange(150) + 2) / F0 + 3e-12 * np.cos(2 * np.pi * TONE * np.arange(150) / F0)
    t = np.arange(0.0, 190e-9, 2e-12)
    phase = np.interp(t, rises, np.arange(rises.size))
    common = 1.5 + 0.05 * np.sin(2 * np.pi * TONE * t)
    swing = 0.15 * np.sin(2 * np.pi * phase)
    edges = psr.differential_edges(t, common + swing, common - swing)
    inside = edges[(edges > 5e-9) & (edges < 180e-9)]
    expected = rises[(rises > 5e-9) & (rises < 180e-9)]
    assert inside.size == expected.size
    assert inside == pytest.approx(expected, abs=0.2e-12)


def test_alternation_and_period_jitter():
    ideal = (np.arange(180) + 2) / F0
    for shift in (2e-12, -2e-12):
        edges = ideal + shift * (np.arange(180) % 2)
        period_pp, alternation = psr.period_jitter(edges, 20e-9, 180e-9)
        assert period_pp == pytest.approx(4e-12, rel=0.01)
        assert alternation == pytest.approx(2e-12, rel=0.01)
    period_pp, alternation = psr.period_jitter(ideal, 20e-9, 180e-9)
    assert period_pp < 1e-15 and alternation < 1e-15


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_edge_fails():
    rises, _ = modulated(5e-12)
    with pytest.raises(ValueError, match="missing or extra"):
        psr.tie_pp(np.delete(rises, 60), 20e-9, TONE)


def test_too_few_tone_periods_fail():
    rises, _ = modulated(5e-12)
    with pytest.raises(ValueError, match="four tone periods"):
        psr.tie_pp(rises, 20e-9, TONE, tone_periods=3)


def test_edges_ending_early_fail():
    rises, _ = modulated(5e-12, cycles=100)
    with pytest.raises(ValueError, match="end before"):
        psr.tie_pp(rises, 20e-9, TONE)


def test_no_edges_fail():
    with pytest.raises(ValueError):
        psr.tie_pp(np.array([]), 20e-9, TONE)


def test_garbled_edges_fail():
    rises, _ = modulated(5e-12)
    broken = rises.copy()
    broken[50] = np.nan
    with pytest.raises(ValueError, match="finite"):
        psr.tie_pp(broken, 20e-9, TONE)
    with pytest.raises(ValueError, match="rise strictly"):
        psr.tie_pp(rises[::-1], 20e-9, TONE)


def test_supply_of_wrong_length_fails():
    rises, falls = modulated(0.0)
    t, v, supply = square(rises, falls, 200e-9)
    with pytest.raises(ValueError, match="differ in length"):
        psr.rising_edges(t, v, supply[:-1])
    with pytest.raises(ValueError, match="not positive"):
        psr.rising_edges(t, v, np.zeros_like(supply))


def test_edge_missing_or_extra_in_one_run_fails():
    quiet = drifting()
    tone = with_tone(quiet, 4e-12)
    inside = int(np.searchsorted(quiet, 100e-9))
    early = int(np.searchsorted(quiet, 10e-9))
    extra = np.sort(np.append(tone, tone[inside] + 0.5 / F0))
    for broken in (np.delete(tone, inside), np.delete(tone, early), extra):
        with pytest.raises(ValueError, match="missing or extra"):
            psr.added_error(broken, quiet, 20e-9, TONE)
    with pytest.raises(ValueError, match="missing or extra"):
        psr.added_error(tone, np.delete(quiet, inside), 20e-9, TONE)


def test_short_or_garbled_runs_fail():
    quiet = drifting()
    tone = with_tone(quiet, 4e-12)
    with pytest.raises(ValueError, match="end before"):
        psr.added_error(tone[:120], quiet, 20e-9, TONE)
    with pytest.raises(ValueError, match="end before"):
        psr.added_error(tone, quiet[:120], 20e-9, TONE)
    with pytest.raises(ValueError):
        psr.added_error(np.array([]), quiet, 20e-9, TONE)
    broken = tone.copy()
    broken[70] = np.nan
    with pytest.raises(ValueError, match="finite"):
        psr.added_error(broken, quiet, 20e-9, TONE)
    with pytest.raises(ValueError, match="rise strictly"):
        psr.added_error(tone, quiet[::-1], 20e-9, TONE)
    with pytest.raises(ValueError, match="four tone periods"):
        psr.added_error(tone, quiet, 20e-9, TONE, tone_periods=3)
    with pytest.raises(ValueError, match="differ in length"):
        psr.differential_edges(np.arange(10.0), np.zeros(10), np.zeros(9))
