#!/usr/bin/env python3
# ==============================================================================
# logic.py -- logic bench: scivane_ctrl in Icarus around the loop model
# ==============================================================================

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "params_tt.json"
sys.path.insert(0, str(ROOT))

from scivane.cosim import CosimError, run_logic_bench


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def synthesise(folder):
    """Generic Yosys synthesis of scivane_ctrl; returns its cell count."""
    if shutil.which("yosys") is None:
        raise CosimError("yosys not on PATH")
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = (f"read_slang {sources} --top scivane_ctrl; "
              "synth -top scivane_ctrl -flatten; check -assert; stat")
    # ABC hangs where TMPDIR is long
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-p", script], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=300)
    (folder / "yosys.log").write_text(result.stdout + result.stderr)
    cells = re.findall(r"^\s+(\d+) cells$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not cells:
        raise CosimError(f"yosys failed, see {folder / 'yosys.log'}")
    return int(cells[-1])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = run_folder()
    cells = synthesise(folder)
    cases, unknown = run_logic_bench(folder, PARAMS)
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
    print(f"synth_cells = {cells}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CosimError as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
