# ==============================================================================
# test_model_bench.py -- run lengths and kick spacings of the model bench
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "model.py"


def load():
    spec = importlib.util.spec_from_file_location("model_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_ring(slow_bands):
    """Stand-in for blocks.ring: period 0.8 ns + 0.07 ns a band, 15% apart across the window
    and 4% faster at fine code 0; slow_bands need the doubled run."""
    calls = []

    def ring(run, band, levels, fine=6, frequency=None, tag=None, lengths=(1, 2)):
        calls.append((band, fine, tuple(lengths)))
        base = 1 / (0.8e-9 + 0.07e-9 * band) * (1.04 if fine == 0 else 1.0)
        result = [base * (1 + 0.3 * (level - 0.9)) for level in levels]
        return result, max(2 if band in slow_bands else 1, lengths[0])

    return ring, calls


@pytest.mark.parametrize("slow_bands, expected", [
    (set(), [(1, 2)] * 5),
    ({0, 31, 8, 16, 24}, [(1, 2)] + [(2,)] * 4),
    ({8, 16, 24}, [(1, 2), (1, 2), (1, 2), (2,), (2,)]),
])
def test_bands_start_at_the_doubled_run_once_one_needs_it(monkeypatch, slow_bands, expected):
    model = load()
    ring, calls = fake_ring(slow_bands)
    monkeypatch.setattr(model.blocks, "ring", ring)
    law = model.tuning(Path("."), [0.65, 0.9, 1.15])
    bands = [call for call in calls if call[1] == 6]
    assert [call[0] for call in bands] == list(model.MEASURED)
    assert [call[2] for call in bands] == expected
    # the fine run is a single vmid level and keeps both lengths
    fine = [call for call in calls if call[1] != 6]
    assert len(fine) == 1 and fine[0][2] == (1, 2)
    assert law["doubled_runs"] is bool(slow_bands)
    assert model.kick_spacings(law) == ((10, 20) if slow_bands else (5, 10, 20))


def test_kick_spacings_need_the_band_runs():
    model = load()
    with pytest.raises(KeyError):
        model.kick_spacings({})
