#!/usr/bin/env python3
# ==============================================================================
# behave.py -- run the behavioural loop decks and print their figures
# ==============================================================================

import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scivane import measure  # noqa: E402

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FIGURE = re.compile(r"^(behave_\w+)\s*=\s*(\S+)\s*$")


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a plain SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_parameters(deck, names):
    """Plain numeric .param values of a deck."""
    found = {}
    for line in deck.read_text().splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = spice_number(match.group(2))
    missing = sorted(set(names) - set(found))
    if missing:
        raise ValueError(f"{deck}: no plain .param for {', '.join(missing)}")
    return found


def with_parameters(deck, folder, overrides):
    """Copy of a deck in its run folder with some .param lines replaced."""
    lines = deck.read_text().splitlines()
    for name, value in overrides.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=", re.IGNORECASE)
        lines = [f".param {name} = {value}" if pattern.match(line) else line for line in lines]
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / deck.name
    copy.write_text("\n".join(lines) + "\n")
    return copy


def run_ngspice(deck, folder):
    """Run one deck in its own folder; return its output and CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(deck.name)], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck.name} (exit {result.returncode}); see {folder / 'ngspice.log'}")
    return result.stdout, cpu


# ------------------------------------------------------------------------------
# Transient: phase step
# ------------------------------------------------------------------------------

def transient(deck, folder, overrides):
    deck = with_parameters(deck, folder, overrides)
    # ngspice exits cleanly when its transient fails, so an old waveform must not survive.
    waveform = folder / "behave.txt"
    waveform.unlink(missing_ok=True)
    _, cpu = run_ngspice(deck, folder)
    values = deck_parameters(deck, ["vdd", "fref", "tlock", "tstep"])
    waves = measure.read_wrdata(waveform)
    for name in ("ref", "fb", "vctrl"):
        if name not in waves:
            raise ValueError(f"behave.txt holds no vector {name}")

    level = values["vdd"] / 2
    t_ref = measure.crossings(waves["time"], waves["ref"], level, "rise", hysteresis=0.1 * values["vdd"])
    t_fb = measure.crossings(waves["time"], waves["fb"], level, "rise", hysteresis=0.1 * values["vdd"])
    times, errors = measure.edge_errors(t_ref, t_fb)

    period = 1 / values["fref"]
    t_step = values["tlock"] - values["tstep"]
    if times.size < 40 or abs(times[0] - t_step) > 0.1 * period:
        raise ValueError(f"reference edges do not start at the step ({times.size} edges, first at {times[0]:g} s)")

    # a positive tstep puts the reference early, so fb lags
    step_sign = 1 if values["tstep"] > 0 else -1
    return {
        "behave_locked": measure.locked(times, errors, period, t_fb=t_fb),
        "behave_settling_ns": measure.settling_time(times, errors, t_step) * 1e9,
        "behave_peak_error_ps": measure.peak_error(times, errors, step_sign, t_step=t_step) * 1e12,
        "behave_first_error_ps": errors[0] * 1e12,
        "behave_final_error_ps": measure.final_mean(errors) * 1e12,
        "behave_cpu_s": cpu,
    }


# ------------------------------------------------------------------------------
# AC: closed-loop phase transfer
# ------------------------------------------------------------------------------

AC_FIGURES = ("behave_bw_mhz", "behave_bw_min_mhz", "behave_bw_max_mhz", "behave_peaking_db",
              "behave_peaking_max_db", "behave_pm_deg", "behave_pm_min_deg")


def small_signal(deck, folder, overrides):
    deck = with_parameters(deck, folder, overrides)
    output, cpu = run_ngspice(deck, folder)
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in AC_FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{deck.name} printed no {', '.join(missing)}")
    figures["behave_ac_cpu_s"] = cpu
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Behavioural loop decks")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "behave", help="run folder")
    parser.add_argument("--only", choices=("tran", "ac"), help="run one deck")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="replace a .param of the decks, e.g. kvco=552Meg")
    arguments = parser.parse_args()

    decks = {"ac": ROOT / "benches" / "behave_ac.sp", "tran": ROOT / "benches" / "behave.sp"}
    run = {name: deck for name, deck in decks.items() if arguments.only in (None, name)}
    figures = {}
    try:
        overrides = {}
        for item in arguments.param:
            name, _, value = item.partition("=")
            if not re.fullmatch(r"\w+", name) or not value:
                raise ValueError(f"--param {item!r} is not NAME=VALUE")
            spice_number(value)
            if not any(re.search(rf"^\.param\s+{name}\s*=", deck.read_text(), re.IGNORECASE | re.MULTILINE)
                       for deck in run.values()):
                raise ValueError(f"no deck run here has a .param {name}")
            overrides[name.lower()] = value

        if "ac" in run:
            figures.update(small_signal(run["ac"], arguments.build / "ac", overrides))
        if "tran" in run:
            figures.update(transient(run["tran"], arguments.build / "tran", overrides))
    except (RuntimeError, ValueError, OSError) as error:
        print(f"behave: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not all(math.isfinite(value) for value in figures.values()):
        print("behave: a figure is not finite", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
