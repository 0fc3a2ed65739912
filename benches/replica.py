#!/usr/bin/env python3
# ==============================================================================
# replica.py -- replica range of the ring bias
# ==============================================================================

import csv
import math
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402

WINDOW = {"vl": 0.65 / 1.8, "vmid": 0.90 / 1.8, "vh": 1.15 / 1.8}

# supply and temperature of the crossing run beside each process's own corner
CROSSINGS = {"ss": (1.71, -40.0), "ff": (1.71, 125.0)}

# every bias sink, by block, with the pin and net that identify it
SINKS = {
    "ringbias": {
        "xm2":   ("g", "vbf"),
        "xm5":   ("g", "vbf"),
        "xm10":  ("g", "vbf"),
        "xm11":  ("g", "vbf"),
        "xm22":  ("d", "vbp"),
        "xm14":  ("g", "vbf"),
        "xm14c": ("g", "vbn"),
        "xm8":   ("g", "vbn"),
    },
    "delaycell": {
        "xm7":  ("g", "vbf"),
        "xm8":  ("g", "vbf"),
        "xm7c": ("g", "vbn"),
        "xm8c": ("g", "vbn"),
    },
}

# instances in the deck: the ring bias, and the ring's first stage
PATHS = {"ringbias": "xrb", "delaycell": "xring.x1"}

# The extracted ring core renumbers its devices, so the stages' tails are read
# from the ring's schematic. Operating points carry no capacitance, so the
# schematic ring sits at the drawn ring's bias.
RING = [ROOT / "analog" / "ring.spice", ROOT / "analog" / "delaycell.spice"]

PINS = {"d": 1, "g": 2, "s": 3, "b": 4}

NODES = {"vbp": "v(vbp)", "vrep": "v(xrb.vrep)", "vref": "v(xrb.vref)", "vbf": "v(vbf)",
         "vbn": "v(vbn)", "vbc": "v(xrb.vbc)"}


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


# ------------------------------------------------------------------------------
# Sinks in the netlist
# ------------------------------------------------------------------------------

def subcircuits(text):
    """Instance lines of every subcircuit, continuation lines joined, keyed by lower-case name."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    cells = {}
    current = None
    for line in joined:
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {fields[1]} opens inside {current}")
            current = fields[1]
            cells[current] = {}
        elif fields[0] == ".ends":
            if current is None:
                raise BenchError(".ends outside a subcircuit")
            current = None
        elif current is not None and not fields[0].startswith("."):
            if fields[0] in cells[current]:
                raise BenchError(f"instance {fields[0]} repeated in {current}")
            cells[current][fields[0]] = fields
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return cells


def sink_devices(text, sinks=SINKS, paths=PATHS):
    """ngspice names of the sinks' kit transistors, checked against the pin and net that
    identify each; raises on a missing, renamed or rewired sink."""
    cells = subcircuits(text)
    devices = {}
    for cell, named in sinks.items():
        if cell not in cells:
            raise BenchError(f"subcircuit {cell} is not in the netlist")
        for name, (pin, net) in named.items():
            fields = cells[cell].get(name)
            if fields is None:
                raise BenchError(f"{cell} has no device {name} (renumbered by a layout? use the schematic)")
            if len(fields) < 6 or not fields[0].startswith("x"):
                raise BenchError(f"{cell}.{name} is not a four-pin kit transistor: {' '.join(fields)}")
            model = fields[5]
            if "nfet" not in model:
                raise BenchError(f"{cell}.{name} is {model}, not an NMOS sink")
            if fields[PINS[pin]] != net:
                raise BenchError(f"{cell}.{name}: {pin} on {fields[PINS[pin]]}, expected {net}")
            devices[f"{cell}.{name}"] = f"m.{paths[cell]}.{name}.m{model}"
    return devices


# ------------------------------------------------------------------------------
# Deck and its results
# ------------------------------------------------------------------------------

def key(device):
    return device.replace(".", "_")


def conditions(process, vdd, temp):
    """(label, vdd, temp) of the corner and of its crossing, if it has one of its own."""
    runs = [("corner", vdd, temp)]
    if process in CROSSINGS:
        cross = CROSSINGS[process]
        if not (math.isclose(cross[0], vdd) and math.isclose(cross[1], temp)):
            runs.append(("crossing", *cross))
    return runs


def deck(env, devices, vdd, temp):
    lines = [f"* replica: ring bias range at {vdd:g} V, {temp:g} C",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             *[f".include {path}" for path in RING],
             f".temp {temp:g}",
             f"vdd vdd 0 {vdd:g}",
             f"vctl vctrl 0 {WINDOW['vl'] * vdd:.6f}"]
    lines += blocks.bias_outputs("xb", "vdd", {"ib_ring": "ib_ring", "ib_swing": "ib_swing",
                                               "vmid": "vmid"})
    lines += ["xrb vdd 0 vctrl vmid ib_ring ib_swing vbf vbn vbp ringbias",
              "xring vdd 0 vbf vbn vbp o1p o1n o2p o2n o3p o3n ring",
              ".control", "set num_threads=1"]
    for level, share in WINDOW.items():
        lines += [f"alter vctl dc = {share * vdd:.6f}", "op"]
        for name, node in NODES.items():
            lines += [f"let value = {node}", f'echo "{name}_{level} = $&value"']
        for device, internal in devices.items():
            for quantity in ("vds", "vdsat"):
                lines += [f"let value = @{internal}[{quantity}]",
                          f'echo "{key(device)}_{quantity}_{level} = $&value"']
    lines.append(".endc")
    return lines


def temperatures(text):
    found = re.findall(r"(?m)^Doing analysis at TEMP = ([-+0-9.eE]+)", text)
    return [float(value) for value in found]


def points(text, devices, temp):
    """Node voltages and sink margins of each level from a deck's log; raises on a value that
    is missing or not finite, an analysis at another temperature, or a sink with no Vdsat."""
    ran = temperatures(text)
    if len(ran) != len(WINDOW) or any(abs(value - temp) > 1e-6 for value in ran):
        raise BenchError(f"operating points ran at {ran} C, expected {len(WINDOW)} at {temp:g} C")
    names = [f"{name}_{level}" for level in WINDOW for name in NODES]
    names += [f"{key(device)}_{quantity}_{level}" for level in WINDOW for device in devices
              for quantity in ("vds", "vdsat")]
    try:
        values = blocks.echoed(text, names)
    except blocks.BlockError as error:
        raise BenchError(str(error)) from None
    result = {}
    for level in WINDOW:
        point = {name: values[f"{name}_{level}"] for name in NODES}
        margins = {}
        for device in devices:
            vds = values[f"{key(device)}_vds_{level}"]
            vdsat = values[f"{key(device)}_vdsat_{level}"]
            if vdsat <= 0:
                raise BenchError(f"{device} at {level}: Vdsat {vdsat} V")
            margins[device] = vds - vdsat
        point["margins"] = margins
        result[level] = point
    return result


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst(entries, pick):
    """The (value, where) of entries [(value, where)] that pick (min or max) selects."""
    entries = list(entries)
    if not entries:
        raise BenchError("no points to judge")
    if any(not math.isfinite(value) for value, _ in entries):
        raise BenchError("a point is not finite")
    return pick(entries, key=lambda entry: entry[0])


def figures(runs):
    """The three range figures from {condition: {level: point}}, each with where it is set."""
    vbp, error, margin = [], [], []
    for condition, levels in runs.items():
        for level, point in levels.items():
            vbp.append((point["vbp"], (condition, level)))
            error.append((1e3 * abs(point["vrep"] - point["vref"]), (condition, level)))
            margin += [(1e3 * value, (condition, level, device))
                       for device, value in point["margins"].items()]
    return {"vbp_min_v": worst(vbp, min),
            "replica_error_max_mv": worst(error, max),
            "sink_margin_min_mv": worst(margin, min)}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS",
             "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    run = Path(env["SIGNOFF_DIR"])
    devices = sink_devices("\n".join([Path(env["SIGNOFF_NETLIST"]).read_text()]
                                      + [path.read_text() for path in RING]))

    runs = {}
    for tag, vdd, temp in conditions(env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]),
                                     float(env["SIGNOFF_TEMP"])):
        label = f"{env['SIGNOFF_PROCESS']} {vdd:g} V {temp:g} C"
        try:
            text = blocks.simulate(run, f"replica_{tag}", deck(env, devices, vdd, temp))
        except blocks.BlockError as error:
            raise BenchError(str(error)) from None
        runs[label] = points(text, devices, temp)

    with open(run / "replica.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["condition", "vctrl", "device", "margin_mv"] + list(NODES))
        for label, levels in runs.items():
            for level, point in levels.items():
                for device, value in point["margins"].items():
                    writer.writerow([label, level, device, f"{1e3 * value:.1f}"]
                                    + [f"{point[name]:.4f}" for name in NODES])

    for label, levels in runs.items():
        for level, point in levels.items():
            least = min(point["margins"], key=point["margins"].get)
            print(f"# {label}, {level}: vbp {point['vbp']:.3f} V, vbf {point['vbf']:.3f} V, "
                  f"vbn {point['vbn']:.3f} V, vbc {point['vbc']:.3f} V, replica "
                  f"{1e3 * (point['vrep'] - point['vref']):+.1f} mV, least margin {least} "
                  f"{1e3 * point['margins'][least]:.0f} mV")
    results = figures(runs)
    for name, (value, where) in results.items():
        print(f"# {name} set at {', '.join(where)}")
    print(f"vbp_min_v = {results['vbp_min_v'][0]:.4f}")
    print(f"replica_error_max_mv = {results['replica_error_max_mv'][0]:.2f}")
    print(f"sink_margin_min_mv = {results['sink_margin_min_mv'][0]:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as failure:
        print(f"replica bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
