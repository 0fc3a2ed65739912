#!/usr/bin/env python3
# ==============================================================================
# loop.py -- closed transistor loop at N = 16 after a phase step
# ==============================================================================

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from scivane import cosim, linear, measure  # noqa: E402
import blocks  # noqa: E402

# ------------------------------------------------------------------------------
# Loop settings
# ------------------------------------------------------------------------------

FREF        = 50e6
N           = 16
TARGET      = N * FREF
STEP        = 1e-9          # reference edges come this much earlier from the step on
FINE_MID    = 6             # f0..f5 on
LOCK_TOL    = 100e-12
MOVE_TOL    = 10e-12        # movement still to come of the last 20 edge errors, against R C1
TAIL        = 20            # locked reference cycles judged before the step
LOCKED      = TAIL + 2      # transistor run: reference cycles on the grid before the step
STEP_CYCLES = 5             # transistor cycles after the step
FREQ_TOL    = 1e-4          # preset frequency error of the whole top
START_TOL   = 2e-4          # the start in lock that the specification allows, within 0.02%
ALIGN_TRIES = 6
TMAX        = 40e-12        # 1/31 of the 800 MHz period; 0.25% on frequency against 20 ps
REF_LOAD    = "10f"         # pfd and wcomp reference inputs and wire, estimate
TILE_LOAD   = "200f"        # clk_out load of the tile's clock tree, estimate
SEGMENT     = 24e-9         # oscillator runs: one band or vctrl level each
SETTLE_OSC  = 10e-9         # ring start-up and replica settling before counting
SETTLE_TOP  = 20e-9         # ring start-up in the whole top before ck is counted
PROBE_SEEN  = 6e-9          # the reference buffer copy's first edge is in by then
STILL       = 1e-3          # largest frequency change between two counted fb periods
DELAY_GUESS = 130e-12       # reference buffers, until the first run measures them
EDGE        = 100e-12       # bench source edges
PRESET_END  = 3e-9          # code pins held at the preset until then
SETTLING    = 3.6e-6        # settling run after the step; the linear model's last 20 errors have 3 to 4 ps to go
T_LOCK      = 20e-9         # settling run: first reference edge, the step
GAIN_ERRORS = (-100e-12, -50e-12, 0.0, 50e-12, 100e-12)   # detector gain over the lock band
GAIN_CYCLES = 4             # cycles at each error, the last two measured

# kit flip-flop clock to output and buffer delay, from the kit's Liberty (dfxtp_1 and
# buf_1, light load) at tt 25 C 1.80 V, ss 100 C 1.60 V and ff -40 C 1.95 V
KIT_DELAYS = {"tt": (276e-12, 56e-12), "ss": (580e-12, 106e-12), "ff": (171e-12, 38e-12)}

# Expected ngspice CPU, seconds a simulated nanosecond, about the largest seen over the
# corners; a deck is stopped at CPU_MARGIN times its expected CPU
CPU_RATES  = {"top": 1.5, "oscillator": 1.0, "small": 0.06}
CPU_START  = 120            # the whole top's one operating-point search
CPU_LOGIC  = 4              # d_cosim in a whole-top deck
CPU_MARGIN = 4
CPU_FLOOR  = 60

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


# With --logic the codes, hold and gate_en come from scivane_ctrl through d_cosim. Each
# whole-top run then costs about four times the CPU, so sign-off runs the bench codes.
LOGIC = "--logic" in sys.argv[1:]
ENV = environment()
RUN = Path(ENV["SIGNOFF_DIR"])
VDD = float(ENV["SIGNOFF_VDD"])
PDK = os.environ.get("PDK_ROOT", "")
KIT_CELLS = Path(PDK) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def preamble(title, klu=True):
    if not KIT_CELLS.is_file():
        raise BenchError(f"kit cells not found at {KIT_CELLS} (is PDK_ROOT set?)")
    lines = [f"* {title}",
             f".include {ENV['SIGNOFF_HEADER']}",
             f".include {ENV['SIGNOFF_NETLIST']}",
             f".include {KIT_CELLS}"]
    lines.append(f".include {ROOT / 'analog' / 'scivane.spice'}")
    lines += [f".option method=trap noinit{' klu' * klu}", ""]
    return lines


def code_sources(bands, fine, m, hold=0, gate_en=1, rst_n=1):
    """Codes from bench sources through kit inverters on the bench supply.

    bands holds one band code per oscillator segment; a bit that changes
    between segments steps 1 ns after the segment starts."""
    lines = ["* codes: bench sources through kit inverters"]
    static = {f"f{k}": int(k < fine) for k in range(12)}
    static.update({f"m{k}": (m >> k) & 1 for k in range(4)})
    static.update({"hold": hold, "gate_en": gate_en, "rst_n": rst_n})
    for k in range(5):
        levels = [0.0 if (band >> k) & 1 else VDD for band in bands]
        if len(set(levels)) == 1:
            lines.append(f"vsrc_c{k} c{k}_n 0 {levels[0]:.4f}")
        else:
            points = [f"0 {levels[0]:.4f}"]
            for index in range(1, len(levels)):
                start = index * SEGMENT + 1e-9
                points += [f"{start:.4e} {levels[index - 1]:.4f}", f"{start + EDGE:.4e} {levels[index]:.4f}"]
            lines.append(f"vsrc_c{k} c{k}_n 0 pwl({' '.join(points)})")
        lines.append(f"xinv_c{k} c{k}_n 0 0 vddb vddb c{k} sky130_fd_sc_hd__inv_1")
    for name, bit in static.items():
        lines.append(f"vsrc_{name} {name}_n 0 {0.0 if bit else VDD:.4f}")
        lines.append(f"xinv_{name} {name}_n 0 0 vddb vddb {name} sky130_fd_sc_hd__inv_1")
    return lines


def logic_lines(band):
    """scivane_ctrl through d_cosim, started locked at N = 16, band and fine code 6.

    d_cosim holds its outputs at 0 through the operating point and its first
    delay, so each code pin comes through a kit gate that also takes a bench
    preset pulse, high until PRESET_END: OR for a bit that starts at 1 and AND
    with its complement for a bit that starts at 0. The logic sends the same
    values long before the pulse ends, so the pins never move."""
    process = os.environ.get("SIGNOFF_PROCESS", ENV["SIGNOFF_CORNER"])
    if process not in KIT_DELAYS:
        raise BenchError(f"no kit delays for process {process!r}")
    clock_to_q, gate = KIT_DELAYS[process]
    vvp = RUN / "scivane_cosim.vvp"
    if not vvp.is_file():
        cosim.build_cosim(vvp, n=N, band=band, fine=FINE_MID, preset=True)
    preset = {f"c{k}": (band >> k) & 1 for k in range(5)}
    preset.update({f"f{k}": int(k < FINE_MID) for k in range(12)})
    preset.update({f"m{k}": ((N // 2) >> k) & 1 for k in range(4)})
    preset.update({"hold": 0, "gate_en": 1})
    outputs = ([f"c{k}" for k in range(4, -1, -1)] + [f"f{k}" for k in range(11, -1, -1)]
               + [f"m{k}" for k in range(3, -1, -1)] + ["hold", "gate_en", "lock"])
    lines = ["* logic: scivane_ctrl under d_cosim, bridges and delays of the kit's own cells",
             f".model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"{vvp.name}\"] delay={clock_to_q:.3e}",
             f".model to_digital adc_bridge in_low={0.45 * VDD:.3f} in_high={0.55 * VDD:.3f} "
             f"rise_delay={gate:.3e} fall_delay={gate:.3e}",
             f".model to_analog dac_bridge out_low=0 out_high={VDD} t_rise={gate:.3e} t_fall={gate:.3e}",
             "alogic_in [ref rst_n fb hi lo] [d_ref d_rst_n d_fb d_hi d_lo] to_digital",
             "alogic [d_ref d_rst_n d_fb d_hi d_lo] [" + " ".join(f"d_{name}" for name in outputs) + "] ctrl",
             "alogic_out [" + " ".join(f"d_{name}" for name in outputs) + "] ["
             + " ".join(f"a_{name}" for name in outputs) + "] to_analog",
             f"vpreset preset 0 pwl(0 {VDD} {PRESET_END:.3e} {VDD} {PRESET_END + EDGE:.3e} 0)",
             "xpreset_n preset 0 0 vddb vddb preset_n sky130_fd_sc_hd__inv_1",
             f"clock a_lock 0 2f"]
    for name, bit in preset.items():
        if bit:
            lines.append(f"xgate_{name} a_{name} preset 0 0 vddb vddb {name} sky130_fd_sc_hd__or2_1")
        else:
            lines.append(f"xgate_{name} a_{name} preset_n 0 0 vddb vddb {name} sky130_fd_sc_hd__and2_1")
    lines += [f"vsrc_rst_n rst_n_n 0 0", "xinv_rst_n rst_n_n 0 0 vddb vddb rst_n sky130_fd_sc_hd__inv_1"]
    return lines


def ngspice(name, lines, cpu):
    """Write and run one deck in the run folder, its log written as it runs; raise on any failure.

    cpu is the deck's expected CPU time. ngspice is stopped at CPU_MARGIN times
    it (kernel CPU limit), or at three times that in wall time."""
    for tool in ("prlimit", "stdbuf", "ngspice"):
        if shutil.which(tool) is None:
            raise BenchError(f"{name}: {tool} not found")
    deck = RUN / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    log = RUN / f"{name}.log"
    limit = int(max(CPU_FLOOR, CPU_MARGIN * cpu))
    command = ["prlimit", f"--cpu={limit}:{limit + 10}", "stdbuf", "-oL", "-eL", "ngspice", "-b", deck.name]
    started = time.monotonic()
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=RUN, stdout=out, stderr=subprocess.STDOUT)
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - started > 3 * limit:
                process.kill()
                os.wait4(process.pid, 0)
                process.returncode = -9
                raise BenchError(f"{name}: ngspice ran {3 * limit} s of wall time; see {log}")
            time.sleep(0.2)
    code = os.waitstatus_to_exitcode(status)
    process.returncode = code
    used = usage.ru_utime + usage.ru_stime
    print(f"# {name}: {used:.0f} s of CPU, limit {limit} s", flush=True)
    if code < 0 and used >= limit - 1:
        raise BenchError(f"{name}: ngspice stopped at its CPU limit of {limit} s; see {log}")
    if code < 0:
        raise BenchError(f"{name}: ngspice ended on signal {-code}; see {log}")
    text = log.read_text()
    failing = [match.group(0).strip() for match in FAILURES.finditer(text)]
    if code != 0 or failing:
        detail = failing[0] if failing else f"exit {code}"
        raise BenchError(f"{name}: ngspice failed ({detail}); see {log}")
    return text


def spiceinit():
    (RUN / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                                    "set wr_singlescale\nset wr_vecnames\n")


def rising(data, vector, hysteresis=0.2):
    return measure.crossings(data["time"], data[vector], VDD / 2, "rise", hysteresis=hysteresis)


# ------------------------------------------------------------------------------
# Oscillator alone: band for 800 MHz and the control voltage in it
# ------------------------------------------------------------------------------

def window():
    return VDD * 0.65 / 1.8, VDD * 0.90 / 1.8, VDD * 1.15 / 1.8


def oscillator(name, segments):
    """Bias, ringbias and ring core loaded by d2s, div2 and cgate; one (band, vctrl) a segment."""
    bands = [band for band, _ in segments]
    lines = preamble(f"{name}: ring core, bands {bands}")
    lines += [f"vdd vdd 0 {VDD}", f"vddb vddb 0 {VDD}",
              "xbias vdd 0 ib_cp ib_ring ib_swing ib_comp ib_buf vl vmid vh bias",
              "xrbias vdd 0 vctrl vmid ib_ring ib_swing vbf vbn vbp ringbias",
              "xcore vdd 0 vbf vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 "
              "0 o1p o1n o2p o2n o3p o3n ringcore",
              "xd2s vdd 0 o3p o3n ib_buf ck d2s",
              "xdiv2 vdd 0 ck q div2",
              "xgate vdd 0 rst_n ck gate_en clk_out cgate",
              f"cload clk_out 0 {TILE_LOAD}"]
    pwl = []
    for index, (_, value) in enumerate(segments):
        pwl += [f"{index * SEGMENT:.4e} {value:.4f}", f"{(index + 1) * SEGMENT - EDGE:.4e} {value:.4f}"]
    lines.append(f"vctl vctrl 0 pwl({' '.join(pwl)})")
    lines += code_sources(bands, FINE_MID, 8)
    lines += [".ic v(o1p)={0} v(o1n)={1}".format(VDD, VDD - 0.5),
              ".save v(ck)",
              f".tran 10p {len(segments) * SEGMENT:.4e} 0 {TMAX:.1e}",
              ".control", "run", f"wrdata {name}.txt v(ck)", "quit", ".endc"]
    ngspice(name, lines, CPU_RATES["oscillator"] * len(segments) * SEGMENT * 1e9)
    edges = rising(measure.read_wrdata(RUN / f"{name}.txt"), "v(ck)")
    frequencies = []
    for index in range(len(segments)):
        start, stop = index * SEGMENT + SETTLE_OSC, (index + 1) * SEGMENT
        inside = edges[(edges > start) & (edges < stop)]
        if inside.size < 6:
            raise BenchError(f"{name}: ck gave {inside.size} edges in segment {index}, too few to measure")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return frequencies


def find_band():
    """Band for 800 MHz at vmid, from 1/f linear in the band code, then its tuning at vl, vmid, vh.

    The node capacitance grows by one unit a code step, so the period is
    linear in the code; code 0 is the fastest band."""
    vl, vmid, vh = window()
    # both codes stay above 500 MHz at ss, so each segment counts enough edges
    low, high = oscillator("bands", [(2, vmid), (12, vmid)])
    slope = (1 / high - 1 / low) / 10
    guess = 2 + (1 / TARGET - 1 / low) / slope
    print(f"# bands 2, 12: {low / 1e6:.1f}, {high / 1e6:.1f} MHz at vmid; 800 MHz near code {guess:.2f}",
          flush=True)

    seen = {}
    below = int(np.clip(np.floor(guess), 0, 30))
    for _ in range(3):
        f_fast, f_slow = oscillator(f"pair{below:02d}", [(below, vmid), (below + 1, vmid)])
        seen[below], seen[below + 1] = f_fast, f_slow
        if f_fast < TARGET and below > 0:
            below -= 1
        elif f_slow > TARGET and below < 30:
            below += 1
        else:
            break
    else:
        raise BenchError("no pair of adjacent bands brackets 800 MHz at vmid")
    band = min((below, below + 1), key=lambda b: abs(seen[b] - TARGET))

    f_vl, f_vh = oscillator(f"tune{band:02d}", [(band, vl), (band, vh)])
    f_vmid = seen[band]
    print(f"# band {band}: {f_vl / 1e6:.1f}, {f_vmid / 1e6:.1f}, {f_vh / 1e6:.1f} MHz at vl, vmid, vh",
          flush=True)
    if not (min(f_vl, f_vh) <= TARGET <= max(f_vl, f_vh)):
        raise BenchError(f"800 MHz lies outside band {band} over the window")
    fit = np.polyfit([vl, vmid, vh], [f_vl, f_vmid, f_vh], 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, TARGET])) if abs(r.imag) < 1e-9]
    roots = [r for r in roots if vl - 1e-3 <= r <= vh + 1e-3]
    if len(roots) != 1:
        raise BenchError(f"no single control voltage for 800 MHz in band {band}")
    return band, roots[0], fit


# ------------------------------------------------------------------------------
# Whole analog top
# ------------------------------------------------------------------------------

def reference_pwl(edges, stop):
    """Source rising at each of edges (ramp start), high for half a period or half the gap."""
    kept = []
    for start in edges:
        start = max(float(start), 10e-12)
        if not kept or start - kept[-1] > 4 * EDGE:
            kept.append(start)
    edges = kept
    points = ["0 0"]
    for index, start in enumerate(edges):
        gap = (edges[index + 1] - start) if index + 1 < len(edges) else 1 / FREF
        fall = start + min(0.5 / FREF, 0.5 * gap) - EDGE
        points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {VDD}",
                   f"{fall:.6e} {VDD}", f"{fall + EDGE:.6e} 0"]
    if float(points[-1].split()[0]) < stop:
        points.append(f"{stop:.6e} 0")
    return "pwl(" + " ".join(points) + ")"


def top_circuit(name, band, reference, tstop, stop_after, klu):
    """The whole analog top, with the reference source rising at each of the times in reference."""
    lines = preamble(f"{name}: closed loop at N = {N}, band {band}", klu=klu)
    lines += [".option rshunt=1e12", ""]
    lines += [f"vdd vdd 0 {VDD}", f"vddb vddb 0 {VDD}",
              "* copy of the reference buffers, for their delay at this corner",
              f"vprobe probe_src 0 pulse(0 {VDD} 5n {EDGE:.0e} {EDGE:.0e} 10n 20n)",
              "xprobea probe_src 0 0 vddb vddb probe_n sky130_fd_sc_hd__inv_2",
              "xprobeb probe_n 0 0 vddb vddb probe sky130_fd_sc_hd__inv_4",
              f"cprobe probe 0 {REF_LOAD}"]
    lines += ["* reference through kit buffers, real edges and source impedance",
              f"vrefsrc ref_src 0 {reference_pwl(reference, tstop)}",
              "xrefa ref_src 0 0 vddb vddb ref_n sky130_fd_sc_hd__inv_2",
              "xrefb ref_n 0 0 vddb vddb ref sky130_fd_sc_hd__inv_4",
              "* logic input on fb",
              "xfba fb 0 0 vddb vddb fb_n sky130_fd_sc_hd__inv_2",
              "xfbb fb_n 0 0 vddb vddb fb_copy sky130_fd_sc_hd__inv_4",
              f"cfb fb_copy 0 {REF_LOAD}"]
    lines += ["xdut vdd 0 ref rst_n clk_out fb hi lo hold gate_en c0 c1 c2 c3 c4 "
              "f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 m0 m1 m2 m3 scivane",
              f"cload clk_out 0 {TILE_LOAD}",
              "chi hi 0 2f", "clo lo 0 2f"]
    lines += logic_lines(band) if LOGIC else code_sources([band], FINE_MID, N // 2)
    # fb over half the supply while a 1 ns low-pass copy of it is still low: a rising
    # edge after fb's long low phase. fb's 2.4 ns pulse ends with a bump and a fall that
    # a ddt() test in the window took for a rise, because the trapezoidal derivative rings.
    lines += ["bstopcopy fb_copy 0 v=v(fb)", "rstop fb_copy fb_slow 1k", "cstop fb_slow 0 1p",
              f"bstop fb_rose 0 v=u(v(fb)-{VDD / 2})*u({VDD / 4:.4f}-v(fb_slow))"
              f"*u(time-{tstop if stop_after is None else stop_after:.5e})"]
    return lines


def presets(vctrl, kick=True):
    """Filter at the preset, the ring kicked, the detector reset and not armed (so an fb that
    starts high sets nothing)."""
    values = {"xdut.vctrl": vctrl, "xdut.vzero": vctrl,
              "xdut.xpfd.ub": VDD, "xdut.xpfd.db": VDD, "xdut.xpfd.ua": 0.0, "xdut.xpfd.da": 0.0}
    if kick:
        values.update({"xdut.o1p": VDD, "xdut.o1n": VDD - 0.5})
    return values


def node_voltages(vectors, point):
    return {name[2:-1]: float(value) for (name, kind), value in zip(vectors, point)
            if kind == "voltage" and name.startswith("v(") and "#" not in name}


def initial_conditions(values):
    names = sorted(values)
    return [".ic " + " ".join(f"v({name})={values[name]:.9g}" for name in names[start:start + 8])
            for start in range(0, len(names), 8)]


def start_state(band, vctrl):
    """Every node voltage of the whole top at its operating point, at the first preset.

    This deck holds the one operating-point search of the whole top. At ss that
    search failed gmin and source stepping (singular at d2s's self-biased first
    inverter) and hung in ngspice's transient operating point under KLU, and at
    some presets under Sparse; Sparse with 1 Tohm on every node (1.8 pA at most)
    converged in true gmin stepping at the first preset at tt, ss and ff, so this
    deck runs that way. The alignment and transistor runs pin every node to this
    state, so no later operating point needs a search, and the dividers start
    alike whatever the preset."""
    lines = top_circuit("start", band, [], 1e-9, None, klu=False)
    lines += initial_conditions(presets(vctrl))
    lines += [".control", "set filetype=ascii", "tran 1p 1p", "write start.raw", "quit", ".endc"]
    ngspice("start", lines, CPU_START * (CPU_LOGIC if LOGIC else 1))
    vectors, points = measure.raw_points(RUN / "start.raw")
    state = node_voltages(vectors, points[0])
    for name in presets(vctrl):
        if name not in state:
            raise BenchError(f"start: node {name} missing from the operating point")
    return state


def top_deck(name, band, vctrl, reference, tstop, vectors, state, stop_after=None, kick=True):
    """The whole top from a saved state with the filter at vctrl; with stop_after, the run ends at
    the first fb rising edge past that time.

    Every deck runs on one output step: with a 2 ns step a whole-top run's first fb edge came
    four ck periods before the alignment runs' at tt."""
    lines = top_circuit(name, band, reference, tstop, stop_after, klu=True)
    preset = presets(vctrl, kick)
    lines += initial_conditions({node: value for node, value in state.items() if node not in preset})
    lines += initial_conditions(preset)
    saved, stop = list(vectors), []
    if stop_after is not None:
        saved.append("v(fb_rose)")
        stop = ["stop when v(fb_rose) > 0.5"]
    lines += [f".save {' '.join(saved[start:start + 8])}" for start in range(0, len(saved), 8)]
    lines += [f".tran 10p {tstop:.5e} 0 {TMAX:.1e}",
              ".control", *stop, "run",
              f"wrdata {name}.txt {' '.join(vectors)}",
              "quit", ".endc"]
    ngspice(name, lines, CPU_RATES["top"] * (CPU_LOGIC if LOGIC else 1) * tstop * 1e9)
    return measure.read_wrdata(RUN / f"{name}.txt")


# ------------------------------------------------------------------------------
# Alignment: the whole top's own frequency and fb edges
# ------------------------------------------------------------------------------

def reveal(band, vctrl, attempt, delay, state):
    """fb edges of the whole top at this preset, and its own frequency.

    Every run starts from the start state, so the runs of one preset differ
    only in the reference's edges and follow one path up to the first edge in
    which they differ. A run holds the reference low until the first fb edge it
    has not yet seen, and the next run puts a reference edge on that fb edge.
    ck is counted over the whole fb period that ends on the first unanswered
    fb edge, once the ring has settled. Like a locked period, it holds at most
    one detector event, on its first edge.

    At ff the ring's frequency fell 0.06% from 17 to 27 ns and then held within
    0.01%, and the count within one fb period moves with the divider's load
    (ck periods of 793 to 804 MHz at the fb edges), so each count spans a whole
    fb period and the ring is still if two of them agree."""
    vectors = ["v(fb)", "v(xdut.ck)", "v(probe)"]
    known, used = [], delay
    for step in range(4):
        name = f"align{attempt}{'abcd'[step]}"
        # an unused divider state can count down for up to 2 N ck edges before the first fb edge;
        # the run ends on the first unanswered fb edge, after the probe's first edge
        tstop = (known[-1] if known else 0.0) + 3.6 / FREF
        after = known[-1] + 1e-9 if known else PROBE_SEEN
        data = top_deck(name, band, vctrl, [edge - delay for edge in known], tstop, vectors, state, after)
        fb = measure.crossings(data["time"], data["v(fb)"], VDD / 2, "rise")
        ck = rising(data, "v(xdut.ck)")
        probe = rising(data, "v(probe)")
        if probe.size == 0 or ck.size < 2:
            raise BenchError(f"{name}: the reference buffer copy or ck gave too few edges")
        delay = float(probe[0] - 5e-9)
        if known and abs(delay - used) > 2e-12:
            raise BenchError(f"{name}: the reference buffers changed their delay between runs")
        used = delay
        new = fb[fb > (known[-1] + 1e-9 if known else 0.0)]
        if new.size == 0:
            raise BenchError(f"{name}: no fb edge in {tstop * 1e9:.0f} ns")
        edge = float(new[0])
        # count whole fb periods: the divider's load on ck repeats every N ck edges, so a
        # window of N ck periods is checked against the one N / 2 ck periods earlier
        before = ck[ck < edge - 0.1e-9]
        counted = before.size > N + N // 2
        if counted and before[-N - N // 2 - 1] >= SETTLE_TOP:
            frequency = N / (before[-1] - before[-N - 1])
            earlier = N / (before[-N // 2 - 1] - before[-N - N // 2 - 1])
            if abs(frequency / earlier - 1) > STILL:
                raise BenchError(f"{name}: ck moved from {earlier / 1e6:.2f} to {frequency / 1e6:.2f} MHz "
                                 "in half an fb period")
            return frequency, np.array(known + [edge]), delay
        known.append(edge)
    raise BenchError(f"align{attempt}: no two whole fb periods after {SETTLE_TOP * 1e9:.0f} ns")


def next_preset(seen, kvco, target=TARGET):
    """The next vctrl preset from the (vctrl, frequency) pairs counted so far, and the gain used.

    The gain is the block runs' kvco until two presets have been counted, then the whole
    top's own secant through the last two when it is positive and within a factor of 4 of
    kvco: on the drawn core at ss the tuning curve bends near 800 MHz, and the whole top
    ran at 2.5 times the block fit's slope there, so that a step on kvco alone overshot
    and each preset missed further. Once presets lie on both sides of the target, the next
    one stays inside the nearest pair that brackets it (halfway when the step leaves it)."""
    vctrl, frequency = seen[-1]
    slope = kvco
    if len(seen) >= 2 and seen[-1][0] != seen[-2][0]:
        measured = (seen[-1][1] - seen[-2][1]) / (seen[-1][0] - seen[-2][0])
        if 0.25 * kvco < measured < 4 * kvco:
            slope = measured
    proposal = vctrl + (target - frequency) / slope
    below = [v for v, f in seen if f < target]
    above = [v for v, f in seen if f > target]
    if below and above:
        low, high = max(below), min(above)
        if low < high and not low < proposal < high:
            proposal = 0.5 * (low + high)
    return proposal, slope


def alignment(band, vctrl, kvco, state):
    """Preset vctrl until the whole top runs within FREQ_TOL of 800 MHz; also the gain used.

    One fb period read from the start state repeats only to about 0.02% on the split-tail
    ring at ss, so when no preset comes within FREQ_TOL the nearest one is taken if it lies
    within START_TOL, the 0.02% start in lock that the loop bench is defined with."""
    error, delay, seen, slope = None, DELAY_GUESS, [], kvco
    best = None
    for attempt in range(ALIGN_TRIES):
        frequency, edges, delay = reveal(band, vctrl, attempt, delay, state)
        error = frequency / TARGET - 1
        print(f"# align{attempt}: vctrl {vctrl:.5f} V, {frequency / 1e6:.4f} MHz ({error * 100:+.4f}%), "
              f"fb edges {np.round(edges * 1e9, 3).tolist()} ns", flush=True)
        seen.append((vctrl, frequency))
        following, slope = next_preset(seen, kvco)
        if abs(error) <= FREQ_TOL:
            return vctrl, error, edges, delay, slope
        if best is None or abs(error) < abs(best[1]):
            best = (vctrl, error, edges, delay, slope)
        vctrl = following
    if best is not None and abs(best[1]) <= START_TOL:
        print(f"# align: no preset within {FREQ_TOL * 100:.2f}%; the nearest, {best[0]:.5f} V at "
              f"{best[1] * 100:+.4f}%, is within {START_TOL * 100:.2f}%", flush=True)
        return best
    raise BenchError(f"the whole top is still {error * 100:+.4f}% off 800 MHz after {ALIGN_TRIES} presets")


# ------------------------------------------------------------------------------
# Closed loop on transistors: started in lock, then the step
# ------------------------------------------------------------------------------
#
# The two-run form of the specification's verification paragraph (architecture
# section 7): on the extracted ring core one whole-top run to the end of the
# settling takes hours, and the earlier transistor lock run with a warm run
# before it took 2462 s of CPU at tt and 3669 s at ff (single runs of 0f34d62),
# past 30 minutes a corner. The settling run (behavioural oscillator and
# dividers fitted at the corner) carries the lock judgement of architecture
# section 8 with its movement against R C1 and the model comparison; the
# transistor run is started in lock, shows one fb edge each reference cycle
# within 100 ps of its reference and a correction of the right sign after the
# step, and gives the spur and power over its last 20 locked cycles.

def reference_grid(edges, delay, offset, locked=LOCKED, step_cycles=STEP_CYCLES):
    """Reference source edges: one on each fb edge that the alignment saw, offset ahead by the
    static error, then the grid from the last of them for locked cycles, then the step.

    Returns the edges and the time of the first stepped reference edge (at the source)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or np.any(np.diff(edges) <= 0):
        raise BenchError("the alignment gave no fb edges, or edges out of order")
    first = float(edges[-1]) - delay - offset
    answered = list(edges[:-1] - delay - offset)
    grid = [first + k / FREF for k in range(locked)]
    stepped = [first - STEP + k / FREF for k in range(locked, locked + step_cycles)]
    return answered + grid + stepped, first + locked / FREF - STEP


def transistor_run(band, vctrl, edges, delay, offset, state):
    """The whole top from the start state, its reference on the alignment's fb edges, then
    LOCKED cycles on the grid and the 1 ns step; edge errors and the figures of the run."""
    reference, t_step = reference_grid(edges, delay, offset)
    tstop = reference[-1] + 0.5 / FREF
    vectors = ["v(ref)", "v(fb)", "v(clk_out)", "v(xdut.vctrl)", "i(vdd)"]
    if LOGIC:
        vectors += ["v(a_lock)", "v(gate_en)"]
    data = top_deck("loop", band, vctrl, reference, tstop, vectors, state)
    logic = {}
    if LOGIC:
        after_preset = data["time"] > PRESET_END + 1e-9
        logic = {"logic_lock": int(np.min(data["v(a_lock)"][after_preset]) > VDD / 2),
                 "gate_open": int(np.min(data["v(gate_en)"][after_preset]) > VDD / 2)}
    t = data["time"]

    ref_edges = rising(data, "v(ref)")
    fb_edges = rising(data, "v(fb)")
    times, errors = measure.edge_errors(ref_edges, fb_edges)
    np.savetxt(RUN / "edge_errors.txt", np.column_stack([times, errors]), header="t_ref error")
    figures, lock_times, lock_errors = lock_figures(times, errors, fb_edges, t_step)
    figures.update(logic)
    if not (figures["lock_run_locked"] and figures["step_correction"]):
        return figures, lock_times, lock_errors

    # spur and power from the locked window only
    t1 = lock_times[-1]
    t0 = t1 - TAIL / FREF
    clk_edges = rising(data, "v(clk_out)")
    carrier = measure.carrier_from_edges(clk_edges, t0, t1)
    figures["carrier_mhz"] = carrier / 1e6
    figures["spur_dbc"] = measure.spur_dbc(t, data["v(clk_out)"], FREF, carrier, t0, t1)
    figures["power_mw"] = -VDD * measure.mean_value(t, data["i(vdd)"], t0, t1) * 1e3
    return figures, lock_times, lock_errors


def lock_figures(times, errors, fb_edges, t_step):
    """The transistor run's judgement: the last TAIL errors before the step within LOCK_TOL with
    one fb edge each cycle, and the detector answering the step with up pulses that pull fb
    back in (the errors after it start above half the step and fall)."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    before = times < t_step
    if np.count_nonzero(before) < TAIL + 1 or np.count_nonzero(~before) < STEP_CYCLES - 1:
        raise BenchError("the run holds too few reference edges around the step")
    lock_times, lock_errors = times[before], errors[before]
    locked = measure.locked(lock_times, lock_errors, 1 / FREF, cycles=TAIL, tol=LOCK_TOL, t_fb=fb_edges)
    after = errors[~before]
    correcting = int(after[0] > 0.5 * STEP and np.all(np.diff(after[:STEP_CYCLES - 1]) < 0))
    return {"lock_run_locked": locked,
            "final_error_ps": measure.final_mean(lock_errors, TAIL) * 1e12,
            "start_error_ps": lock_errors[0] * 1e12,
            "step_ps": after[0] * 1e12,
            "step_correction": correcting}, lock_times, lock_errors


# ------------------------------------------------------------------------------
# Detector and pump gain at the preset
# ------------------------------------------------------------------------------

def front_end(pumped):
    """Supplies, bias, detector, pump into pumped, filter on vctrl, window comparator and hold."""
    return [f"vdd vdd 0 {VDD}", f"vddb vddb 0 {VDD}",
            "* the bias outputs of the ring, ringbias and d2s sink into 0.8 V",
            *blocks.bias_outputs("xbias", "vdd", {"ib_cp": "ib_cp", "ib_comp": "ib_comp",
                                                   "vl": "vl", "vmid": "vmid", "vh": "vh"}),
            "xpfd vdd 0 ref fb up up_b dn dn_b pfd",
            f"xcp vdd 0 up up_b dn dn_b hold ib_cp vmid {pumped} vzero cp",
            "xlpf vctrl vzero 0 lpf",
            f"xwcomp vdd 0 ref {pumped} vl vh ib_comp hi lo wcomp",
            "chi hi 0 2f", "clo lo 0 2f",
            f"vhold hold_n 0 {VDD}", "xhold hold_n 0 0 vddb vddb hold sky130_fd_sc_hd__inv_1"]


def edge_buffer(name):
    """Kit inverters from name_src to name, as the reference's own buffers."""
    return [f"x{name}a {name}_src 0 0 vddb vddb {name}_n sky130_fd_sc_hd__inv_2",
            f"x{name}b {name}_n 0 0 vddb vddb {name} sky130_fd_sc_hd__inv_4"]


DETECTOR_LOADS = [f"cref ref 0 {REF_LOAD}", f"cfb fb 0 {REF_LOAD}"]
DETECTOR_RESET = f".ic v(xpfd.ub)={VDD} v(xpfd.db)={VDD} v(xpfd.ua)=0 v(xpfd.da)=0"

def source_pwl(edges):
    points = ["0 0"]
    for start in edges:
        points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {VDD}",
                   f"{start + 0.5 / FREF - EDGE:.6e} {VDD}", f"{start + 0.5 / FREF:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def detector_gain(vctrl):
    """Charge a cycle into vctrl, held at the preset, against the edge error over the lock band.

    The pump's short pulses deliver more than its static current a second of
    error (about 23 against 20 uA at tt), and the loop's tail runs on them, so
    the model takes this slope. The error at zero charge is the detector's own
    static error, printed beside the one the settling run reaches."""
    period = 1 / FREF
    ref_times, fb_times = [], []
    for index, error in enumerate(np.repeat(GAIN_ERRORS, GAIN_CYCLES)):
        ref_times.append(T_LOCK + index * period)
        fb_times.append(T_LOCK + index * period + error)
    tstop = ref_times[-1] + period
    lines = preamble("gain: transistor pfd, cp and wcomp into vctrl held at the preset")
    lines += [*front_end("pumped"),
              "vcharge pumped vctrl 0", f"vhold_vctrl vctrl 0 {vctrl:.5f}",
              f"vrefsrc ref_src 0 {source_pwl(ref_times)}", *edge_buffer("ref"),
              f"vfbsrc fb_src 0 {source_pwl(fb_times)}", *edge_buffer("fb"),
              *DETECTOR_LOADS, DETECTOR_RESET,
              ".option reltol=1e-5",
              ".save v(ref) v(fb) i(vcharge)",
              f".tran 10p {tstop:.5e} 0 50p",
              ".control", "run", "wrdata gain.txt v(ref) v(fb) i(vcharge)", "quit", ".endc"]
    ngspice("gain", lines, CPU_RATES["small"] * tstop * 1e9)
    data = measure.read_wrdata(RUN / "gain.txt")
    ref_edges = rising(data, "v(ref)")
    times, errors = measure.edge_errors(ref_edges, rising(data, "v(fb)"))
    if times.size != len(ref_times):
        raise BenchError(f"gain: {times.size} reference edges against {len(ref_times)} sent")
    charges = np.array([measure.mean_value(data["time"], data["i(vcharge)"], edge - 0.1 * period,
                                           edge + 0.9 * period) * period for edge in times])
    measured = (np.arange(times.size) % GAIN_CYCLES) >= GAIN_CYCLES - 2
    gain, static = measure.detector_gain(errors[measured], charges[measured])
    return gain, static


# ------------------------------------------------------------------------------
# Settling run: transistor detector, pump and filter with a behavioural oscillator
# ------------------------------------------------------------------------------

def settling_run(vctrl, gain, pole):
    """1 ns step from lock with the oscillator and dividers behavioural, fitted at the corner.

    The ring is f = N fref + gain (vp - vctrl0), with vp behind the measured Kvco
    pole, so it starts exactly in lock. Only the departure from N fref is
    integrated (in ring cycles, 1 nA a hertz into 1 nF). fb rises where the
    divided phase crosses a whole cycle, shaped like the reference's source edge.

    At the default reltol of 1e-3 the error wandered by 10 to 20 ps over tens
    of cycles and the tail read 1243 ns of settling at tt, against 697 ns at
    1e-5 and 700 ns at 1e-6, so the deck runs at 1e-5."""
    tstop = T_LOCK + SETTLING
    period = 1 / FREF
    sharp = 1 / (2 * np.pi * FREF * EDGE)
    lines = preamble("settle: transistor pfd, cp, lpf, wcomp and bias; behavioural ring and dividers")
    lines += [*front_end("vctrl"),
              "* reference, the step at its first edge",
              f"vrefsrc ref_src 0 pulse(0 {VDD} {T_LOCK - STEP:.5e} {EDGE:.0e} {EDGE:.0e} "
              f"{0.5 * period - EDGE:.4e} {period:.4e})",
              *edge_buffer("ref"),
              "* oscillator and dividers",
              "epole buffered 0 vctrl 0 1",
              "rpole buffered vp 1k",
              f"cpole vp 0 {1 / (2 * np.pi * pole * 1e3):.5e}",
              f"bvco 0 deviation i=1e-9*{gain:.6e}*(v(vp)-{vctrl:.6f})",
              "cvco deviation 0 1n",
              f"bdiv fb_src 0 v={VDD / 2}*(1+tanh({sharp:.4f}*sin(2*pi*({FREF:.6e}*(time-{T_LOCK:.5e})"
              f"+v(deviation)/{N}))))",
              *edge_buffer("fb"),
              *DETECTOR_LOADS,
              f".ic v(vctrl)={vctrl:.5f} v(vzero)={vctrl:.5f} v(vp)={vctrl:.5f} v(deviation)=0",
              ".option reltol=1e-5",
              DETECTOR_RESET,
              ".save v(ref) v(fb) v(vctrl)",
              f".tran 10p {tstop:.5e} 0 100p",
              ".control", "run", "wrdata settle.txt v(ref) v(fb) v(vctrl)", "quit", ".endc"]
    ngspice("settle", lines, CPU_RATES["small"] * tstop * 1e9)
    data = measure.read_wrdata(RUN / "settle.txt")
    ref_edges = rising(data, "v(ref)")
    fb_edges = rising(data, "v(fb)")
    ref_edges = ref_edges[ref_edges > T_LOCK - STEP]
    times, errors = measure.edge_errors(ref_edges, fb_edges)
    np.savetxt(RUN / "settle_errors.txt", np.column_stack([times, errors]), header="t_ref error")
    return times, errors, fb_edges


def settling_figures(times, errors, fb_edges, tau):
    t_step = times[0]
    locked = measure.locked(times, errors, 1 / FREF, cycles=TAIL, tol=LOCK_TOL, t_fb=fb_edges,
                            tau=tau, movement=MOVE_TOL)
    level, remaining = measure.slow_tail(times, errors, tau, TAIL)
    return {
        "settle_locked": locked,
        "settle_remaining_ps": remaining * 1e12,
        "settle_level_ps": level * 1e12,
        "settling_ns": measure.settling_time(times, errors, t_step, band=50e-12, tail_cycles=TAIL) * 1e9,
        "peak_error_ps": measure.peak_error(times, errors, 1, tail_cycles=TAIL, t_step=t_step) * 1e12,
        "settle_step_ps": errors[0] * 1e12,
        "settle_run_ns": (times[-1] - t_step) * 1e9,
    }, times[-1] - t_step


def model_figures(loop, run, step=STEP):
    settling, peak = linear.bench_step_figures(loop, run, step=step, band=50e-12, tail_cycles=TAIL)
    return settling * 1e9, peak * 1e12


def block_runs(vctrl):
    """Pump, filter and divider delay at the preset."""
    pump = blocks.pump(RUN)
    icp = 0.5 * (np.interp(vctrl, pump["window_v"], pump["icp_up_a"])
                 + np.interp(vctrl, pump["window_v"], pump["icp_dn_a"]))
    return {"icp": icp, "lpf": blocks.filter(RUN), "divider": blocks.divider_delay(RUN)["div_delay_s"]}


def show(figures, skipped=()):
    for name, value in figures.items():
        if name not in skipped:
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    spiceinit()
    band, vctrl, fit = find_band()
    kvco = float(np.polyval(np.polyder(fit), vctrl))
    print(f"band = {band}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")

    state = start_state(band, vctrl)
    print(f"# start: {len(state)} node voltages at the operating point, vctrl {vctrl:.5f} V", flush=True)
    vctrl, error, edges, delay, slope = alignment(band, vctrl, kvco, state)
    print(f"vctrl_preset = {vctrl:.5f}")
    print(f"start_frequency_error_pct = {error * 100:.4f}")
    print(f"ref_delay_ps = {delay * 1e12:.1f}")

    # The transistor run goes in a second process beside the settling and block runs.
    gain, static = detector_gain(vctrl)
    with ThreadPoolExecutor(1) as beside:
        run = beside.submit(transistor_run, band, vctrl - error * TARGET / slope, edges, delay, static, state)
        step = blocks.kvco_step(RUN, band, vctrl, frequency=TARGET)
        record = settling_run(vctrl, step["gain_hz_per_v"], step["pole_hz"])
        side = block_runs(vctrl)
        figures, lock_times, lock_errors = run.result()
    lpf, tau = side["lpf"], side["lpf"]["r_ohm"] * side["lpf"]["c1_f"]
    print(f"detector_gain_ua = {gain * 1e6:.3f}")
    print(f"static_error_ps = {static * 1e12:.2f}")
    print(f"icp_ua = {side['icp'] * 1e6:.3f}")
    print(f"rc1_ns = {tau * 1e9:.1f}")
    print(f"kvco_step_mhz_per_v = {step['gain_hz_per_v'] / 1e6:.1f}")
    print(f"kvco_pole_mhz = {step['pole_hz'] / 1e6:.1f}")
    print(f"divider_delay_ps = {side['divider'] * 1e12:.0f}")
    settle, length = settling_figures(*record, tau)
    show(settle)

    # the transistor run's own movement against R C1, printed only: the settling run judges it
    level, remaining = measure.slow_tail(lock_times, lock_errors, tau, TAIL)
    figures["remaining_ps"] = remaining * 1e12
    figures["level_ps"] = level * 1e12
    locked = int(figures["lock_run_locked"] and figures["step_correction"] and settle["settle_locked"]
                 and all(figures[name] for name in ("logic_lock", "gate_open") if name in figures))
    # a run judged unlocked prints no spur and no power, so those rows read as not measured
    show(figures, () if locked else ("carrier_mhz", "spur_dbc", "power_mw"))

    # The pump's charge arrives as a pulse at each reference edge, not held over the
    # period, so only the divider's delay stands in the loop; run 2 starts from its own first error.
    model = linear.Loop(icp=gain, r=lpf["r_ohm"], c1=lpf["c1_f"], c2=lpf["c2_f"],
                        kvco=step["gain_hz_per_v"], n=N, fref=FREF, fpole=step["pole_hz"],
                        delay=side["divider"])
    model_settling, model_peak = model_figures(model, length, settle["settle_step_ps"] * 1e-12)
    print(f"model_settling_ns = {model_settling:.1f}")
    print(f"model_peak_error_ps = {model_peak:.1f}")
    print(f"settling_error_pct = {abs(model_settling / settle['settling_ns'] - 1) * 100:.2f}")
    print(f"peak_error_pct = {abs(model_peak / settle['peak_error_ps'] - 1) * 100:.2f}")
    print(f"locked = {locked}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks.BlockError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
