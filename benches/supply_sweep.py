#!/usr/bin/env python3
# ==============================================================================
# supply_sweep.py -- open-loop ring and buffer under supply tones and a step
# ==============================================================================

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from scivane import psr  # noqa: E402

spec = importlib.util.spec_from_file_location("psr_bench", ROOT / "benches" / "psr.py")
bench_module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_module)
BenchError = bench_module.BenchError

# ------------------------------------------------------------------------------
# Sweep settings
# ------------------------------------------------------------------------------

# 2 MHz adds the two longest decks, 2 us each
TONES_MHZ     = [float(tone) for tone in os.environ.get("SUPPLY_TONES_MHZ", "2,10,25,50").split(",")]
STEP_SIZE     = 50e-3
STEP_RISE     = 1e-9
STEP_BEFORE   = 25e-9         # quiet edges ahead of the step, from SETTLE
STEP_WINDOW   = 200e-9        # error and settled shift read over this
STEP_NAME     = f"step{STEP_SIZE * 1e3:g}"
SIGN_OFF_MHZ  = 25            # the quiet run's own figures, over the psr bench's window
SWEEP_TIMEOUT = 3 * 3600      # wall seconds for a pair of decks

SETTLE = bench_module.SETTLE
TARGET = bench_module.TARGET


def step_times():
    start = SETTLE + STEP_BEFORE
    return start, start + STEP_WINDOW


def lengths():
    """Run length of each deck (s)."""
    result = {tone_name(tone): SETTLE + bench_module.TONE_PERIODS / (tone * 1e6) + 3 / TARGET
              for tone in TONES_MHZ}
    result["step"] = step_times()[1] + 3 / TARGET
    result["quiet"] = max(result.values())
    return result


def tone_name(tone):
    return f"tone{tone:g}"


def groups():
    """Decks in pairs: the quiet run with the slowest tone, then the rest longest first."""
    length = lengths()
    slowest = tone_name(min(TONES_MHZ))
    rest = sorted((name for name in length if name not in ("quiet", slowest)), key=length.get, reverse=True)
    return [("quiet", slowest)] + [tuple(rest[index:index + 2]) for index in range(0, len(rest), 2)]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def decks(bench, band, vctrl):
    """Quiet run as long as the longest, one deck a tone, and the step deck."""
    every = tuple(bench_module.DOMAINS)
    result = {"quiet": bench.ripple("quiet", band, vctrl, every, 0.0, tone=min(TONES_MHZ) * 1e6,
                                    tstop=lengths()["quiet"])}
    for tone in TONES_MHZ:
        result[tone_name(tone)] = bench.ripple(tone_name(tone), band, vctrl, every, tone=tone * 1e6)
    start, stop = step_times()
    result["step"] = bench.ripple("step", band, vctrl, every, step=(start, STEP_SIZE, STEP_RISE),
                                  tstop=lengths()["step"])
    return result


def run(bench, band, vctrl, gain):
    """All decks, two at a time, longest first; the quiet run may move vctrl once."""
    pairs = groups()
    for attempt in ("", "2"):
        lines = decks(bench, band, vctrl)
        results = bench.ngspice_together({name: lines[name] for name in pairs[0]}, SWEEP_TIMEOUT)
        still = bench.quiet_figures(results["quiet"], tone=SIGN_OFF_MHZ * 1e6)
        error = still["frequency"] / TARGET - 1
        if abs(error) <= bench_module.TOLERANCE:
            break
        if attempt:
            raise BenchError(f"the quiet run runs at {still['frequency'] / 1e6:.2f} MHz, "
                             f"outside {bench_module.TOLERANCE:.0%} of {TARGET / 1e6:.0f} MHz")
        vctrl -= error * TARGET / gain
        print(f"# {still['frequency'] / 1e6:.2f} MHz, vctrl moved to {vctrl:.4f} V", flush=True)

    for group in pairs[1:]:
        results.update(bench.ngspice_together({name: lines[name] for name in group}, SWEEP_TIMEOUT))
    return vctrl, still, results


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    bench = bench_module.Bench(bench_module.environment())
    band, vctrl, gain, _ = bench.band_and_vctrl()
    print(f"# band {band}, vctrl {vctrl:.4f} V from the fit", flush=True)
    vctrl = bench.trim(band, vctrl, gain)
    vctrl, still, results = run(bench, band, vctrl, gain)
    quiet = results["quiet"]

    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"frequency_mhz = {still['frequency'] / 1e6:.2f}")
    print(f"quiet_tie_pp_ps = {still['own'] * 1e12:.2f}")

    # tones, as the psr bench reads its own
    for tone in TONES_MHZ:
        added = bench.added(results[tone_name(tone)], quiet, tone=tone * 1e6)
        print(f"# tone {tone:g} MHz: {added['edges']} edges, vctrl {added['vctrl_pp'] * 1e3:.3f} mV pp, "
              f"vbp {added['vbp_pp'] * 1e3:.2f} mV pp", flush=True)
        print(f"{tone_name(tone)}_ring_tie_pp_ps = {added['ring'] * 1e12:.2f}")
        print(f"{tone_name(tone)}_tie_pp_ps = {added['clk_out'] * 1e12:.2f}")

    # step, against the same quiet run
    start, stop = step_times()
    edges = bench.edges(results["step"])["clk_out"]
    reference = bench.edges(quiet)["clk_out"]
    step = psr.step_error(edges, reference, SETTLE, start, stop)
    print(f"# step: {step['before_pp'] * 1e12:.3f} ps pp against the quiet run before it; "
          f"shift {step['shift_third_quarter'] * 1e6:.0f} ppm over the third quarter of the window, "
          f"{step['shift_last_quarter'] * 1e6:.0f} over the last", flush=True)
    print(f"{STEP_NAME}_before_pp_ps = {step['before_pp'] * 1e12:.3f}")
    print(f"{STEP_NAME}_peak_error_ps = {step['peak'] * 1e12:.1f}")
    print(f"{STEP_NAME}_tie_pp_ps = {step['pp'] * 1e12:.2f}")
    print(f"{STEP_NAME}_shift_ppm = {step['shift'] * 1e6:.0f}")
    print(f"{STEP_NAME}_shift_mhz = {step['shift'] * step['frequency'] / 1e6:.3f}")
    print(f"cpu_s = {bench_module.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as failure:
        print(f"supply sweep failed: {failure}", file=sys.stderr)
        sys.exit(1)
