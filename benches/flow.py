#!/usr/bin/env python3
# ==============================================================================
# flow.py -- scivane_ctrl through the stock OpenROAD flow: slack and routing
# ==============================================================================
# Runs flow/run.sh into the run folder, then reads the flow's own reports:
# each corner's worst setup and hold slack from 6_corners.rpt (written in the
# flow's final session by flow/corners.tcl), and the routing violations from
# the metrics of the detailed route (DRC errors and antenna-violating nets).
# A missing report, an unparsed line or a flow that stops is a failure.

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
DESIGN  = Path("sky130hd") / "scivane_ctrl" / "base"
TIMEOUT = 3600                  # wall seconds for the whole flow

# metrics of the detailed route that count as routing violations
VIOLATIONS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

SLACK_LINE = re.compile(r"^worst slack (max|min) (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def corner_slacks(path):
    """{corner: {"setup": ns, "hold": ns}} from 6_corners.rpt; every corner of
    CORNERS must hold one max and one min line."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no corner report")
    slacks, corner = {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) == 2 and fields[0] == "corner":
            corner = fields[1]
            if corner in slacks:
                raise FlowError(f"{path}:{number}: corner {corner} twice")
            slacks[corner] = {}
            continue
        match = SLACK_LINE.match(line)
        if not match or corner is None:
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
        kind = "setup" if match.group(1) == "max" else "hold"
        if kind in slacks[corner]:
            raise FlowError(f"{path}:{number}: two {kind} slacks at {corner}")
        slacks[corner][kind] = float(match.group(2))
    for name in CORNERS:
        if set(slacks.get(name, {})) != {"setup", "hold"}:
            raise FlowError(f"{path}: no setup and hold slack at corner {name}")
    return slacks


def route_violations(path):
    """Sum of the VIOLATIONS metrics of the detailed route's metrics file."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no detailed-route metrics")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: unreadable ({error})") from None
    counts = []
    for name in VIOLATIONS:
        value = metrics.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{path}: no count {name}")
        counts.append(int(value))
    return sum(counts), dict(zip(VIOLATIONS, counts))


def design_area(path):
    """Standard-cell area (um2) and instance count from the final metrics."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no final metrics")
    metrics = json.loads(path.read_text())
    try:
        return (float(metrics["finish__design__instance__area__stdcell"]),
                int(metrics["finish__design__instance__count__stdcell"]))
    except (KeyError, TypeError, ValueError):
        raise FlowError(f"{path}: no standard-cell area or count") from None


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work = folder / "orfs"
    try:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the flow took over {TIMEOUT} s") from None
    (folder / "flow.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped (exit {result.returncode}); see {folder / 'flow.log'}")

    slacks = corner_slacks(work / "reports" / DESIGN / "6_corners.rpt")
    violations, counts = route_violations(work / "logs" / DESIGN / "5_2_route.json")
    area, cells = design_area(work / "logs" / DESIGN / "6_report.json")

    for corner in CORNERS:
        print(f"setup_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_{corner}_ns = {slacks[corner]['hold']:.4f}")
    print(f"slack_slow_ns = {min(slacks['slow'].values()):.4f}")
    print(f"slack_fast_ns = {min(slacks['fast'].values()):.4f}")
    for name, count in counts.items():
        print(f"{name.split('__', 1)[1].replace('__', '_')} = {count}")
    print(f"violations = {violations}")
    print(f"area_um2 = {area:.1f}")
    print(f"cells = {cells}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as failure:
        print(f"flow bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
