# ==============================================================================
# test_plant_cosim.py -- reading the logic bench's results
# ==============================================================================

import json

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
