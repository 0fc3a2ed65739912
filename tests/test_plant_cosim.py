# ==============================================================================
# test_plant_cosim.py -- reading the logic bench's results
# ==============================================================================

import json
from pathlib import Path

import pytest

from scivane.cosim import CosimError, cosim_command, read_results


def write(path, data):
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def test_results_read_back(tmp_path):
    good = {"selected": ["a", "b"], "unknown_outputs": 0,
            "cases": [{"name": "a", "passed": True, "misses": [], "figures": {}},
                      {"name": "b", "passed": False, "misses": ["x"], "figures": {"relock_us": 9.2}}]}
    rows, unknown = read_results(write(tmp_path / "r.json", good))
    assert [row["passed"] for row in rows] == [True, False] and unknown == 0


@pytest.mark.parametrize("data", [
    "not json",
    {"cases": []},
    {"cases": [], "unknown_outputs": 0},
    {"cases": [{"name": "a", "passed": "yes", "misses": [], "figures": {}}], "unknown_outputs": 0},
    {"selected": ["a", "b"], "unknown_outputs": 0,
     "cases": [{"name": "a", "passed": True, "misses": [], "figures": {}}]},
])
def test_garbled_or_short_results_fail(tmp_path, data):
    with pytest.raises(CosimError):
        read_results(write(tmp_path / "r.json", data))


def test_missing_results_fail(tmp_path):
    with pytest.raises(CosimError):
        read_results(tmp_path / "absent.json")


def test_cosim_build_refuses_a_preset_out_of_range(tmp_path):
    assert "-Pscivane_cosim.PRESET_N=16" in cosim_command(tmp_path / "x.vvp", 16, 8, 6)
    for n, band, fine in ((9, 8, 6), (16, 32, 6), (16, 8, 13)):
        with pytest.raises(CosimError):
            cosim_command(tmp_path / "x.vvp", n, band, fine)


def test_relock_over_10_us_is_a_figure_not_a_failure(tmp_path, monkeypatch):
    import scivane.cosim as cosim
    from scivane import params as loop_params

    def fake_bench(folder, params_path, names):
        rows = []
        for k, name in enumerate(names):
            figures, misses = {"relock_us": 9.0}, []
            if k == 0:
                figures, misses = {"relock_us": 10.4}, [f"{cosim.RELOCK_MISS} 10.40 us"]
            elif k == 1:
                misses = ["gate open before relock"]
            elif k == 2:
                figures, misses = {"relock_us": None}, ["no lock within 1250 cycles of the write"]
            rows.append({"name": name, "passed": not misses, "misses": misses, "figures": figures})
        return rows, 0

    monkeypatch.setattr(cosim, "run_logic_bench", fake_bench)
    tt = loop_params.load(Path(__file__).resolve().parent / "cases" / "params_tt.json")
    cases = cosim.relock_times(tt, tmp_path)
    assert len(cases) == 40
    assert [case["failed"] for case in cases[:4]] == [False, True, True, False]
    assert cases[0]["relock_s"] == pytest.approx(10.4e-6)
    assert cases[2]["relock_s"] is None
    assert {(c["n_from"], c["n_to"], c["fine_start"]) for c in cases} == \
        {(a, b, f) for f in (0, 12) for a in (8, 10, 12, 14, 16) for b in (8, 10, 12, 14, 16) if a != b}
