#!/usr/bin/env python3
# ==============================================================================
# noise_split.py -- ring bias jitter by device, short run
# ==============================================================================

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import model  # noqa: E402
from scivane import linear, noise, params as parameters  # noqa: E402


# ------------------------------------------------------------------------------
# Band and loop at the carrier
# ------------------------------------------------------------------------------

def nearest_band(run, vmid, target):
    """The band whose frequency at vmid is nearest the target, and every band measured.

    The rough guess, scaled by one measured band, picks where to start; from there the walk
    runs toward the target until two neighbours bracket it."""
    measured = {}

    def measure(band, hint):
        if band not in measured:
            measured[band] = blocks.ring(run, band, [vmid], frequency=hint)[0][0]

    first = min(range(parameters.BANDS), key=lambda b: abs(blocks.guess_frequency(b) - target))
    measure(first, None)
    scale = measured[first] / blocks.guess_frequency(first)
    band = min(range(parameters.BANDS), key=lambda b: abs(scale * blocks.guess_frequency(b) - target))
    for _ in range(parameters.BANDS):
        measure(band, scale * blocks.guess_frequency(band))
        # a higher band switches more units on, so it is slower
        neighbour = band + (1 if measured[band] > target else -1)
        if not 0 <= neighbour < parameters.BANDS:
            break
        measure(neighbour, scale * blocks.guess_frequency(neighbour))
        if (measured[neighbour] > target) != (measured[band] > target):
            break
        band = neighbour
    return min(measured, key=lambda b: abs(measured[b] - target)), measured


def one_band(window, band, frequencies, pump, lpf, divider):
    """Loop values of one band, as linear.loop_at reads them; the other bands stay out."""
    return {"vl": window["vl"], "vmid": window["vmid"], "vh": window["vh"],
            "fref_hz": model.FREF, "bands_hz": {band: frequencies}, "fine_step_rel": {band: 0.0},
            "icp_up_a": pump["icp_up_a"], "icp_dn_a": pump["icp_dn_a"],
            "r_ohm": lpf["r_ohm"], "c1_f": lpf["c1_f"], "c2_f": lpf["c2_f"],
            "div_delay_s": divider["div_delay_s"]}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    run = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not run.is_dir():
        raise model.ModelError("SIGNOFF_DIR names no folder")
    target = model.CARRIER_N * model.FREF

    window = blocks.bias(run)
    pump = blocks.pump(run)
    lpf = blocks.filter(run)
    divider = blocks.divider_delay(run)
    print(f"# window {window['vl']:.4f}, {window['vmid']:.4f}, {window['vh']:.4f} V; pump, filter and "
          "divider delay: their decks in this run, as in the model bench", flush=True)

    band, walked = nearest_band(run, window["vmid"], target)
    print("# band: the one nearest N fref at vmid among those run here ("
          + ", ".join(f"{b}: {f / 1e6:.1f}" for b, f in sorted(walked.items()))
          + " MHz); the model bench picks it from its tuning law", flush=True)
    edges = blocks.ring(run, band, [window["vl"], window["vh"]], frequency=walked[band],
                        tag=f"ring_b{band:02d}_edges")[0]
    frequencies = [edges[0], walked[band], edges[1]]
    values = one_band(window, band, frequencies, pump, lpf, divider)
    vctrl = model.carrier_vctrl(values, band)
    carrier = parameters.frequency(values, band, parameters.FINE_MID, vctrl)
    step = blocks.kvco_step(run, band, vctrl, frequency=walked[band])
    values["kvco_pole_hz"] = step["pole_hz"]
    print(f"# band {band}: " + ", ".join(f"{f / 1e6:.1f}" for f in frequencies)
          + f" MHz at vl, vmid, vh; carrier {carrier / 1e6:.1f} MHz at vctrl {vctrl:.4f} V from their "
          f"quadratic; Kvco pole {step['pole_hz'] / 1e6:.1f} MHz from the vctrl step deck", flush=True)

    levels = blocks.ring_common(run, band, vctrl, carrier)
    print(f"# stage levels {levels['common_in_v']:.4f} V in, {levels['common_out_v']:.4f} V out, from one "
          f"unkicked ring run at {levels['f_hz'] / 1e6:.1f} MHz (the model bench takes them from its kick run)",
          flush=True)
    f_fm, s_fm, s_devices, s_flicker = blocks.fm_noise(run, vctrl, levels["common_in_v"], levels["common_out_v"])

    loop = linear.loop_at(values, model.CARRIER_N, band, vctrl)
    f = model.OFFSETS
    level = noise.shaped(loop, f, {"ring bias": ("vctrl", noise.resample(f_fm, s_fm, f))})["ring bias"]
    whole = noise.jitter_rms(f, level, carrier)
    devices = noise.split(loop, f, carrier, "vctrl", f_fm, s_devices, whole)
    flicker = noise.parts_jitter(loop, f, carrier, "vctrl", f_fm, s_flicker)
    rows = model.write_devices(run / "noise_by_device.csv", devices, flicker, whole)
    (run / "noise_split.json").write_text(json.dumps(
        {"band": band, "walked_hz": walked, "bands_hz": frequencies, "vctrl": vctrl, "carrier_hz": carrier,
         "kvco_pole_hz": step["pole_hz"], "levels": levels, "ring_bias_s": whole,
         "ring_bias_by_device_s": devices, "ring_bias_flicker_by_device_s": flicker},
        indent=1, default=float) + "\n")

    print(f"# ring bias part, 10 kHz to 25 MHz at {carrier / 1e6:.1f} MHz (an estimate): "
          f"{whole * 1e12:.3f} ps rms, by device in noise_by_device.csv", flush=True)
    print(f"# {'device':24s} {'ps rms':>8s} {'share':>7s} {'flicker':>8s}")
    for name, value in rows:
        if (value / whole) ** 2 < 1e-3:
            break
        print(f"# {name:24s} {value * 1e12:8.3f} {100 * (value / whole) ** 2:6.1f}% {flicker[name] * 1e12:8.3f}")
    print("# cpu by deck: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in blocks.CPU.items()))
    print(f"ring_bias_ps = {whole * 1e12:.4f}")
    print(f"cpu_s = {model.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, model.ModelError, parameters.ParameterError, noise.NoiseError,
            ValueError) as failure:
        print(f"noise split failed: {failure}", file=sys.stderr)
        sys.exit(1)
