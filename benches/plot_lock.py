#!/usr/bin/env python3
# ==============================================================================
# plot_lock.py -- lock transient plot from the last loop run
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from scivane import measure  # noqa: E402

RUN = ROOT / "build/signoff/scivane.sim.loop/spec/loop/tt"


def main():
    parser = argparse.ArgumentParser(description="Plot the phase error and vctrl of a loop run.")
    parser.add_argument("--run", type=Path, default=RUN, help="run folder of the loop bench")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/lock.png")
    args = parser.parse_args()

    edges = args.run / "edge_errors.txt"
    wave = args.run / "loop.txt"
    for path in (edges, wave):
        if not path.is_file():
            sys.exit(f"plot_lock: {path} is missing; run the loop bench first")
    table = np.loadtxt(edges, ndmin=2)
    if table.shape[1] != 2 or table.shape[0] < 21:
        sys.exit(f"plot_lock: {edges} is not a table of reference edges and errors")
    data = measure.read_wrdata(wave)

    t0 = table[0, 0]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot((table[:, 0] - t0) * 1e6, table[:, 1] * 1e12, ".-", markersize=3)
    top.axhspan(-100, 100, color="0.9")
    top.set_ylabel("fb - ref (ps)")
    top.set_title("Closed transistor loop, tt, N = 16, 1 ns reference step (schematic)")
    bottom.plot((data["time"] - t0) * 1e6, data["v(xdut.vctrl)"])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time after the first reference edge (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
