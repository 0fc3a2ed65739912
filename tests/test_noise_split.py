# ==============================================================================
# test_noise_split.py -- ring bias jitter by device
# ==============================================================================

import importlib.util
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from scivane import linear, noise  # noqa: E402

F_DATA = np.logspace(3, 9, 61)
F = np.logspace(4, math.log10(25e6), 301)
CARRIER = 800e6
KVCO = 480e6


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Device noise from a points-per-summary run
# ------------------------------------------------------------------------------

def test_devices_are_kept_by_instance_and_referred_to_the_input():
    f, total, parts, slow = blocks.device_noise(CASES / "noise_devices_good.txt")
    assert f.tolist() == [1e3, 1e4, 1e5, 1e6]
    assert sorted(parts) == ["xa.xm1", "xa.xr1"]
    # output noise over a gain of 2: a quarter of the power, the resistor's two pieces summed
    thermal = 2.4e-9 ** 2 / 4
    flicker = 1.8e-9 ** 2 * 1e3 / f / 4
    assert parts["xa.xm1"] == pytest.approx(thermal + flicker, rel=1e-6)
    assert parts["xa.xr1"] == pytest.approx(np.full(4, (1.2e-9 ** 2 + 0.5e-9 ** 2) / 4), rel=1e-6)
    assert parts["xa.xm1"] + parts["xa.xr1"] == pytest.approx(total, rel=1e-6)
    assert slow["xa.xm1"] == pytest.approx(flicker, rel=1e-6)
    assert not np.any(slow["xa.xr1"])


@pytest.mark.parametrize("case", ["noise_devices_missing.txt", "noise_devices_no_summary.txt",
                                  "noise_devices_garbled.txt", "no_such_file.txt"])
def test_a_missing_or_garbled_device_table_fails(case):
    with pytest.raises(blocks.BlockError):
        blocks.device_noise(CASES / case)


def test_a_table_without_the_total_fails(tmp_path):
    lines = (CASES / "noise_devices_good.txt").read_text().splitlines()
    cut = [" ".join(line.split()[:-1]) for line in lines]
    path = tmp_path / "no_total.txt"
    path.write_text("\n".join(cut) + "\n")
    with pytest.raises(blocks.BlockError, match="onoise_spectrum"):
        blocks.device_noise(path)


# ------------------------------------------------------------------------------
# Shaping each part as the whole source
# ------------------------------------------------------------------------------

def open_loop():
    """A loop far too slow to act from 10 kHz up, with no replica pole: vctrl noise S
    reaches the output as L(f) = S Kvco^2 / (2 f^2)."""
    return linear.Loop(icp=1e-12, kvco=KVCO, fpole=math.inf)


def flat_jitter(density, f1=1e4, f2=25e6):
    return math.sqrt(density * KVCO ** 2 * (1 / f1 - 1 / f2)) / (2 * math.pi * CARRIER)


def flicker_jitter(density_at_1hz, f1=1e4, f2=25e6):
    return math.sqrt(density_at_1hz * KVCO ** 2 / 2 * (1 / f1 ** 2 - 1 / f2 ** 2)) / (2 * math.pi * CARRIER)


def test_parts_have_their_closed_form_jitter():
    parts = {"white": np.full(F_DATA.size, 1e-16), "flicker": 1e-12 / F_DATA}
    expected = {"white": flat_jitter(1e-16), "flicker": flicker_jitter(1e-12)}
    whole = math.hypot(*expected.values())
    result = noise.split(open_loop(), F, CARRIER, "vctrl", F_DATA, parts, whole)
    assert result["white"] == pytest.approx(expected["white"], rel=2e-3)
    assert result["flicker"] == pytest.approx(expected["flicker"], rel=2e-3)
    # the closed loop lowers both, the slow one most
    loop = linear.Loop(kvco=KVCO)
    whole_closed = noise.jitter_rms(F, noise.shaped(loop, F, {"all": ("vctrl", noise.resample(
        F_DATA, parts["white"] + parts["flicker"], F))})["all"], CARRIER)
    closed = noise.split(loop, F, CARRIER, "vctrl", F_DATA, parts, whole_closed)
    assert closed["white"] < result["white"] and closed["flicker"] / result["flicker"] < closed["white"] / result["white"]


@pytest.mark.parametrize("first, second", [(1e-16, 4e-16), (4e-16, 1e-16)])
def test_parts_keep_their_names_in_both_orders(first, second):
    parts = {"a": np.full(F_DATA.size, first), "b": np.full(F_DATA.size, second)}
    whole = flat_jitter(first + second)
    result = noise.split(open_loop(), F, CARRIER, "vctrl", F_DATA, parts, whole)
    assert result["a"] / result["b"] == pytest.approx(math.sqrt(first / second), rel=1e-6)
    assert result["a"] ** 2 + result["b"] ** 2 == pytest.approx(whole ** 2, rel=2e-3)


def test_parts_that_miss_the_whole_fail():
    parts = {"a": np.full(F_DATA.size, 1e-16), "b": np.full(F_DATA.size, 3e-16)}
    whole = flat_jitter(4e-16)
    noise.split(open_loop(), F, CARRIER, "vctrl", F_DATA, parts, whole)
    with pytest.raises(noise.NoiseError):
        noise.split(open_loop(), F, CARRIER, "vctrl", F_DATA, {"a": parts["a"]}, whole)
    with pytest.raises(noise.NoiseError):
        noise.split(open_loop(), F, CARRIER, "vctrl", F_DATA, parts, 1.5 * whole)


@pytest.mark.parametrize("density", [
    np.full(F_DATA.size - 1, 1e-16),
    np.where(F_DATA > 1e6, np.nan, 1e-16),
    np.where(F_DATA > 1e6, -1e-16, 1e-16),
])
def test_a_garbled_part_fails(density):
    with pytest.raises(noise.NoiseError):
        noise.split(open_loop(), F, CARRIER, "vctrl", F_DATA, {"a": density}, flat_jitter(1e-16))


def test_no_parts_fail():
    with pytest.raises(noise.NoiseError):
        noise.split(open_loop(), F, CARRIER, "vctrl", F_DATA, {}, 1e-12)


# ------------------------------------------------------------------------------
# Table and band choice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("devices, order", [({"a": 3e-12, "b": 4e-12}, ["b", "a"]),
                                            ({"a": 4e-12, "b": 3e-12}, ["a", "b"])])
def test_device_table_is_largest_first_with_power_shares(tmp_path, devices, order):
    model = load("model")
    model.write_devices(tmp_path / "split.csv", devices, {"a": 1e-12, "b": 2e-12}, 5e-12)
    lines = (tmp_path / "split.csv").read_text().splitlines()
    assert lines[0] == "device,ps_rms,share,flicker_ps_rms"
    rows = [line.split(",") for line in lines[1:]]
    assert [row[0] for row in rows] == order
    assert [float(row[1]) for row in rows] == [4.0, 3.0]
    assert [float(row[2]) for row in rows] == [0.64, 0.36]
    assert [float(row[3]) for row in rows] == [{"a": 1.0, "b": 2.0}[name] for name in order]


def fake_ring(calls):
    def ring(run, band, levels, fine=6, frequency=None, tag=None, lengths=(1, 2)):
        calls.append(band)
        return [1 / (0.8e-9 + 0.07e-9 * band)], 1
    return ring


@pytest.mark.parametrize("start, last", [(0, 7), (31, 6)])
def test_band_walk_finds_the_nearest_from_either_side(monkeypatch, start, last):
    split = load("noise_split")
    calls = []
    monkeypatch.setattr(split.blocks, "ring", fake_ring(calls))
    monkeypatch.setattr(split.blocks, "guess_frequency", lambda band: 800e6 if band == start else 1.0)
    band, measured = split.nearest_band(".", 0.9, 800e6)
    frequencies = {b: 1 / (0.8e-9 + 0.07e-9 * b) for b in range(32)}
    assert band == min(frequencies, key=lambda b: abs(frequencies[b] - 800e6)) == 6
    assert set(measured) == set(calls) and len(calls) == len(set(calls))
    # the walk stops at the first band past the target
    assert calls[-1] == last


def test_band_walk_starts_from_the_scaled_guess(monkeypatch):
    split = load("noise_split")
    calls = []
    monkeypatch.setattr(split.blocks, "ring", fake_ring(calls))
    monkeypatch.setattr(split.blocks, "guess_frequency", lambda band: 0.8 / (0.8e-9 + 0.07e-9 * band))
    band, _ = split.nearest_band(".", 0.9, 800e6)
    assert band == 6 and calls == [3, 6, 7]
