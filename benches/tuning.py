# ==============================================================================
# tuning.py -- ring core frequency against band code and vctrl
# ==============================================================================

import csv
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.getcwd()

VL, VMID, VH = 0.65, 0.90, 1.15          # window at 1.8 V, scaled with vdd
CU_FF = 36.1                             # array unit
Q_OFF = 0.06                             # share of an off unit that remains
FINE_MID = 6

# Estimate of the vmid period against the array load (ns against fF), fitted
# to bands 0, 10, 20 and 31 of the schematic core with no wire loads; it sets
# only the run length and time step, and every window is checked against the
# measured crossings.
PERIOD_FIT_NS = (8.10e-8, 2.119e-3, 0.0751)

# Band 8 at vmid against tt, from the ring bench at each corner
CORNER_SPEED = {"ss": 0.77, "tt": 1.0, "ff": 1.31}

START_NS = 7.0                           # start-up before the first window
SETTLE_NS = 10.0                         # after each vctrl step
PERIODS = 3                              # measured in each segment
STEPS_PER_PERIOD = 50


# ------------------------------------------------------------------------------
# Figures from the points
# ------------------------------------------------------------------------------

def band_span(point):
    return point["f_vh"] - point["f_vl"]


def overlap_pct(fast, slow):
    """Shared range of two adjacent bands over the window, as a share of the
    larger span; zero when they do not meet."""
    shared = min(fast["f_vh"], slow["f_vh"]) - max(fast["f_vl"], slow["f_vl"])
    larger = max(band_span(fast), band_span(slow))
    if larger <= 0:
        raise ValueError("band with no positive span")
    return 100.0 * max(shared, 0.0) / larger


def step_pct(fast, slow):
    """Coarse step at vmid, as a share of the slower band's frequency."""
    return 100.0 * (fast["f_vmid"] / slow["f_vmid"] - 1.0)


def kvco_rel(point, vdd):
    return (point["f_vh"] - point["f_vl"]) / point["f_vmid"] / ((VH - VL) * vdd / 1.8)


def figures(points, vdd):
    """points: {band: point}, a run of consecutive bands starting at band 0."""
    codes = sorted(points)
    if codes != list(range(len(codes))) or len(codes) < 2:
        raise ValueError("bands %s are not 0..n" % codes)
    overlaps = [overlap_pct(points[band], points[band + 1]) for band in codes[:-1]]
    steps = [step_pct(points[band], points[band + 1]) for band in codes[:-1]]
    gains = [kvco_rel(points[band], vdd) for band in codes]
    return {
        "tuning_f_low_mhz": min(point["f_vl"] for point in points.values()) / 1e6,
        "tuning_f_high_mhz": max(point["f_vh"] for point in points.values()) / 1e6,
        "tuning_overlap_min_pct": min(overlaps),
        "tuning_step_max_pct": max(steps),
        "tuning_kvco_rel_min": min(gains),
        "tuning_kvco_rel_max": max(gains),
    }


def vctrl_for(point, target, vdd):
    """vctrl at which a band reaches target, from the parabola through its
    three points; None outside the window."""
    xs = [v * vdd / 1.8 for v in (VL, VMID, VH)]
    ys = [point["f_vl"], point["f_vmid"], point["f_vh"]]
    if not min(ys) <= target <= max(ys):
        return None
    lo, hi = xs[0], xs[2]

    def f(x):
        total = 0.0
        for i in range(3):
            term = ys[i]
            for j in range(3):
                if j != i:
                    term *= (x - xs[j]) / (xs[i] - xs[j])
            total += term
        return total

    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if (f(mid) - target) * (f(lo) - target) <= 0:
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


def self_test():
    """Known answers for the figure code; raises on any miss."""
    def pt(lo, mid, hi):
        return {"f_vl": lo, "f_vmid": mid, "f_vh": hi}

    # overlap: 100..120 against 110..140 shares 10 of the larger span 30
    assert abs(overlap_pct(pt(110, 125, 140), pt(100, 110, 120)) - 100 / 3) < 1e-9
    assert abs(overlap_pct(pt(100, 110, 120), pt(110, 125, 140)) - 100 / 3) < 1e-9
    assert overlap_pct(pt(130, 140, 150), pt(100, 110, 120)) == 0.0
    # step against the slower band, sign kept
    assert abs(step_pct(pt(0, 110, 0), pt(0, 100, 0)) - 10.0) < 1e-9
    assert step_pct(pt(0, 100, 0), pt(0, 110, 0)) < 0
    # relative gain: 15% each way over 0.5 V at 1.8 V is 0.6 /V
    assert abs(kvco_rel(pt(85, 100, 115), 1.8) - 0.6) < 1e-9
    # worst picks, unequal values in both orders
    ladders = (((pt(850, 1000, 1150), pt(790, 900, 1160), pt(700, 850, 990)), 1160, 700),
               ((pt(850, 1000, 1200), pt(690, 950, 1100), pt(700, 855, 1000)), 1200, 690))
    for ladder, high, low in ladders:
        got = figures(dict(enumerate(ladder)), 1.8)
        assert abs(got["tuning_f_high_mhz"] - high * 1e-6) < 1e-9
        assert abs(got["tuning_f_low_mhz"] - low * 1e-6) < 1e-9
        assert abs(got["tuning_step_max_pct"] - 100 * (1 / 0.9 - 1)) < 1e-9
    # vctrl for a target: linear band, 100 at vmid
    v = vctrl_for(pt(90, 100, 110), 105, 1.8)
    assert abs(v - 1.025) < 1e-6
    assert vctrl_for(pt(90, 100, 110), 120, 1.8) is None
    # missing band or missing measurement must fail
    for bad in ({0: pt(1, 2, 3), 2: pt(1, 2, 3)}, {0: pt(1, 2, 3)}):
        try:
            figures(bad, 1.8)
        except ValueError:
            pass
        else:
            raise AssertionError("incomplete band set accepted")
    try:
        parse_log("tf_vl_a = 1e-9\n", ["vl"])
    except RuntimeError:
        pass
    else:
        raise AssertionError("missing measurement accepted")
    # PERIODS periods of 1 ns after 10 ns: 1 GHz
    log = "tf_vl_a = 1.0e-08\ntf_vl_b = %.6e\nswing_vl = 0.3\n" % (1e-8 + PERIODS * 1e-9)
    got = parse_log(log, ["vl"])
    assert abs(got["vl"][1] - 1e9) < 1e3 and got["vl"][0] == 1.0e-08


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def estimate_f(band, fine_on=FINE_MID):
    """vmid frequency estimate; fine units alternate over the three pairs."""
    q = Q_OFF
    fine_here = fine_on / 3.0
    units_on = band + fine_here
    units_off = (31 - band) + (4 - fine_here)
    c_ff = CU_FF * (units_on + q * units_off)
    a, b, c = PERIOD_FIT_NS
    return 1e9 / (a * c_ff * c_ff + b * c_ff + c)


def schedule(band, fine_on, levels, speed=1.0):
    """Segment start, window start and end times (s) for the vctrl levels, and
    the largest time step."""
    f_mid = estimate_f(band, fine_on) * speed
    segments = []
    t = 0.0
    for index, level in enumerate(levels):
        period = 1.0 / (0.8 * f_mid * (1 + 0.6 * (level - VMID)))
        settle = max(START_NS * 1e-9, 5 * period) if index == 0 else SETTLE_NS * 1e-9
        start = t
        measure = start + settle
        end = measure + (PERIODS + 1) * period
        segments.append((level, start, measure, end))
        t = end
    f_fast = 1.05 * f_mid * (1 + 0.6 * (max(levels) - VMID))
    return segments, 1.0 / (STEPS_PER_PERIOD * f_fast)


def write_deck(path, band, fine_on, levels, vdd, header, netlist):
    speed = CORNER_SPEED.get(os.environ.get("SIGNOFF_CORNER", "tt"), 1.0)
    segments, tmax = schedule(band, fine_on, levels, speed)
    codes = [(band >> bit) & 1 for bit in range(5)]
    fine = [1 if unit < fine_on else 0 for unit in range(12)]
    pwl = []
    for level, start, _, _ in segments:
        value = level * vdd / 1.8
        if start > 0:
            pwl.append("%.4gn %.6g" % (start * 1e9, pwl_last))
            pwl.append("%.4gn %.6g" % (start * 1e9 + 0.1, value))
        else:
            pwl.append("0 %.6g" % value)
        pwl_last = value
    stop = segments[-1][3]
    lines = [
        "tuning band %d fine %d" % (band, fine_on),
        ".include %s" % header,
        ".include %s" % netlist,
    ]
    lines += [
        ".option num_threads=1",
        ".options method=trap",
        "vdd  vdd  0 %g" % vdd,
        "vddb vddb 0 %g" % vdd,
        "vddo vddo 0 %g" % vdd,
        "iring  vddb ib_ring  300u",
        "iswing vddb ib_swing 50u",
        "ibuf   vddb ib_buf   100u",
        "vmids vmid_src 0 %g" % (0.5 * vdd),
        "rmid  vmid_src vmid 10k",
        "vctl vctrl_src 0 pwl(%s)" % " ".join(pwl),
        "rctl vctrl_src vctrl 1k",
    ]
    for bit, value in enumerate(codes):
        lines.append("vc%d c%d 0 %g" % (bit, bit, value * vdd))
    for unit, value in enumerate(fine):
        lines.append("vf%d f%d 0 %g" % (unit, unit, value * vdd))
    lines += [
        "xbias vdd 0 vctrl vmid ib_ring ib_swing vbf vbn vbp ringbias",
        "xcore vdd 0 vbf vbn vbp c0 c1 c2 c3 c4 " + " ".join("f%d" % u for u in range(12))
        + " 0 o1p o1n o2p o2n o3p o3n ringcore",
        "xd2s vddo 0 o3p o3n ib_buf ck d2s",
        "* div2 clock input, cgate and wire (estimate)",
        "cck ck 0 25f",
        ".ic v(o1p)=%g v(o1n)=%g" % (vdd, vdd - 0.5),
        ".control",
        "save v(o3p) v(o3n)",
        "tran %.4gp %.5gn 0 %.4gp" % (tmax * 0.5e12, stop * 1e9, tmax * 1e12),
        "let vd = v(o3p) - v(o3n)",
    ]
    for index, (level, start, measure, end) in enumerate(segments):
        tag = "s%d" % index
        lines += [
            "meas tran tf_%s_a when vd=0 rise=1 td=%.5gn" % (tag, measure * 1e9),
            "meas tran tf_%s_b when vd=0 rise=%d td=%.5gn" % (tag, PERIODS + 1, measure * 1e9),
            "meas tran hi_%s max v(o3p) from=%.5gn to=%.5gn" % (tag, measure * 1e9, end * 1e9),
            "meas tran lo_%s min v(o3p) from=%.5gn to=%.5gn" % (tag, measure * 1e9, end * 1e9),
            "let swing_%s = hi_%s - lo_%s" % (tag, tag, tag),
            'echo "swing_%s = $&swing_%s"' % (tag, tag),
        ]
    lines += [".endc", ".end", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return segments


def parse_log(text, tags):
    """Frequency (and first crossing) of each segment; raises when a value is
    missing, so that a failed meas never passes."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    result = {}
    for tag in tags:
        keys = ("tf_%s_a" % tag, "tf_%s_b" % tag, "swing_%s" % tag)
        if any(key not in values for key in keys):
            raise RuntimeError("segment %s: measurement missing" % tag)
        t_a, t_b, swing = (values[key] for key in keys)
        if not t_b > t_a:
            raise RuntimeError("segment %s: crossings out of order" % tag)
        result[tag] = (t_a, PERIODS / (t_b - t_a), t_b, swing)
    return result


def run_deck(path):
    log = path[:-3] + ".log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=os.path.dirname(path))
    text = open(log).read()
    if status.returncode != 0 or re.search(r"^\s*Error", text, re.M) or "failed!" in text:
        raise RuntimeError("ngspice failed on %s, see %s" % (os.path.basename(path), log))
    return text


def simulate(workdir, band, fine_on, levels, vdd, header, netlist):
    name = "band%02d_f%02d" % (band, fine_on)
    path = os.path.join(workdir, name + ".sp")
    segments = write_deck(path, band, fine_on, levels, vdd, header, netlist)
    tags = ["s%d" % i for i in range(len(levels))]
    measured = parse_log(run_deck(path), tags)
    freqs = {}
    for tag, (level, start, measure, end) in zip(tags, segments):
        t_a, freq, t_b, swing = measured[tag]
        if t_b > end:
            raise RuntimeError("%s: window of vctrl %.2f ran past its segment" % (name, level))
        if swing < 0.1:
            raise RuntimeError("%s: ring not oscillating at vctrl %.2f" % (name, level))
        freqs[level] = (freq, swing)
    return freqs


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(points, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    colours = {"f_vl": "tab:blue", "f_vmid": "tab:green", "f_vh": "tab:red"}
    labels = {"f_vl": "vl", "f_vmid": "vmid", "f_vh": "vh"}
    bands = sorted(points)
    for key in ("f_vl", "f_vmid", "f_vh"):
        axes.plot(bands, [points[b][key] / 1e6 for b in bands], "-", color=colours[key], marker=".",
                  label=labels[key])
    axes.axhline(800, color="grey", linewidth=0.6)
    axes.axhline(400, color="grey", linewidth=0.6)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_yscale("log")
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_yticks([300, 400, 500, 600, 800, 1000, 1500, 2000, 3000])
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    self_test()
    workdir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    started = time.time()
    points = {}
    rows = []
    for band in range(32):
        freqs = simulate(workdir, band, FINE_MID, (VL, VMID, VH), vdd, header, netlist)
        point = {"f_vl": freqs[VL][0], "f_vmid": freqs[VMID][0], "f_vh": freqs[VH][0]}
        points[band] = point
        for level in (VL, VMID, VH):
            rows.append([band, FINE_MID, "%.3f" % (level * vdd / 1.8),
                         "%.4f" % (freqs[level][0] / 1e6), "%.4f" % freqs[level][1]])

    # fine array at both ends, lowest band, vmid only
    fine = {}
    for fine_on in (0, 12):
        freqs = simulate(workdir, 31, fine_on, (VMID,), vdd, header, netlist)
        fine[fine_on] = freqs[VMID][0]
        rows.append([31, fine_on, "%.3f" % (VMID * vdd / 1.8),
                     "%.4f" % (freqs[VMID][0] / 1e6), "%.4f" % freqs[VMID][1]])

    results = figures(points, vdd)
    mid = points[31]["f_vmid"]
    results["tuning_fine_range_min_pct"] = 100.0 * min(fine[0] / mid - 1.0, 1.0 - fine[12] / mid)
    fine_step = (fine[0] / fine[12]) ** (1.0 / 12) - 1.0
    coarse_step = points[30]["f_vmid"] / points[31]["f_vmid"] - 1.0
    results["tuning_fine_step_ratio"] = fine_step / coarse_step

    # band and vctrl for 800 MHz at vmid
    target = 800e6
    nearest = min(range(32), key=lambda b: abs(points[b]["f_vmid"] - target))
    results["tuning_band_800"] = nearest
    vctrl = vctrl_for(points[nearest], target, vdd)
    if vctrl is None:
        raise RuntimeError("band %d does not reach 800 MHz within the window" % nearest)
    results["tuning_vctrl_800_v"] = vctrl

    with open(os.path.join(workdir, "tuning.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine_on", "vctrl_v", "f_mhz", "swing_v"])
        writer.writerows(rows)
    png = os.path.join(ROOT, "doc", "tuning.png") if corner == "tt" else os.path.join(workdir, "tuning.png")
    plot(points, png)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    results["tuning_cpu_s"] = (children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime)
    for name, value in results.items():
        print("%s = %.6g" % (name, value))
    print("wall time %.0f s" % (time.time() - started))


if __name__ == "__main__":
    if sys.argv[1:] == ["--selftest"]:
        self_test()
        print("self test passed")
    else:
        try:
            main()
        except (RuntimeError, ValueError, KeyError, AssertionError) as error:
            print("tuning failed: %s" % error)
            sys.exit(1)
