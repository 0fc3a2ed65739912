# ==============================================================================
# cosim.py -- the logic in the loop: Icarus builds, relock runs
# ==============================================================================

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
RTL     = ROOT / "rtl"
BENCH   = ROOT / "tests" / "logic"
WRAPPER = ROOT / "benches" / "cosim" / "scivane_cosim.sv"
DECK    = ROOT / "benches" / "cosim" / "check.sp"
N_VALUES  = (8, 10, 12, 14, 16)
END_CODES = (0, 12)
# the logic bench's miss for a relock past the specification's 10 us
RELOCK_MISS = "relock over 10 us:"


class CosimError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise CosimError(f"no SystemVerilog under {RTL}")
    return sources


# ------------------------------------------------------------------------------
# d_cosim build
# ------------------------------------------------------------------------------

def cosim_command(output, n=16, band=8, fine=6, preset=True):
    """The iverilog command that builds the .vvp for ngspice's ivlng."""
    if n not in (8, 10, 12, 14, 16) or not 0 <= band <= 31 or not 0 <= fine <= 12:
        raise CosimError(f"preset N {n}, band {band} or fine code {fine} out of range")
    return ["iverilog", "-g2012", "-o", str(output), "-s", "scivane_cosim",
            f"-Pscivane_cosim.PRESET={int(bool(preset))}",
            f"-Pscivane_cosim.PRESET_N={n}",
            f"-Pscivane_cosim.PRESET_BAND={band}",
            f"-Pscivane_cosim.PRESET_FINE={fine}",
            str(WRAPPER)] + [str(path) for path in rtl_sources()]


def build_cosim(output, n=16, band=8, fine=6, preset=True):
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog not on PATH")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(cosim_command(output, n, band, fine, preset),
                            capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise CosimError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return output


def check_cosim(workdir):
    """Run the d_cosim check deck; return its measures as a dict."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    build_cosim(workdir / "scivane_cosim.vvp", n=16, band=8, fine=6)
    shutil.copy(DECK, workdir / "check.sp")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=workdir,
                            capture_output=True, text=True, timeout=300)
    (workdir / "check.log").write_text(result.stdout + result.stderr)
    measures = {}
    for line in result.stdout.splitlines():
        found = re.match(r"^\s*(\w+)\s+=\s+([-+0-9.eE]+)", line)
        if found:
            measures[found.group(1)] = float(found.group(2))
    expected = {"gate_zero": 0, "gate_start": 1.8, "band_start": 1.8, "hold_start": 0, "band_b4": 0, "band_b3": 1.8, "band_b0": 0, "fine_f5": 1.8, "fine_f6": 0,
                "m_m3": 1.8, "m_m0": 0, "hold_locked": 0, "gate_locked": 1.8,
                "lock_locked": 1.8, "gate_lost": 0, "lock_lost": 0}
    if result.returncode != 0 or set(expected) - set(measures):
        raise CosimError(f"check deck failed, see {workdir / 'check.log'}")
    wrong = {name: measures[name] for name, value in expected.items()
             if abs(measures[name] - value) > 0.1}
    if wrong:
        raise CosimError(f"check deck read {wrong}")
    return measures


# ------------------------------------------------------------------------------
# The logic bench in Icarus under cocotb
# ------------------------------------------------------------------------------

def run_logic_bench(folder, params_path, cases=()):
    """Build and run the cocotb bench around the plant; return (cases, unknown outputs)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CosimError(f"{tool} not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as failure:
        raise CosimError(f"cocotb is not installed: {failure}") from None

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.json"
    if results.exists():
        results.unlink()
    sources = rtl_sources() + [BENCH / "ctrl_tb.sv"]

    # the runner hands sys.path to the simulator's Python
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    os.environ["LOGIC_PARAMS"] = str(Path(params_path).resolve())
    os.environ["LOGIC_RESULTS"] = str(results.resolve())
    os.environ["LOGIC_CASES"] = ",".join(cases)

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="ctrl_tb", build_dir=folder / "sim_build",
                     always=True, timescale=("1ns", "1ps"), build_args=["-g2012"],
                     log_file=folder / "build.log")
        runner.test(test_module="bench_logic", hdl_toplevel="ctrl_tb",
                    build_dir=folder / "sim_build", test_dir=folder, log_file=folder / "sim.log")
    except (SystemExit, Exception) as failure:
        raise CosimError(f"simulation failed ({failure!r}), see {folder}") from None
    return read_results(results, cases)


def read_results(path, expected=()):
    try:
        data = json.loads(Path(path).read_text())
        rows = data["cases"]
        unknown = int(data["unknown_outputs"])
        for row in rows:
            if not isinstance(row["name"], str) or not isinstance(row["passed"], bool) \
                    or not isinstance(row["misses"], list) or not isinstance(row["figures"], dict):
                raise ValueError(f"malformed case {row!r}")
    except (OSError, ValueError, KeyError, TypeError) as failure:
        raise CosimError(f"results unreadable: {failure}") from None
    if not rows:
        raise CosimError("no case ran")
    missing = (set(expected) | set(data.get("selected", ()))) - {row["name"] for row in rows}
    if missing:
        raise CosimError(f"cases missing from the results: {sorted(missing)}")
    return rows, unknown


def change_cases():
    return [(a, b, fine) for fine in END_CODES for a in N_VALUES for b in N_VALUES if a != b]


def relock_times(params, workdir):
    """The 20 changes of N from fine codes 0 and 12, with the logic in the loop.

    relock_s runs from the write of N to the later of the first clk_out edge
    after the gate opens and the phase error's last entry into 100 ps; it is
    None when the loop did not relock. failed is set when the loop did not
    relock or the sequence missed a check; a relock over 10 us alone is a
    figure for the caller to judge, not a failure."""
    from scivane import params as loop_params

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    params_path = workdir / "relock_params.json"
    loop_params.save(params, params_path)
    names = [f"n_{a}_to_{b}_fine_{fine}" for a, b, fine in change_cases()]
    rows, _ = run_logic_bench(workdir / "relock", params_path, names)
    by_name = {row["name"]: row for row in rows}
    cases = []
    for (a, b, fine), name in zip(change_cases(), names):
        row = by_name[name]
        relock_us = row["figures"].get("relock_us")
        sequence = [miss for miss in row["misses"] if not miss.startswith(RELOCK_MISS)]
        cases.append({"n_from": a, "n_to": b, "fine_start": fine,
                      "relock_s": None if relock_us is None else relock_us * 1e-6,
                      "failed": relock_us is None or bool(sequence), "misses": row["misses"]})
    return cases


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="scivane_ctrl for ngspice d_cosim")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="compile the .vvp for ivlng")
    build.add_argument("output")
    build.add_argument("--n", type=int, default=16)
    build.add_argument("--band", type=int, default=8)
    build.add_argument("--fine", type=int, default=6)
    build.add_argument("--no-preset", action="store_true")
    check = commands.add_parser("check", help="run the d_cosim check deck")
    check.add_argument("--workdir", default=str(ROOT / "build" / "cosim"))
    args = parser.parse_args(argv)

    if args.command == "build":
        build_cosim(args.output, args.n, args.band, args.fine, not args.no_preset)
        print(" ".join(cosim_command(args.output, args.n, args.band, args.fine, not args.no_preset)))
    else:
        for name, value in check_cosim(args.workdir).items():
            print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
