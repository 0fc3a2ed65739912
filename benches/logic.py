#!/usr/bin/env python3
# ==============================================================================
# logic.py -- logic bench: scivane_ctrl in Icarus around the loop model
# ==============================================================================

import json
import os
import resource
import shutil
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
BENCH  = ROOT / "tests" / "logic"
PARAMS = ROOT / "tests" / "cases" / "params_tt.json"


class BenchError(RuntimeError):
    pass


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate(folder, cases=""):
    """Build and run the cocotb bench; return the parsed results."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as failure:
        raise BenchError(f"cocotb is not installed: {failure}") from None

    build = folder / "sim_build"
    results = folder / "results.json"
    if results.exists():
        results.unlink()
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [BENCH / "ctrl_tb.sv"]
    if len(sources) < 2:
        raise BenchError("no RTL under rtl/")

    # the runner hands sys.path to the simulator's Python
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    os.environ["LOGIC_PARAMS"] = str(PARAMS)
    os.environ["LOGIC_RESULTS"] = str(results)
    os.environ["LOGIC_CASES"] = cases

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="ctrl_tb", build_dir=build, always=True,
                     timescale=("1ns", "1ps"), build_args=["-g2012"],
                     log_file=folder / "build.log")
        runner.test(test_module="bench_logic", hdl_toplevel="ctrl_tb", build_dir=build,
                    test_dir=folder, log_file=folder / "sim.log")
    except (SystemExit, Exception) as failure:
        raise BenchError(f"simulation failed ({failure!r}), see {folder}") from None
    return read_results(results)


def read_results(path):
    try:
        data = json.loads(Path(path).read_text())
        cases = data["cases"]
        unknown = int(data["unknown_outputs"])
        for case in cases:
            if not isinstance(case["name"], str) or not isinstance(case["passed"], bool) \
                    or not isinstance(case["misses"], list):
                raise ValueError(f"malformed case {case!r}")
    except (OSError, ValueError, KeyError, TypeError) as failure:
        raise BenchError(f"results unreadable: {failure}") from None
    if not cases:
        raise BenchError("no case ran")
    return cases, unknown


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = run_folder()
    cases, unknown = simulate(folder)
    failures = [case for case in cases if not case["passed"]]
    for case in cases:
        state = "pass" if case["passed"] else "MISS " + "; ".join(case["misses"])
        print(f"# {case['name']}: {state} {case['figures'] or ''}".rstrip())

    relocks = [case["figures"].get("relock_us") for case in cases if case["name"].startswith("n_")]
    print(f"failures = {len(failures)}")
    print(f"cases = {len(cases)}")
    print(f"unknown_outputs = {unknown}")
    if relocks and all(value is not None for value in relocks):
        print(f"relock_max_us = {max(relocks):.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
