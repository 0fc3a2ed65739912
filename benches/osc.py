#!/usr/bin/env python3
# ==============================================================================
# osc.py -- band range, overlap and gain of the loaded ring core
# ==============================================================================

import csv
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from scivane import measure  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

BANDS      = 32
SEED_BAND  = 16                 # the operating point that every other run starts its search from
FINE_MID   = 6
FINE_BANDS = (31, 0)            # bands run again at fine codes 0 and 12
LEVELS     = ("vl", "vmid", "vh")
WINDOW     = {"vl": 0.65, "vmid": 0.90, "vh": 1.15}   # at 1.8 V, ratiometric
TILE_LOAD  = "200f"             # clk_out load of the tile's clock tree, estimate

# Each band and level runs from its own operating point. There the plates of
# the units switched off already sit where the keepers hold them, and the ring
# is within 0.15% of its period after two periods (tt, bands 0 to 16 at vl and
# vh; band 4 at vl read 1519.7 ps from 3 ns on and held within 0.1% over 30 ns,
# scratch runs). After a band step in a running ring the plates switched off
# rise over 15 ns and more (band 8 at vl crept 10% over 15 ns at tt), so the
# bands are not stepped within a run.
START_PERIODS = 3               # periods from the operating point before the window
START_MIN  = 3.5e-9             # clk_out's first edge: 2.1 ns at tt, 2.6 ns at ff (band 0 at vl)
PERIODS    = 1                  # whole periods in every window
SLACK      = 1.3                # window against the estimated period, first try
RETRY      = 2.0                # window against the estimated period, second try
LINGER     = 3.0                # start against the first try's, second try
STEPS      = 20                 # time steps a cycle of the run's period (50 read band 0 0.7% higher)
DRIFT_MAX  = 0.015              # last period before a window against the window, unsettled above this
FOLLOW_MAX = 0.03               # clk_out against ring frequency, over a window

# The d2s pair outputs drive its coupling capacitors. In the kicked operating
# point the pair is switched to one side, a full swing from the mean at which
# the running ring holds them, and clk_out then settled over about 10 ns (band 0
# at vl, tt: clock periods 1105 to 1150 ps against the ring's 1172 over the
# first three). Held at their mean in the operating point, the capacitors start
# charged as in the running ring (1157 to 1185 ps from the first period,
# scratch runs side by side).
COUPLED    = ("xd2s.amp_p", "xd2s.amp_n")

# Estimated tt period (ns) at vmid against band code, a quadratic with band 0
# at the extracted core's speed and the slope of the earlier schematic core,
# with the frequency at vl and vh against vmid and the speed of each corner.
# They set only the start, the window length and the time step. A window that
# holds too few edges, or reads unsettled, is run once more, longer.
PERIOD_NS  = (0.95, 0.0646, 0.00055)
LEVEL_RATE = {"vl": 0.82, "vmid": 1.0, "vh": 1.16}
SPEED      = {"tt": 1.0, "ss": 0.74, "ff": 1.38}

FAILURES = re.compile(r"(?im)^.*(error|fatal|timestep too small|singular matrix|"
                      r"could not find|unknown subckt|aborted|non-existent node).*$")


POINTS = []                     # time points of every run, for the CPU figure


class BenchError(Exception):
    pass


class Unsettled(BenchError):
    pass


class ShortWindow(BenchError):
    pass


# ------------------------------------------------------------------------------
# Figures from the points
# ------------------------------------------------------------------------------

def band_span(point):
    return point["vh"] - point["vl"]


def overlap_pct(fast, slow):
    """Shared range of two adjacent bands over the window, as a share of the
    larger span; zero when they do not meet."""
    for point in (fast, slow):
        if band_span(point) <= 0:
            raise ValueError("band with no positive span over the window")
    shared = min(fast["vh"], slow["vh"]) - max(fast["vl"], slow["vl"])
    return 100.0 * max(shared, 0.0) / max(band_span(fast), band_span(slow))


def gain_rel(point, volts):
    """Relative gain (f_vh - f_vl) / f_vmid / (vh - vl), per volt."""
    return band_span(point) / point["vmid"] / (volts["vh"] - volts["vl"])


def fine_step_rel(f_none, f_all, units=12):
    """Relative frequency change for one more fine unit on (negative)."""
    if not (f_none > 0 and f_all > 0):
        raise ValueError("fine-code frequencies must be positive")
    return (f_all / f_none) ** (1.0 / units) - 1.0


def figures(points):
    """Range and overlap of architecture section 8 from {band: point}, which
    must hold every band at every level."""
    if sorted(points) != list(range(BANDS)):
        raise ValueError(f"bands {sorted(points)} are not all {BANDS}")
    for band, point in points.items():
        missing = [level for level in LEVELS if not np.isfinite(point.get(level, np.nan))]
        if missing:
            raise ValueError(f"band {band}: no frequency at {', '.join(missing)}")
    return {"f_low_mhz": min(min(p["vl"], p["vh"]) for p in points.values()) / 1e6,
            "f_high_mhz": max(max(p["vl"], p["vh"]) for p in points.values()) / 1e6,
            "overlap_min_pct": min(overlap_pct(points[b], points[b + 1]) for b in range(BANDS - 1))}


# ------------------------------------------------------------------------------
# Windows and their frequencies
# ------------------------------------------------------------------------------

def period_estimate(band, level, speed):
    offset, slope, curve = PERIOD_NS
    return (offset + slope * band + curve * band * band) * 1e-9 / (speed * LEVEL_RATE[level])


def segment(band, level, speed, slack=SLACK, linger=1.0):
    """(band, level, 0, measure from, end) of one run from its own operating point."""
    period = period_estimate(band, level, speed)
    start = linger * max(START_MIN, START_PERIODS * period)
    return (band, level, 0.0, start, start + slack * (PERIODS + 1) * period)


def window_frequency(edges, t0, t1):
    """Frequency over the whole periods between t0 and t1, and the change of
    the period from the one just before the window to the last in it, as a
    share."""
    edges = np.asarray(edges, dtype=float)
    if np.any(np.diff(edges) <= 0):
        raise BenchError("edge times do not rise")
    inside = edges[(edges >= t0) & (edges <= t1)]
    if inside.size < PERIODS + 1:
        raise ShortWindow(f"{inside.size} edges from {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns, "
                          f"{PERIODS + 1} needed")
    before = edges[edges < t0]
    if before.size == 0:
        raise ShortWindow(f"no edge before {t0 * 1e9:.2f} ns to judge settling by")
    periods = np.diff(np.concatenate((before[-1:], inside)))
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    return float(frequency), float((periods[-1] - periods[0]) / periods.mean())


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def kit_cells():
    path = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise BenchError(f"kit cells not found at {path} (is PDK_ROOT set?)")
    return path


def pwl_bits(segments, vdd):
    """Inverted code bits as PWL sources (kit inverters restore them), 50 ps edges."""
    lines = []
    for bit in range(5):
        points = []
        last = None
        for band, _, start, _, _ in segments:
            value = 0.0 if (band >> bit) & 1 else vdd
            if last is None:
                points.append(f"0 {value:.4f}")
            elif value != last:
                points += [f"{start:.5e} {last:.4f}", f"{start + 50e-12:.5e} {value:.4f}"]
            last = value
        lines.append(f"vsrc_c{bit} c{bit}_n 0 pwl({' '.join(points)})")
        lines.append(f"xinv_c{bit} c{bit}_n 0 0 vddb vddb c{bit} sky130_fd_sc_hd__inv_1")
    return lines


def deck(name, env, fine, segments, tmax, nodeset=None, seed=False):
    """The ring core, its bias and buffer over the segments; nodeset guides the
    operating-point search, and seed writes the operating point instead of a run."""
    vdd = float(env["SIGNOFF_VDD"])
    volts = {level: WINDOW[level] * vdd / 1.8 for level in LEVELS}
    lines = [f"* {name}: ring core over bands and vctrl, fine {fine}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {kit_cells()}"]
    lines += [".option method=trap noinit klu", "",
              f"vdd vdd 0 {vdd}", f"vddb vddb 0 {vdd}",
              "xbias vdd 0 ib_cp ib_ring ib_swing ib_comp ib_buf vl vmid vh bias",
              "xrbias vdd 0 vctrl vmid ib_ring ib_swing vbf vbn vbp ringbias",
              "xcore vdd 0 vbf vbn vbp c0 c1 c2 c3 c4 " + " ".join(f"f{k}" for k in range(12))
              + " 0 o1p o1n o2p o2n o3p o3n ringcore",
              "xd2s vdd 0 o3p o3n ib_buf ck d2s",
              "xdiv2 vdd 0 ck q div2",
              "xgate vdd 0 rst_n ck gate_en clk_out cgate",
              f"cload clk_out 0 {TILE_LOAD}"]

    # vctrl steps between levels, 100 ps edges
    points = []
    last = None
    for _, level, start, _, _ in segments:
        value = volts[level]
        if last is None:
            points.append(f"0 {value:.4f}")
        elif value != last:
            points += [f"{start:.5e} {last:.4f}", f"{start + 100e-12:.5e} {value:.4f}"]
        last = value
    lines.append(f"vctl vctrl 0 pwl({' '.join(points)})")

    lines += pwl_bits(segments, vdd)
    lines.append("* fine code, rst_n and gate_en: static, through kit inverters")
    statics = {f"f{k}": int(k < fine) for k in range(12)}
    statics.update({"rst_n": 1, "gate_en": 1})
    for net, bit in statics.items():
        lines.append(f"vsrc_{net} {net}_n 0 {0.0 if bit else vdd:.4f}")
        lines.append(f"xinv_{net} {net}_n 0 0 vddb vddb {net} sky130_fd_sc_hd__inv_1")

    held = {node: nodeset[node] for node in COUPLED if node in (nodeset or {})}
    lines.append(f".ic v(o1p)={vdd} v(o1n)={vdd - 0.5}"
                 + "".join(f" v({node})={value:.6g}" for node, value in held.items()))
    names = sorted(set(nodeset or {}) - set(held))
    lines += [".nodeset " + " ".join(f"v({node})={nodeset[node]:.6g}" for node in names[k:k + 8])
              for k in range(0, len(names), 8)]
    if seed:
        lines += [".control", "set filetype=ascii", "tran 1p 1p", f"write {name}.raw", "quit", ".endc",
                  ".end", ""]
        return "\n".join(lines)
    stop = segments[-1][4]
    lines += [".save v(o3p) v(o3n) v(clk_out)",
              f".tran 10p {stop:.5e} 0 {tmax:.3e}",
              ".control", "run", f"wrdata {name}.txt v(o3p) v(o3n) v(clk_out)", "quit", ".endc",
              ".end", ""]
    return "\n".join(lines)


def ngspice(run, name, text):
    path = run / f"{name}.sp"
    path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=run, capture_output=True,
                                text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice timed out") from None
    output = result.stdout + result.stderr
    (run / f"{name}.log").write_text(output)
    failing = [match.group(0).strip() for match in FAILURES.finditer(output)]
    if result.returncode != 0 or failing:
        detail = failing[0] if failing else f"exit {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({detail}); see {run / (name + '.log')}")
    if (run / f"{name}.raw").is_file():
        return measure.raw_points(run / f"{name}.raw")
    data = measure.read_wrdata(run / f"{name}.txt")
    POINTS.append(data["time"].size)
    return data


def seed_state(run, env):
    """Node voltages at the operating point of band SEED_BAND at vmid, the ring
    kicked, with the d2s pair outputs at their mean (see COUPLED)."""
    segments = [segment(SEED_BAND, "vmid", 1.0)]
    vectors, points = ngspice(run, "seed", deck("seed", env, FINE_MID, segments, 1e-12, seed=True))
    state = {name[2:-1]: float(value) for (name, kind), value in zip(vectors, points[0])
             if kind == "voltage" and name.startswith("v(") and "#" not in name}
    for node in ("vctrl", "o3p", "o3n", "clk_out") + COUPLED:
        if node not in state:
            raise BenchError(f"seed: node {node} missing from the operating point")
    mean = sum(state[node] for node in COUPLED) / len(COUPLED)
    state.update({node: mean for node in COUPLED})
    return {node: value for node, value in state.items() if node not in ("o1p", "o1n")}


def run_point(run, env, name, fine, band, level, state):
    """(frequency, drift) of one band at one level, each run from its operating point."""
    vdd = float(env["SIGNOFF_VDD"])
    speed = SPEED.get(env["SIGNOFF_CORNER"], 1.0)
    tmax = period_estimate(band, level, speed) / STEPS
    try:
        segments = [segment(band, level, speed)]
        data = ngspice(run, name, deck(name, env, fine, segments, tmax, state))
        return frequencies(data, segments, vdd, name)[(band, level)]
    except (ShortWindow, Unsettled) as error:
        print(f"# {error}; run again with a longer start and window", flush=True)
    segments = [segment(band, level, speed, RETRY, LINGER)]
    data = ngspice(run, name, deck(name, env, fine, segments, tmax, state))
    return frequencies(data, segments, vdd, name)[(band, level)]


def frequencies(data, segments, vdd, name="run"):
    """{(band, level): (frequency, drift)} from the ring's differential
    crossings in each window, with clk_out held to the same frequency."""
    missing = [key for key in ("time", "v(o3p)", "v(o3n)", "v(clk_out)") if key not in data]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in the waveform")
    ring = measure.crossings(data["time"], data["v(o3p)"] - data["v(o3n)"], 0.0, "rise")
    clock = measure.crossings(data["time"], data["v(clk_out)"], vdd / 2, "rise", hysteresis=0.2 * vdd)
    results = {}
    for band, level, _, t0, t1 in segments:
        try:
            f_ring, drift = window_frequency(ring, t0, t1)
            f_clock, _ = window_frequency(clock, t0, t1)
        except BenchError as error:
            raise type(error)(f"{name}, band {band} at {level}: {error}") from None
        if abs(f_clock / f_ring - 1.0) > FOLLOW_MAX:
            raise BenchError(f"{name}, band {band} at {level}: clk_out at {f_clock / 1e6:.1f} MHz "
                             f"does not follow the ring at {f_ring / 1e6:.1f} MHz")
        if abs(drift) > DRIFT_MAX:
            raise Unsettled(f"{name}, band {band} at {level}: period moved {100 * drift:.1f}% "
                            "within its window (not settled)")
        results[(band, level)] = (f_ring, drift)
    return results


def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    env = environment()
    run = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    volts = {level: WINDOW[level] * vdd / 1.8 for level in LEVELS}
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                                    "set wr_singlescale\nset wr_vecnames\n")

    state = seed_state(run, env)
    measured = {}
    for band in range(BANDS):
        for level in LEVELS:
            measured[(band, FINE_MID, level)] = run_point(run, env, f"b{band:02d}_{level}", FINE_MID,
                                                      band, level, state)
    for fine in (0, 12):
        for band in FINE_BANDS:
            measured[(band, fine, "vmid")] = run_point(run, env, f"b{band:02d}_fine{fine:02d}", fine,
                                                   band, "vmid", state)

    points = {}
    for (band, fine, level), (frequency, _) in measured.items():
        if fine == FINE_MID:
            points.setdefault(band, {})[level] = frequency
    results = figures(points)
    gains = {band: gain_rel(point, volts) for band, point in points.items()}
    steps = {band: fine_step_rel(measured[(band, 0, "vmid")][0], measured[(band, 12, "vmid")][0])
             for band in FINE_BANDS}

    with open(run / "osc.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "vctrl_v", "f_mhz", "drift_pct"])
        for (band, fine, level), (frequency, drift) in sorted(measured.items()):
            writer.writerow([band, fine, f"{volts[level]:.4f}", f"{frequency / 1e6:.4f}",
                             f"{100 * drift:.3f}"])
    with open(run / "osc_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_vl_mhz", "f_vmid_mhz", "f_vh_mhz", "gain_rel_per_v",
                         "gain_mhz_per_v", "fine_step_rel"])
        for band, point in sorted(points.items()):
            step = steps.get(band)
            writer.writerow([band] + [f"{point[level] / 1e6:.4f}" for level in LEVELS]
                            + [f"{gains[band]:.4f}",
                               f"{band_span(point) / (volts['vh'] - volts['vl']) / 1e6:.2f}",
                               "" if step is None else f"{step:.5f}"])

    print(f"f_low_mhz = {results['f_low_mhz']:.2f}")
    print(f"f_high_mhz = {results['f_high_mhz']:.2f}")
    print(f"overlap_min_pct = {results['overlap_min_pct']:.2f}")
    print(f"gain_rel_min_per_v = {min(gains.values()):.4f}")
    print(f"gain_rel_max_per_v = {max(gains.values()):.4f}")
    for band in FINE_BANDS:
        print(f"fine_step_band{band}_pct = {100 * steps[band]:.3f}")
    print(f"drift_max_pct = {100 * max(abs(drift) for _, drift in measured.values()):.3f}")
    print(f"time_points = {sum(POINTS)}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as failure:
        print(f"osc bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
