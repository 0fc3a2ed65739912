#!/usr/bin/env python3
# ==============================================================================
# model.py -- loop model of a corner from its block runs
# ==============================================================================

import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
from scivane import linear, noise, params as parameters  # noqa: E402

FREF           = 50e6
MEASURED       = (0, 31, 8, 16, 24)        # bands run on transistors; the law covers the rest
CARRIER_N      = 16                        # jitter at 800 MHz
REF_EDGES      = 2                         # reference buffer gates ahead of the detector
FEEDBACK_EDGES = 6                         # d2s output, div2, divn and detector gates on fb
OFFSETS        = np.logspace(4, math.log10(25e6), 301)


class ModelError(RuntimeError):
    pass


def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


# ------------------------------------------------------------------------------
# Parameters of the corner
# ------------------------------------------------------------------------------

def tuning(run, window):
    """Measured bands and the fitted law; the fine weight from the band nearest 800 MHz."""
    measured = {}
    lengths = (1, 2)
    for band in MEASURED:
        # hints for the run length: the slowest band runs at 0.26 to 0.30 of the fastest at every
        # corner, and the others lie between measured bands
        hint = None
        if len(measured) == 1:
            hint = 0.26 * measured[MEASURED[0]][1]
        elif len(measured) >= 2:
            known = sorted(measured)
            periods = [1 / measured[b][1] for b in known]
            hint = 1 / float(np.interp(band, known, periods))
        measured[band], length = blocks.ring(run, band, window, frequency=hint, lengths=lengths)
        print(f"# band {band}: " + ", ".join(f"{f / 1e6:.1f}" for f in measured[band])
              + " MHz at vl, vmid, vh" + (" (doubled run)" if length == 2 else ""), flush=True)
        # vl settles slowest in every band, so once one band needs the doubled run the
        # others start there rather than repeat the short run first
        if length == 2:
            lengths = (2,)

    rough = parameters.fit_tuning(measured)
    near = min(range(parameters.BANDS), key=lambda b: abs(rough["bands_hz"][b][1] - CARRIER_N * FREF))
    fine = {}
    for code in (0,):
        hint = rough["bands_hz"][near][1] * (1 + rough["fine_step_rel"][near]) ** (code - parameters.FINE_MID)
        fine[code] = blocks.ring(run, near, [window[1]], fine=code, frequency=hint)[0][0]
        print(f"# band {near}, fine {code}: {fine[code] / 1e6:.1f} MHz at vmid", flush=True)
    law = parameters.fit_tuning(measured, near, fine)
    law["measured"] = {str(band): values for band, values in measured.items()}
    law["fine_band"] = near
    law["fine_measured"] = {str(code): value for code, value in fine.items()}
    law["doubled_runs"] = lengths == (2,)
    return law


def corner_params(run):
    env = blocks.corner()
    window = blocks.bias(run)
    print(f"# window {window['vl']:.4f}, {window['vmid']:.4f}, {window['vh']:.4f} V, "
          f"bias start-up {window['bias_start_s'] * 1e6:.2f} us", flush=True)
    levels = [window["vl"], window["vmid"], window["vh"]]
    pump = blocks.pump(run)
    lpf = blocks.filter(run)
    hold = blocks.hold_settle(run)
    divider = blocks.divider_delay(run)
    slew = blocks.fine_slew(run)
    law = tuning(run, levels)

    values = {
        "corner": env["name"], "vdd": env["vdd"], "fref_hz": FREF,
        "vl": levels[0], "vmid": levels[1], "vh": levels[2],
        "bands_hz": law["bands_hz"], "fine_step_rel": law["fine_step_rel"],
        "fine_slow_s": slew["fine_slow_s"], "fine_fast_s": slew["fine_fast_s"],
        "kvco_pole_hz": 1.0,
        "icp_up_a": pump["icp_up_a"], "icp_dn_a": pump["icp_dn_a"],
        "r_ohm": lpf["r_ohm"], "c1_f": lpf["c1_f"], "c2_f": lpf["c2_f"],
        "div_delay_s": divider["div_delay_s"], "hold_settle_s": hold["hold_settle_s"],
        "bias_start_s": window["bias_start_s"],
    }

    # Kvco pole at the band N = 16 selects, near the control voltage of 800 MHz
    band = parameters.select_band(values, CARRIER_N)
    vctrl = carrier_vctrl(values, band)
    step = blocks.kvco_step(run, band, vctrl, frequency=values["bands_hz"][band][1])
    values["kvco_pole_hz"] = step["pole_hz"]
    parameters.check(values)
    law["kvco_step"] = dict(step, band=band, vctrl=vctrl,
                            law_gain_hz_per_v=parameters.gain(values, band, parameters.FINE_MID,
                                                              vctrl + blocks.KICK_STEP / 2))
    return values, law


def carrier_vctrl(values, band):
    """vctrl at which the band reaches N fref (fine at mid), kept inside the window."""
    target = CARRIER_N * FREF
    grid = np.linspace(values["vl"], values["vh"], 501)
    freq = np.array([parameters.frequency(values, band, parameters.FINE_MID, v) for v in grid])
    vctrl = float(grid[np.argmin(np.abs(freq - target))])
    return min(max(vctrl, values["vl"]), values["vh"] - blocks.KICK_STEP)


# ------------------------------------------------------------------------------
# Noise estimate at 800 MHz
# ------------------------------------------------------------------------------

def kick_spacings(law):
    """Kick spacings (periods) to try in turn.

    A ring whose bias loops recover slowly is kicked again twice as far apart, and once more
    at twice that. The band runs see the same slow recovery, so a ring that needed their
    doubled run starts at 10."""
    return (10, 20) if law["doubled_runs"] else (5, 10, 20)


def noise_estimate(run, values, law):
    band = parameters.select_band(values, CARRIER_N)
    vctrl = carrier_vctrl(values, band)
    carrier = parameters.frequency(values, band, parameters.FINE_MID, vctrl)
    loop = linear.loop_at(values, CARRIER_N, band, vctrl)

    for spacing in kick_spacings(law):
        kick = blocks.kicks(run, band, vctrl, carrier, spacing=spacing)
        largest = float(np.max(np.abs(kick["isf_rad_per_c"]))) * kick["charge_c"] * kick["period_s"] / (2 * math.pi)
        if kick["floor_s"] <= 0.05 * largest:
            break
        print(f"# kicks {spacing} periods apart: edge drift {kick['floor_s'] * 1e12:.3f} ps, over 5% of "
              f"the largest shift ({largest * 1e12:.2f} ps)", flush=True)
    else:
        raise ModelError(f"kick run: edge drift {kick['floor_s'] * 1e12:.3f} ps is over 5% of the shifts")
    f_ring, s_ring = blocks.ring_noise(run, vctrl, kick["bias_points"])
    points = np.array(kick["bias_points"])
    common_in = float(np.mean(points[:, :2]))
    common_out = float(np.mean(points[:, 2:]))
    f_fm, s_fm, s_devices, s_flicker = blocks.fm_noise(run, vctrl, common_in, common_out)
    f_pump, s_pump = blocks.pump_noise(run, values["vmid"])
    f_lpf, s_lpf = blocks.filter_noise(run)
    reset = blocks.pfd_reset(run)
    gate = blocks.gate_jitter(run)

    f = OFFSETS
    ring_open = noise.ring_phase_noise(f_ring, kick["phase"], kick["isf_rad_per_c"],
                                       kick["bias_phase"], s_ring)
    duty = reset["pfd_reset_s"] * FREF
    sources = {
        "ring": ("ring", noise.resample(f_ring, ring_open, f)),
        "ring bias": ("vctrl", noise.resample(f_fm, s_fm, f)),
        "filter resistor": ("vctrl", noise.resample(f_lpf, s_lpf, f)),
        "pump": ("pump", duty * noise.resample(f_pump, s_pump, f)),
        "dividers and pfd": ("reference", np.full(f.size, noise.edge_phase_noise(
            math.sqrt(FEEDBACK_EDGES) * gate["gate_jitter_s"], FREF))),
        "reference": ("reference", np.full(f.size, noise.edge_phase_noise(
            math.sqrt(REF_EDGES) * gate["gate_jitter_s"], FREF))),
    }
    shaped = noise.shaped(loop, f, sources)
    total = sum(shaped.values())
    jitter = noise.jitter_rms(f, total, carrier)
    parts = {name: noise.jitter_rms(f, level, carrier) for name, level in shaped.items()}
    devices = noise.split(loop, f, carrier, "vctrl", f_fm, s_devices, parts["ring bias"])
    flicker = noise.parts_jitter(loop, f, carrier, "vctrl", f_fm, s_flicker)
    return {"band": band, "vctrl": vctrl, "carrier_hz": carrier, "offsets_hz": f.tolist(),
            "sources": {name: level.tolist() for name, level in shaped.items()},
            "total": total.tolist(), "jitter_rms_s": jitter,
            "jitter_by_source_s": parts, "ring_bias_by_device_s": devices,
            "ring_bias_flicker_by_device_s": flicker,
            "common_in_v": common_in, "common_out_v": common_out,
            "isf_phase": kick["phase"].tolist(),
            "isf_rad_per_c": kick["isf_rad_per_c"].tolist(), "kick_floor_s": kick["floor_s"],
            "pfd_reset_s": reset["pfd_reset_s"], "gate_jitter_s": gate["gate_jitter_s"],
            "ring_open_dbc_1mhz": float(noise.dbc(np.interp(1e6, f, noise.resample(
                f_ring, ring_open, f))))}


def write_devices(path, devices, flicker, whole):
    """The ring bias part by device, largest first: jitter, share of the whole part's power
    and the jitter of the device's flicker alone."""
    rows = sorted(devices.items(), key=lambda item: -item[1])
    lines = ["device,ps_rms,share,flicker_ps_rms"]
    lines += [f"{name},{value * 1e12:.4f},{(value / whole) ** 2:.4f},{flicker[name] * 1e12:.4f}"
              for name, value in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return rows


# ------------------------------------------------------------------------------
# Relock with the logic in the loop
# ------------------------------------------------------------------------------

def relock(run, values):
    """Largest relock (s) over the changes of N with the logic in the loop, the cases, and
    the changes that never relocked. None while the cosimulation is absent.

    A change that never relocks has no time, so the largest relock is then None too: the
    figure is not printed and the row fails as not measured."""
    try:
        from scivane import cosim
    except ImportError:
        return None
    started = cpu_seconds()
    cases = cosim.relock_times(values, Path(run) / "cosim")
    blocks.CPU["relock"] = cpu_seconds() - started
    if len(cases) < 20:
        raise ModelError(f"relock: {len(cases)} cases, expected every change of N from both end codes")
    never = [case for case in cases if case["relock_s"] is None]
    worst = None if never else max(float(case["relock_s"]) for case in cases)
    return worst, cases, never


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    run = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not run.is_dir():
        raise ModelError("SIGNOFF_DIR names no folder")

    values, law = corner_params(run)
    parameters.save(values, run / "params.json")
    print(f"# tuning law: fine weight {law['fine_weight']:.3f}, largest residual "
          f"{100 * law['residual']:.2f}% over bands {sorted(MEASURED)}", flush=True)

    rows = linear.bandwidth_rows(values)
    for row in rows:
        print(f"# N {row['n']:2d} band {row['band']:2d} {row['edge']}: Kvco {row['kvco_hz_per_v'] / 1e6:.0f} MHz/V, "
              f"Icp {row['icp_a'] * 1e6:.2f} uA, bw {row['bw_hz'] / 1e6:.3f} MHz, "
              f"peaking {row['peaking_db']:.3f} dB, margin {row['pm_deg']:.1f} deg", flush=True)
    figures = linear.bandwidth_figures(rows)

    estimate = noise_estimate(run, values, law)
    for name, value in estimate["jitter_by_source_s"].items():
        print(f"# jitter estimate from {name}: {value * 1e12:.3f} ps rms", flush=True)
    whole = estimate["jitter_by_source_s"]["ring bias"]
    flicker = estimate["ring_bias_flicker_by_device_s"]
    rows = write_devices(run / "noise_by_device.csv", estimate["ring_bias_by_device_s"], flicker, whole)
    for name, value in rows[:5]:
        print(f"# ring bias part from {name}: {value * 1e12:.3f} ps rms ({flicker[name] * 1e12:.3f} of it "
              f"flicker), {100 * (value / whole) ** 2:.1f}% of its power", flush=True)

    result = relock(run, values)
    if result is None:
        print("# relock: the co-simulation with the logic is not in the project yet; not printed")
    else:
        for case in result[1]:
            shown = "none" if case["relock_s"] is None else f"{case['relock_s'] * 1e6:.3f} us"
            print(f"# relock N {case['n_from']:2d} to {case['n_to']:2d}, fine {case['fine_start']:2d}: {shown}"
                  + (f" ({'; '.join(case['misses'])})" if case["misses"] else ""))
        if result[0] is None:
            relocked = [case["relock_s"] for case in result[1] if case["relock_s"] is not None]
            print(f"# relock: {len(result[2])} changes of N never relocked, so relock_us is not printed "
                  "and the row fails as not measured; the largest of the others is "
                  + (f"{max(relocked) * 1e6:.3f} us" if relocked else "none"))
        else:
            figures["relock_us"] = result[0] * 1e6

    (run / "model.json").write_text(json.dumps(
        {"law": law, "loop_rows": rows, "noise": estimate,
         "relock_cases": None if result is None else result[1]}, indent=1, default=float) + "\n")

    print("# cpu by deck: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in blocks.CPU.items()))
    print(f"bw_min_mhz = {figures['bw_min_mhz']:.4f}")
    print(f"bw_max_mhz = {figures['bw_max_mhz']:.4f}")
    print(f"peaking_max_db = {figures['peaking_max_db']:.4f}")
    if "relock_us" in figures:
        print(f"relock_us = {figures['relock_us']:.3f}")
    print(f"jitter_rms_ps = {estimate['jitter_rms_s'] * 1e12:.4f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, ModelError, parameters.ParameterError, noise.NoiseError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
