#!/usr/bin/env python3
# ==============================================================================
# loop.py -- closed transistor loop at N = 16 after a phase step
# ==============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from scivane import measure  # noqa: E402

# ------------------------------------------------------------------------------
# Loop settings
# ------------------------------------------------------------------------------

FREF       = 50e6
N          = 16
TARGET     = N * FREF
STEP       = 1e-9          # reference leads fb by this much from its first edge on
FINE_MID   = 6             # f0..f5 on
PBOT       = 0.2
LOCK_TOL   = 100e-12
TAIL       = 20            # locked reference cycles judged and kept after settling
SETTLE_MAX = 0.5e-6        # longest settling the run leaves room for (CPU: about 1 s an ns)
TMAX       = 40e-12        # 1/31 of the 800 MHz period; 0.25% on frequency against 20 ps
REF_LOAD   = "10f"         # pfd and wcomp reference inputs and wire, estimate
TILE_LOAD  = "200f"        # clk_out load of the tile's clock tree, estimate
SETTLE_OSC = 10e-9         # ring start-up and replica settling before counting

NONLEAF = ["ring", "coarsearray", "finearray", "ringcore", "scivane"]
# an .ic on a renamed net is only a warning in ngspice, so it fails here too
FAILURES = re.compile(r"(?im)^.*(error|fatal|timestep too small|singular matrix|"
                      r"could not find|unknown subckt|aborted|non-existent node).*$")


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


ENV = environment()
RUN = Path(ENV["SIGNOFF_DIR"])
VDD = float(ENV["SIGNOFF_VDD"])
PDK = os.environ.get("PDK_ROOT", "")
KIT_CELLS = Path(PDK) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def preamble(title):
    if not KIT_CELLS.is_file():
        raise BenchError(f"kit cells not found at {KIT_CELLS} (is PDK_ROOT set?)")
    lines = [f"* {title}",
             f".include {ENV['SIGNOFF_HEADER']}",
             f".include {ENV['SIGNOFF_NETLIST']}",
             f".include {KIT_CELLS}"]
    lines += [f".include {ROOT / 'analog' / (name + '.spice')}" for name in NONLEAF]
    lines += [".option method=trap noinit", ""]
    return lines


def code_sources(band, fine, m, hold=0, gate_en=1, rst_n=1):
    """Static codes from bench sources through kit inverters on the bench supply."""
    bits = {f"c{k}": (band >> k) & 1 for k in range(5)}
    bits.update({f"f{k}": int(k < fine) for k in range(12)})
    bits.update({f"m{k}": (m >> k) & 1 for k in range(4)})
    bits.update({"hold": hold, "gate_en": gate_en, "rst_n": rst_n})
    lines = ["* codes: bench sources through kit inverters (no logic yet)"]
    for name, bit in bits.items():
        lines.append(f"vsrc_{name} {name}_n 0 {0.0 if bit else VDD:.4f}")
        lines.append(f"xinv_{name} {name}_n 0 0 vddb vddb {name} sky130_fd_sc_hd__inv_1")
    return lines


def ngspice(name, lines):
    """Write and run one deck in the run folder; raise on any failure."""
    deck = RUN / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    log = RUN / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, capture_output=True,
                                text=True, timeout=3600)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice timed out") from None
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    failing = [match.group(0).strip() for match in FAILURES.finditer(text)]
    if result.returncode != 0 or failing:
        detail = failing[0] if failing else f"exit {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({detail}); see {log}")
    return text


def spiceinit():
    (RUN / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                                    "set wr_singlescale\nset wr_vecnames\n")


# ------------------------------------------------------------------------------
# Oscillator alone: band for 800 MHz and the control voltage in it
# ------------------------------------------------------------------------------

def oscillator_deck(name, band, vctrl_points, segment=28e-9):
    """Bias, ringbias and ring core loaded by d2s, div2 and cgate, vctrl stepped."""
    lines = preamble(f"{name}: ring core at band {band}")
    lines += [f"vdd vdd 0 {VDD}", f"vddb vddb 0 {VDD}",
              "xbias vdd 0 ib_cp ib_ring ib_swing ib_comp ib_buf vl vmid vh bias",
              "xrbias vdd 0 vctrl vmid ib_ring ib_swing vbn vbp ringbias",
              "xcore vdd 0 vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 "
              f"0 o1p o1n o2p o2n o3p o3n ringcore pbot={PBOT}",
              "xd2s vdd 0 o3p o3n ib_buf ck d2s",
              "xdiv2 vdd 0 ck q div2",
              "xgate vdd 0 rst_n ck gate_en clk_out cgate",
              f"cload clk_out 0 {TILE_LOAD}"]
    pwl = []
    for index, value in enumerate(vctrl_points):
        pwl += [f"{index * segment:.4e} {value:.4f}", f"{(index + 1) * segment - 0.1e-9:.4e} {value:.4f}"]
    lines.append(f"vctl vctrl 0 pwl({' '.join(pwl)})")
    lines += code_sources(band, FINE_MID, 8)
    lines += [".ic v(o1p)={0} v(o1n)={1}".format(VDD, VDD - 0.5),
              ".save v(ck)",
              f".tran 10p {len(vctrl_points) * segment:.4e} 0 {TMAX:.1e}",
              ".control", "run", f"wrdata {name}.txt v(ck)", "quit", ".endc"]
    ngspice(name, lines)
    data = measure.read_wrdata(RUN / f"{name}.txt")
    edges = measure.crossings(data["time"], data["v(ck)"], VDD / 2, "rise", hysteresis=0.2)
    frequencies = []
    for index in range(len(vctrl_points)):
        start, stop = index * segment + SETTLE_OSC, (index + 1) * segment
        inside = edges[(edges > start) & (edges < stop)]
        if inside.size < 6:
            raise BenchError(f"{name}: ck gave {inside.size} edges at point {index}, too few to measure")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return frequencies


def window():
    return VDD * 0.65 / 1.8, VDD * 0.90 / 1.8, VDD * 1.15 / 1.8


def find_band():
    """Binary search on the band code at vmid; code 0 is the fastest band."""
    vl, vmid, vh = window()
    seen = {}

    def frequency(band):
        if band not in seen:
            seen[band] = oscillator_deck(f"band{band:02d}", band, [vmid])[0]
            print(f"# band {band}: {seen[band] / 1e6:.1f} MHz at vmid", flush=True)
        return seen[band]

    low, high = 0, 31
    while low < high:
        middle = (low + high) // 2
        if frequency(middle) > TARGET:
            low = middle + 1
        else:
            high = middle
    candidates = [band for band in (low - 1, low) if 0 <= band <= 31]
    band = min(candidates, key=lambda b: abs(frequency(b) - TARGET))

    f_vl, f_vmid, f_vh = oscillator_deck(f"tune{band:02d}", band, [vl, vmid, vh])
    print(f"# band {band}: {f_vl / 1e6:.1f}, {f_vmid / 1e6:.1f}, {f_vh / 1e6:.1f} MHz at vl, vmid, vh",
          flush=True)
    if not (min(f_vl, f_vh) <= TARGET <= max(f_vl, f_vh)):
        raise BenchError(f"800 MHz lies outside band {band} over the window")
    fit = np.polyfit([vl, vmid, vh], [f_vl, f_vmid, f_vh], 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, TARGET])) if abs(r.imag) < 1e-9]
    roots = [r for r in roots if vl - 1e-3 <= r <= vh + 1e-3]
    if len(roots) != 1:
        raise BenchError(f"no single control voltage for 800 MHz in band {band}")
    return band, roots[0], (f_vl, f_vmid, f_vh)


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def initial_states():
    """Phase detector reset and divider in state 8, so no fb edge precedes the first reference edge.

    These name nets inside pfd and divn: the phase detector's set nodes ub and db
    (high is reset) and the divider's state s3..s0 with its complements, the slave
    node of each state flip-flop and the retiming flip-flop (fb low)."""
    divider = {"s3": VDD, "s2": 0, "s1": 0, "s0": 0, "sn3": 0, "sn2": VDD, "sn1": VDD, "sn0": VDD,
               "fbn": VDD, "fbq": 0, "xf3.s": VDD, "xf2.s": 0, "xf1.s": 0, "xf0.s": 0, "xff.s": 0}
    nodes = [f"v(xdut.xpfd.ub)={VDD}", f"v(xdut.xpfd.db)={VDD}"]
    nodes += [f"v(xdut.xdivn.{node})={value}" for node, value in divider.items()]
    return [".ic " + " ".join(nodes)]


def loop_deck(name, band, vctrl, t_ref, tstop):
    """The whole analog top with the reference starting at t_ref (none if t_ref is None)."""
    lines = preamble(f"{name}: closed loop at N = {N}, band {band}")
    lines += [f"vdd vdd 0 {VDD}", f"vddb vddb 0 {VDD}"]
    vectors = ["v(ref)", "v(fb)", "v(clk_out)", "v(xdut.vctrl)", "i(vdd)"]
    if t_ref is None:
        vectors.append("v(probe)")
        lines += ["vrefsrc ref_src 0 0",
                  "* copy of the reference buffers, for their delay at this corner",
                  f"vprobe probe_src 0 pulse(0 {VDD} 5n 100p 100p 10n 20n)",
                  "xprobea probe_src 0 0 vddb vddb probe_n sky130_fd_sc_hd__inv_2",
                  "xprobeb probe_n 0 0 vddb vddb probe sky130_fd_sc_hd__inv_4",
                  f"cprobe probe 0 {REF_LOAD}"]
    else:
        high = 0.5 / FREF - 0.1e-9
        lines.append(f"vrefsrc ref_src 0 pulse(0 {VDD} {t_ref:.5e} 100p 100p {high:.4e} {1 / FREF:.4e})")
    lines += ["* reference through kit buffers, real edges and source impedance",
              "xrefa ref_src 0 0 vddb vddb ref_n sky130_fd_sc_hd__inv_2",
              "xrefb ref_n 0 0 vddb vddb ref sky130_fd_sc_hd__inv_4",
              "xdut vdd 0 ref rst_n clk_out fb hi lo hold gate_en c0 c1 c2 c3 c4 "
              "f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 m0 m1 m2 m3 scivane pbot={}".format(PBOT),
              f"cload clk_out 0 {TILE_LOAD}",
              "chi hi 0 2f", "clo lo 0 2f"]
    lines += code_sources(band, FINE_MID, N // 2)
    lines += [f".ic v(xdut.vctrl)={vctrl:.4f} v(xdut.vzero)={vctrl:.4f} "
              f"v(xdut.o1p)={VDD} v(xdut.o1n)={VDD - 0.5}"]
    lines += initial_states()
    lines += [
              f".save {' '.join(vectors)}",
              f".tran 10p {tstop:.5e} 0 {TMAX:.1e}",
              ".control", "run",
              f"wrdata {name}.txt {' '.join(vectors)}",
              "quit", ".endc"]
    ngspice(name, lines)
    return measure.read_wrdata(RUN / f"{name}.txt")


def alignment(band, vctrl):
    """First fb edge with the reference held low, and the reference buffers' delay."""
    data = loop_deck("prerun", band, vctrl, None, 55e-9)
    edges = measure.crossings(data["time"], data["v(fb)"], VDD / 2, "rise")
    if edges.size == 0:
        raise BenchError("fb gave no edge in the first 55 ns")
    if edges[0] < 2e-9:
        raise BenchError(f"fb rose at {edges[0] * 1e9:.2f} ns, before a reference edge can lead it")
    probe = measure.crossings(data["time"], data["v(probe)"], VDD / 2, "rise")
    if probe.size == 0:
        raise BenchError("the reference buffer copy gave no edge")
    return float(edges[0]), float(probe[0] - 5e-9)


def main():
    spiceinit()
    band, vctrl, _ = find_band()
    print(f"band = {band}")
    print(f"vctrl_preset = {vctrl:.4f}")

    t_fb, delay = alignment(band, vctrl)
    t_ref = t_fb - STEP - delay
    tstop = t_ref + SETTLE_MAX + (TAIL + 2) / FREF
    data = loop_deck("loop", band, vctrl, t_ref, tstop)
    t = data["time"]

    ref_edges = measure.crossings(t, data["v(ref)"], VDD / 2, "rise", hysteresis=0.2)
    fb_edges = measure.crossings(t, data["v(fb)"], VDD / 2, "rise", hysteresis=0.2)
    ref_edges = ref_edges[ref_edges < t[-1] - 0.5 / FREF]
    times, errors = measure.edge_errors(ref_edges, fb_edges)
    np.savetxt(RUN / "edge_errors.txt", np.column_stack([times, errors]), header="t_ref error")

    locked = measure.locked(times, errors, 1 / FREF, cycles=TAIL, tol=LOCK_TOL, t_fb=fb_edges)
    settling = measure.settling_time(times, errors, times[0], band=50e-12, tail_cycles=TAIL)
    step_sign = 1 if errors[0] > 0 else -1
    peak = measure.peak_error(times, errors, step_sign, tail_cycles=TAIL)
    if settling > times[-1] - times[0] - TAIL / FREF:
        locked = 0

    t1 = times[-1]
    t0 = t1 - TAIL / FREF
    spur, carrier = measure.spur_dbc(t, data["v(clk_out)"], FREF, t0, t1)
    power = -VDD * measure.mean_value(t, data["i(vdd)"], t0, t1)
    cpu = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
              for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))

    print(f"ref_delay_ps = {delay * 1e12:.1f}")
    print(f"step_ps = {errors[0] * 1e12:.1f}")
    print(f"settling_ns = {settling * 1e9:.1f}")
    print(f"peak_error_ps = {peak * 1e12:.1f}")
    print(f"final_error_ps = {measure.final_mean(errors, TAIL) * 1e12:.1f}")
    print(f"carrier_mhz = {carrier / 1e6:.2f}")
    print(f"locked = {locked}")
    print(f"spur_dbc = {spur:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
