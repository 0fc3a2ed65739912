# ==============================================================================
# test_replica.py -- known answers of the replica bench's figure code
# ==============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def load():
    spec = importlib.util.spec_from_file_location("replica_bench", ROOT / "benches" / "replica.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


replica = load()
NETLIST = (ROOT / "tests" / "cases" / "replica_cells.spice").read_text()
DEVICES = {"ringbias.xm22": "m.xrb.xm22.msky130_fd_pr__nfet_01v8",
           "delaycell.xm7c": "m.xcore.xring.x1.xm7c.msky130_fd_pr__nfet_01v8"}


def log(temp=-40.0, vds=0.5, vdsat=0.2, drop=None, replace=None):
    """An ngspice log of the bench's deck: every node at 1 V but vrep 1.005 V, both sinks at
    vds and vdsat; drop leaves a line out, replace swaps one value's text."""
    lines = [f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000"] * 3
    for level in replica.WINDOW:
        for name in replica.NODES:
            lines.append(f"{name}_{level} = {1.005 if name == 'vrep' else 1.0}")
        for device in DEVICES:
            lines.append(f"{replica.key(device)}_vds_{level} = {vds}")
            lines.append(f"{replica.key(device)}_vdsat_{level} = {vdsat}")
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " =")]
    if replace:
        name, text = replace
        lines = [f"{name} = {text}" if line.startswith(name + " =") else line for line in lines]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Sinks in the netlist
# ------------------------------------------------------------------------------

def test_every_sink_is_found_with_its_ngspice_name():
    devices = replica.sink_devices(NETLIST)
    assert len(devices) == 12
    assert devices["ringbias.xm22"] == "m.xrb.xm22.msky130_fd_pr__nfet_01v8"
    assert devices["ringbias.xm8"] == "m.xrb.xm8.msky130_fd_pr__nfet_01v8"
    assert devices["delaycell.xm8"] == "m.xring.x1.xm8.msky130_fd_pr__nfet_01v8"


def test_a_missing_sink_fails():
    text = NETLIST.replace("xm14c rtailc", "xm99 rtailc")
    with pytest.raises(replica.BenchError, match="xm14c"):
        replica.sink_devices(text)


def test_a_rewired_sink_fails():
    text = NETLIST.replace("xm10 vref vbf", "xm10 vref vbn")
    with pytest.raises(replica.BenchError, match="expected vbf"):
        replica.sink_devices(text)


def test_a_pmos_under_a_sink_name_fails():
    text = NETLIST.replace("xm11 otail vbf vss vss sky130_fd_pr__nfet_01v8",
                           "xm11 otail vbf vss vss sky130_fd_pr__pfet_01v8")
    with pytest.raises(replica.BenchError, match="not an NMOS"):
        replica.sink_devices(text)


def test_a_missing_subcircuit_or_end_fails():
    with pytest.raises(replica.BenchError, match="delaycell"):
        replica.sink_devices(NETLIST.split(".subckt delaycell")[0])
    with pytest.raises(replica.BenchError, match="no .ends"):
        replica.sink_devices(NETLIST.rstrip().rsplit(".ends", 1)[0])


# ------------------------------------------------------------------------------
# Log of a deck
# ------------------------------------------------------------------------------

def test_points_give_margin_and_nodes():
    result = replica.points(log(), DEVICES, -40.0)
    assert set(result) == set(replica.WINDOW)
    assert result["vh"]["margins"]["ringbias.xm22"] == pytest.approx(0.3)
    assert result["vl"]["vrep"] - result["vl"]["vref"] == pytest.approx(0.005)


def test_analysis_at_another_temperature_fails():
    with pytest.raises(replica.BenchError, match="expected 3 at -40 C"):
        replica.points(log(temp=125.0), DEVICES, -40.0)


def test_missing_or_garbled_value_fails():
    with pytest.raises(replica.BenchError):
        replica.points(log(drop="ringbias_xm22_vdsat_vmid"), DEVICES, -40.0)
    with pytest.raises(replica.BenchError):
        replica.points(log(replace=("vbp_vh", "0.4l2")), DEVICES, -40.0)
    with pytest.raises(replica.BenchError):
        replica.points(log(replace=("vref_vl", "nan")), DEVICES, -40.0)


def test_sink_with_no_saturation_voltage_fails():
    with pytest.raises(replica.BenchError, match="Vdsat"):
        replica.points(log(vdsat=0.0), DEVICES, -40.0)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def point(vbp, vrep, margins):
    return {"vbp": vbp, "vrep": vrep, "vref": 1.0, "margins": margins}


RUNS = {
    "ss 1.71 V 125 C": {"vl": point(0.57, 0.999, {"a": 0.210, "b": 0.300}),
                        "vh": point(0.46, 0.998, {"a": 0.101, "b": 0.250})},
    "ss 1.71 V -40 C": {"vl": point(0.35, 0.995, {"a": 0.194, "b": 0.280}),
                        "vh": point(0.24, 1.012, {"a": 0.138, "b": 0.090})},
}


def test_figures_and_where_they_are_set():
    result = replica.figures(RUNS)
    assert result["vbp_min_v"] == (0.24, ("ss 1.71 V -40 C", "vh"))
    assert result["replica_error_max_mv"][0] == pytest.approx(12.0)
    assert result["replica_error_max_mv"][1] == ("ss 1.71 V -40 C", "vh")
    assert result["sink_margin_min_mv"][0] == pytest.approx(90.0)
    assert result["sink_margin_min_mv"][1] == ("ss 1.71 V -40 C", "vh", "b")


def test_worst_in_both_orders():
    entries = [(3.0, "p"), (-2.0, "q"), (5.0, "r")]
    assert replica.worst(entries, min) == (-2.0, "q")
    assert replica.worst(entries[::-1], min) == (-2.0, "q")
    assert replica.worst(entries, max) == (5.0, "r")
    assert replica.worst(entries[::-1], max) == (5.0, "r")


def test_replica_error_is_taken_on_either_side():
    low = {"c": {"vl": point(0.5, 0.980, {"a": 0.2})}}
    high = {"c": {"vl": point(0.5, 1.015, {"a": 0.2})}}
    assert replica.figures(low)["replica_error_max_mv"][0] == pytest.approx(20.0)
    assert replica.figures(high)["replica_error_max_mv"][0] == pytest.approx(15.0)


def test_no_points_or_a_nan_fails():
    with pytest.raises(replica.BenchError):
        replica.figures({})
    with pytest.raises(replica.BenchError):
        replica.worst([(float("nan"), "p"), (1.0, "q")], min)


# ------------------------------------------------------------------------------
# Runs of a corner
# ------------------------------------------------------------------------------

def test_crossing_runs_beside_its_corner_only_once():
    assert replica.conditions("tt", 1.8, 27.0) == [("corner", 1.8, 27.0)]
    assert replica.conditions("ss", 1.71, 125.0) == [("corner", 1.71, 125.0),
                                                     ("crossing", 1.71, -40.0)]
    assert replica.conditions("ff", 1.89, -40.0)[1] == ("crossing", 1.71, 125.0)
    assert replica.conditions("ss", 1.71, -40.0) == [("corner", 1.71, -40.0)]
