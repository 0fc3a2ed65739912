# ==============================================================================
# test_tuning.py -- known answers of the tuning bench's figure code
# ==============================================================================

import importlib.util
from pathlib import Path

BENCH = Path(__file__).resolve().parents[1] / "benches" / "tuning.py"


def load():
    spec = importlib.util.spec_from_file_location("tuning_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_tuning_figure_code():
    load().self_test()
