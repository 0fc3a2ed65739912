# ==============================================================================
# test_core_deck.py -- known answers of the core bench's measurement
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches" / "core.sp").read_text()

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def measurement():
    """The deck's run parameters and its .control section, around sources in place of the core."""
    params = [line for line in DECK.splitlines() if re.match(r"\.(cs)?param (tmax|tstop|vhalf)\b", line)]
    control = DECK[DECK.index(".control"):DECK.index(".endc") + len(".endc")]
    return params, control


def run(tmp_path, ring, clock):
    """f_high_mhz as printed (None when it is not) and the log, for source lines in place
    of the ring pair and a clk_out source."""
    params, control = measurement()
    text = "\n".join(["core measurement test", ".param vdd = 1.8", *params, *ring,
                      f"vclk clk_out 0 {clock}", control, ".end", ""])
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    output = result.stdout + result.stderr
    found = re.findall(r"(?m)^f_high_mhz = ([-+0-9.eE]+)", output)
    return (float(found[0]) if found else None), output


def sine(frequency, amplitude=0.2):
    return [f"vo3p o3p 0 sin(1.5 {amplitude} {frequency:g})", f"vo3n o3n 0 sin(1.5 {-amplitude} {frequency:g})"]


def square(frequency):
    return f"pulse(0 1.8 0.1n 10p 10p {0.5 / frequency - 10e-12:.6e} {1 / frequency:.6e})"


@pytest.mark.parametrize("frequency", [0.9e9, 2.0e9])
def test_known_frequency(tmp_path, frequency):
    value, output = run(tmp_path, sine(frequency), square(frequency))
    assert value == pytest.approx(frequency / 1e6, rel=2e-3), output


def test_stopped_ring_prints_nothing(tmp_path):
    value, output = run(tmp_path, sine(1e9, 0.0), square(1e9))
    assert value is None
    assert "no_such_vector" in output


def test_clock_at_half_the_ring_prints_nothing(tmp_path):
    value, output = run(tmp_path, sine(1e9), square(0.5e9))
    assert value is None


def test_ring_still_moving_prints_nothing(tmp_path):
    # from 1 GHz, 20 MHz faster every 10 ns: 1.9% between the two windows
    phase = "2*pi*(1e9*time + 1e15*time*time)"
    ring = [f"bo3p o3p 0 v = 1.5 + 0.2*sin({phase})", f"bo3n o3n 0 v = 1.5 - 0.2*sin({phase})"]
    value, output = run(tmp_path, ring, square(1.07e9))
    assert value is None
    assert "period moved" in output


def test_ring_too_fast_for_the_step_prints_nothing(tmp_path):
    value, output = run(tmp_path, sine(6e9), square(6e9))
    assert value is None
    assert "under 50 time steps" in output
