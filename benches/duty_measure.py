#!/usr/bin/env python3
# ==============================================================================
# duty_measure.py -- clk_out duty and buffer power of the duty testbench
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from scivane import measure  # noqa: E402

# A ring frequency further than this from its target means the deck picked
# the wrong band, so the run fails rather than report a duty at another
# frequency. clk_out is not checked against it: a clk_out that drops pulses
# or sticks must read as a wrong duty, not as a run that cannot be judged.
FREQUENCY_TOL = 0.20


def high_fraction(t, v, level, start, end):
    """Share of [start, end] that v spends above level, v taken as piecewise linear."""
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    above = np.interp(times, t, v) - level
    step = np.diff(times)
    first, second = above[:-1], above[1:]
    crossing = (first >= 0) != (second >= 0)
    share = np.where(crossing, np.maximum(first, second) / np.where(crossing, np.abs(first) + np.abs(second), 1.0),
                     (first >= 0).astype(float))
    return float(np.sum(share * step) / (end - start))


def period_duties(t, v, level, t0, periods, period):
    """High share of each clk_out period from its first rise after t0, spanning periods ring periods.

    The spans start at the first rise after t0, within one ring period of it.
    A clk_out whose first rise comes later has dropped pulses from t0 on, and
    the spans start at t0, so that gap reads as a span with little or no
    high time.

    Each span between rises is judged by the time it spends above the level,
    so a runt pulse or a second edge inside it still gives a figure, and a
    span of two ring periods (a dropped pulse) reads as half its duty. A
    clock that stops rising is judged from its last rise (or from t0) over
    the ring periods left, so a stuck output reads 0 or 100%."""
    rises = measure.crossings(t, v, level, "rise", 0.1 * level)
    rises = rises[rises >= t0]
    edges = [float(rises[0])] if rises.size and rises[0] <= t0 + period else [float(t0)]
    rises = rises[rises < edges[0] + 2 * (periods + 1) * period]
    for rise in rises:
        if edges[-1] - edges[0] > (periods - 0.5) * period:
            break
        if rise > edges[-1]:
            edges.append(float(rise))
    covered = round((edges[-1] - edges[0]) / period)
    if covered < periods:
        edges.append(edges[-1] + (periods - covered) * period)
    if edges[-1] > t[-1]:
        raise ValueError(f"the run ends at {t[-1]:g} s, before {periods} periods from {edges[0]:g} s")

    duties = np.array([high_fraction(t, v, level, a, b) for a, b in zip(edges[:-1], edges[1:])])
    return duties, edges[0], edges[-1]


def read_windows(path):
    """Lines of 'window TARGET_HZ T0_S PERIODS FILE' written by the deck, FILE
    being the waveform of the window's run, in the same folder."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no window file")
    windows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 5 or fields[0] != "window" or "/" in fields[4]:
            raise ValueError(f"{path}:{number}: unparsed line {line!r}")
        try:
            windows.append((float(fields[1]), float(fields[2]), int(fields[3]), fields[4]))
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed line {line!r}") from None
    if not windows:
        raise ValueError(f"{path}: no windows")
    return windows


def ring_frequency(t, differential, t0, periods):
    """Mean frequency of the ring over periods from t0, from rising zero crossings of o3p - o3n."""
    rises = measure.crossings(t, differential, 0.0, "rise", 0.02)
    rises = rises[rises >= t0]
    if rises.size < periods + 1:
        raise ValueError(f"{rises.size} ring periods after {t0:g} s, {periods + 1} needed")
    return float(periods / (rises[periods] - rises[0]))


def figures(data, windows):
    """Smallest and largest duty in percent, the ring's frequency in each window, and d2s and cgate power in the first."""
    t = data["time"]
    vdd = float(np.mean(data["v(vdd)"]))
    differential = data["v(o3p)"] - data["v(o3n)"]
    lowest, highest, results = 1e9, -1e9, {}
    for index, (target, t0, periods) in enumerate(windows):
        frequency = ring_frequency(t, differential, t0, periods)
        if abs(frequency / target - 1) > FREQUENCY_TOL:
            raise ValueError(f"the ring runs at {frequency / 1e6:.1f} MHz in the window for {target / 1e6:.0f} MHz")
        duties, start, end = period_duties(t, data["v(clk_out)"], vdd / 2, t0, periods, 1 / frequency)
        lowest = min(lowest, 100 * duties.min())
        highest = max(highest, 100 * duties.max())
        results[f"duty_f_{target / 1e6:.0f}_mhz"] = frequency / 1e6
        if index == 0:
            for name, vector in (("d2s", "i(vbuf)"), ("gate", "i(vgate)")):
                results[f"duty_{name}_power_uw"] = -1e6 * vdd * measure.mean_value(t, data[vector], start, end)
    results["duty_min_pct"] = lowest
    results["duty_max_pct"] = highest
    return results


def combined(parts):
    """The figures of the windows taken together, in window order: the
    smallest and largest duty over all, each window's frequency, and the
    powers of the first."""
    if not parts:
        raise ValueError("no windows")
    result = {"duty_min_pct": min(part["duty_min_pct"] for part in parts),
              "duty_max_pct": max(part["duty_max_pct"] for part in parts)}
    for index, part in enumerate(parts):
        for name, value in part.items():
            if name.startswith("duty_f_"):
                if name in result:
                    raise ValueError(f"two windows give {name}")
                result[name] = value
            elif name.endswith("_power_uw") and index == 0:
                result[name] = value
    return result


def window_figures(folder, windows):
    """Figures of each window from its own run's waveform file."""
    parts = []
    for target, t0, periods, name in windows:
        data = measure.read_wrdata(Path(folder) / name)
        for vector in ("v(vdd)", "v(clk_out)", "v(o3p)", "v(o3n)", "i(vbuf)", "i(vgate)"):
            if vector not in data:
                raise ValueError(f"{name} has no {vector}")
        parts.append(figures(data, [(target, t0, periods)]))
    return combined(parts)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name, value in window_figures(folder, read_windows(folder / "duty_windows.txt")).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
