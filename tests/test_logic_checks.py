# ==============================================================================
# test_logic_checks.py -- the logic bench's checks on planted cycle records
# ==============================================================================

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("checks", ROOT / "tests" / "logic" / "checks.py")
checks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(checks)


def records(first, codes):
    return [SimpleNamespace(index=first + k, band=band, fine=fine, m=m, hold=hold)
            for k, (band, fine, m, hold) in enumerate(codes)]


# records start after a reset, so cycle numbers are not list positions
STEADY = [(8, 6, 6, 0)] * 6
FINE_STEP = [(8, 6, 6, 0)] * 3 + [(8, 7, 6, 0)] * 3


def test_record_found_by_its_own_cycle_number():
    cycles = records(40, STEADY)
    assert checks.record_at(cycles, 43) is cycles[3]
    for index in (39, 46, 3):
        with pytest.raises(LookupError):
            checks.record_at(cycles, index)
    with pytest.raises(LookupError):
        checks.record_at([], 0)


def test_record_with_a_gap_fails():
    cycles = records(40, STEADY)
    del cycles[2]
    with pytest.raises(LookupError):
        checks.record_at(cycles, 43)


def test_held_codes_pass():
    assert checks.codes_held(records(40, STEADY), 41, 45)


def test_a_code_moved_at_the_loss_fails():
    cycles = records(40, FINE_STEP)
    # cycle 43 is the first with the new fine code
    assert not checks.codes_held(cycles, 42, 43)
    assert not checks.codes_held(cycles, 40, 45)
    assert checks.codes_held(cycles, 43, 45)
    assert checks.codes_held(cycles, 40, 42)


@pytest.mark.parametrize("name", ["band", "fine", "m", "hold"])
def test_every_code_is_compared(name):
    cycles = records(10, STEADY)
    setattr(cycles[-1], name, getattr(cycles[-1], name) + 1)
    assert not checks.codes_held(cycles, 14, 15)
    assert checks.codes_held(cycles, 10, 14)


def test_a_cycle_is_never_compared_with_itself():
    cycles = records(40, FINE_STEP)
    with pytest.raises(ValueError):
        checks.codes_held(cycles, 43, 43)
    with pytest.raises(LookupError):
        checks.codes_held(cycles, 30, 43)
