#!/usr/bin/env python3
# ==============================================================================
# plot_noise.py -- phase noise by source from a model run
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/scivane.sim.model/spec/model/tt"


def main():
    parser = argparse.ArgumentParser(description="Plot the model's phase noise estimate by source.")
    parser.add_argument("--run", type=Path, default=RUN, help="run folder of the model bench")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/phase_noise.png")
    parser.add_argument("--label", default="signoff sim signoff/scivane.toml model --corner tt",
                        help="the command that made the run, printed on the plot")
    args = parser.parse_args()

    path = args.run / "model.json"
    if not path.is_file():
        sys.exit(f"plot_noise: {path} not found; run the model bench first")
    estimate = json.loads(path.read_text())["noise"]
    f = np.asarray(estimate["offsets_hz"], dtype=float)
    if f.size < 2:
        sys.exit("plot_noise: no offsets in the run")

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    parts = estimate["jitter_by_source_s"]
    for name, level in estimate["sources"].items():
        axes.semilogx(f, 10 * np.log10(np.asarray(level)), linewidth=1.0,
                      label="%s, %.2f ps" % (name, parts[name] * 1e12))
    axes.semilogx(f, 10 * np.log10(np.asarray(estimate["total"])), color="black", linewidth=1.2, linestyle="--",
                  label="total, %.1f ps rms" % (estimate["jitter_rms_s"] * 1e12))
    axes.set_xlabel("offset from %.0f MHz (Hz)" % (estimate["carrier_hz"] / 1e6))
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise by source: model estimate from schematic blocks", fontsize=9)
    axes.text(0.01, 0.01, "run: " + args.label, transform=axes.transAxes, fontsize=6.5, va="bottom")
    axes.set_xlim(f[0], f[-1])
    axes.set_ylim(-170, -40)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.out)
    plt.close(figure)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
