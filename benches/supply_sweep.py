#!/usr/bin/env python3
# ==============================================================================
# supply_sweep.py -- open-loop ring and buffer under supply tones and a step
# ==============================================================================

import importlib.util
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

TONES_MHZ     = [2, 10, 25, 50]
STEP_SIZE     = 50e-3
STEP_RISE     = 1e-9
STEP_BEFORE   = 25e-9         # quiet edges ahead of the step, from SETTLE
STEP_WINDOW   = 200e-9        # error and settled shift read over this
SIGN_OFF_MHZ  = 25            # the quiet run's own figures, over the psr bench's window
# the 2 MHz pair runs 2 us at 200 steps a cycle, about 40 min of CPU each
SWEEP_TIMEOUT = 3 * 3600
GROUPS        = [("quiet", "tone2"), ("tone10", "tone25"), ("step", "tone50")]

SETTLE = bench_module.SETTLE
TARGET = bench_module.TARGET


def step_times():
    start = SETTLE + STEP_BEFORE
    return start, start + STEP_WINDOW


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def decks(bench, band, vctrl):
    """Quiet run as long as the slowest tone's, one deck a tone, and the step deck."""
    every = tuple(bench_module.DOMAINS)
    slowest = min(TONES_MHZ) * 1e6
    result = {"quiet": bench.ripple("quiet", band, vctrl, every, 0.0, tone=slowest)}
    for tone in TONES_MHZ:
        result[f"tone{tone}"] = bench.ripple(f"tone{tone}", band, vctrl, every, tone=tone * 1e6)
    start, stop = step_times()
    result["step"] = bench.ripple("step", band, vctrl, every, step=(start, STEP_SIZE, STEP_RISE),
                                  tstop=stop + 3 / TARGET)
    return result


def run(bench, band, vctrl, gain):
    """All decks, two at a time, longest first; the quiet run may move vctrl once."""
    for attempt in ("", "2"):
        lines = decks(bench, band, vctrl)
        results = bench.ngspice_together({name: lines[name] for name in GROUPS[0]}, SWEEP_TIMEOUT)
        still = bench.quiet_figures(results["quiet"], tone=SIGN_OFF_MHZ * 1e6)
        error = still["frequency"] / TARGET - 1
        if abs(error) <= bench_module.TOLERANCE:
            break
        if attempt:
            raise BenchError(f"the quiet run runs at {still['frequency'] / 1e6:.2f} MHz, "
                             f"outside {bench_module.TOLERANCE:.0%} of {TARGET / 1e6:.0f} MHz")
        vctrl -= error * TARGET / gain
        print(f"# {still['frequency'] / 1e6:.2f} MHz, vctrl moved to {vctrl:.4f} V", flush=True)

    for group in GROUPS[1:]:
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
        added = bench.added(results[f"tone{tone}"], quiet, tone=tone * 1e6)
        print(f"# tone {tone} MHz: {added['edges']} edges, vctrl {added['vctrl_pp'] * 1e3:.3f} mV pp, "
              f"vbp {added['vbp_pp'] * 1e3:.2f} mV pp", flush=True)
        print(f"tone{tone}_ring_tie_pp_ps = {added['ring'] * 1e12:.2f}")
        print(f"tone{tone}_tie_pp_ps = {added['clk_out'] * 1e12:.2f}")

    # step, against the same quiet run
    start, stop = step_times()
    edges = bench.edges(results["step"])["clk_out"]
    reference = bench.edges(quiet)["clk_out"]
    step = psr.step_error(edges, reference, SETTLE, start, stop)
    print(f"# step: {step['before_pp'] * 1e12:.3f} ps pp against the quiet run before it; "
          f"shift {step['shift_third_quarter'] * 1e6:.0f} ppm over the third quarter of the window, "
          f"{step['shift_last_quarter'] * 1e6:.0f} over the last", flush=True)
    print(f"step50_before_pp_ps = {step['before_pp'] * 1e12:.3f}")
    print(f"step50_peak_error_ps = {step['peak'] * 1e12:.1f}")
    print(f"step50_tie_pp_ps = {step['pp'] * 1e12:.2f}")
    print(f"step50_shift_ppm = {step['shift'] * 1e6:.0f}")
    print(f"step50_shift_mhz = {step['shift'] * step['frequency'] / 1e6:.3f}")
    print(f"cpu_s = {bench_module.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as failure:
        print(f"supply sweep failed: {failure}", file=sys.stderr)
        sys.exit(1)
