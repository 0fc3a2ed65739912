# ==============================================================================
# blocks.py -- block decks that measure the loop model's parameters
# ==============================================================================

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from scivane import measure  # noqa: E402

FINE_MID   = 6
KICK_STEP  = 0.05           # vctrl step of the Kvco pole deck (V)
CK_LOAD    = "25f"          # div2 clock input, cgate and wire (estimate)
FB_LOAD    = "10f"          # pfd and logic inputs on fb (estimate)
GATE_LOAD  = "10f"          # one kit gate driving its next stage (estimate)

# ngspice prints a failed measure, a missing net or a solver failure on lines like these
FAILURES = re.compile(r"(?im)^.*(error|fatal|timestep too small|singular matrix|could not find|"
                      r"unknown subckt|aborted|non-existent|failed|no such vector).*$")

# source stepping that completed, with no other stepping or failure inside, and the
# singular-matrix warning with which a failed gmin stepping handed over to it
STEPPED = re.compile(r"(?ims)(?:^[^\n]*singular matrix[^\n]*\n\s*)?note: starting source stepping"
                     r"(?:(?!note: starting source stepping|source stepping failed).)*?"
                     r"note: source stepping completed")


# CPU seconds of each deck's ngspice run, by deck name
CPU = {}


class BlockError(RuntimeError):
    pass


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Corner and ngspice
# ------------------------------------------------------------------------------

def corner():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError("missing " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BlockError(f"{name} names no file: {os.environ[name]}")
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]), "name": os.environ["SIGNOFF_CORNER"]}


def kit_cells():
    path = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise BlockError(f"kit cells not found at {path} (is PDK_ROOT set?)")
    return path


def preamble(title, cells=False, schematic=()):
    """Header, cells and kit cells. schematic names pieces of the ring core's schematic
    (analog/NAME.spice) that the netlist of the drawn core does not hold; where the
    netlist is the schematic, ngspice keeps its first copy and ignores this one."""
    env = corner()
    lines = [f"* {title}", f".include {env['header']}", f".include {env['netlist']}"]
    if cells:
        lines.append(f".include {kit_cells()}")
    lines += [f".include {ROOT / 'analog' / (name + '.spice')}" for name in schematic]
    return lines


def simulate(run, name, lines):
    """Write one deck into the run folder, run it with one thread, and return its log."""
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    init = run / ".spiceinit"
    if not init.is_file():
        init.write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                        "set wr_singlescale\nset wr_vecnames\n")
    deck = run / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    started = _children_cpu()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True,
                                text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: ngspice timed out") from None
    CPU[name] = CPU.get(name, 0.0) + _children_cpu() - started
    text = result.stdout + result.stderr
    (run / f"{name}.log").write_text(text)
    failing = solver_failures(text)
    if result.returncode != 0 or failing:
        detail = failing[0] if failing else f"exit {result.returncode}"
        raise BlockError(f"{name}: ngspice failed ({detail}); see {run / (name + '.log')}")
    return text


def solver_failures(text):
    """Failure lines of an ngspice log.

    A failed gmin stepping is followed by the next method; only its own failure counts, and
    the singular-matrix warning it ends with just before a source stepping that completes is
    not one. Source stepping starts with every supply at zero, where d2s's gate nodes float,
    so a singular matrix inside a stepping that then completes is not a failure."""
    text = STEPPED.sub(lambda block: re.sub(r"(?im)^.*singular matrix.*$", "", block.group(0)), text)
    return [match.group(0).strip() for match in FAILURES.finditer(text)
            if not match.group(0).lstrip().startswith("Circuit:")
            and not re.search(r"(?i)warning: dynamic gmin stepping failed", match.group(0))]


def table(path):
    """Columns of a wrdata file (any scale), by header name; raises on a garbled file."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such data file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BlockError(f"{path}: no data rows")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise BlockError(f"{path}: unparsed data row") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: rows do not match the header {names}")
    return {name: data[:, column] for column, name in enumerate(names)}


def echoed(text, names):
    """Values printed as 'name = number'; raises when one is missing."""
    values = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BlockError(f"values not printed: {missing}")
    return {name: values[name] for name in names}


def bias_outputs(instance, supply, used):
    """Bias block instance; the outputs no deck uses sink into 0.8 V sources."""
    ports = ["ib_cp", "ib_ring", "ib_swing", "ib_comp", "ib_buf"]
    nets = {port: (used[port] if port in used else f"{instance}_{port}") for port in ports}
    lines = [f"{instance} {supply} 0 " + " ".join(nets[port] for port in ports)
             + f" {used.get('vl', instance + '_vl')} {used.get('vmid', instance + '_vmid')}"
             + f" {used.get('vh', instance + '_vh')} bias"]
    for port in ports:
        if port not in used:
            lines.append(f"v{instance}_{port} {instance}_{port} 0 0.8")
    return lines


def last_entry(t, y, target, band):
    """Time after which |y - target| stays within band; raises if it never gets there."""
    outside = np.nonzero(np.abs(y - target) > band)[0]
    if outside.size == 0:
        return float(t[0])
    i = outside[-1]
    if i == t.size - 1:
        raise BlockError("signal never settles within its band")
    level = target + math.copysign(band, y[i] - target)
    return float(t[i] + (t[i + 1] - t[i]) * (y[i] - level) / (y[i] - y[i + 1]))


# ------------------------------------------------------------------------------
# Bias: window voltages and start-up
# ------------------------------------------------------------------------------

def bias(run):
    """vl, vmid, vh at the operating point, and the time from the end of a 1 us supply
    ramp until every output current stays within 1% of its final value."""
    vdd = corner()["vdd"]
    lines = preamble("bias: window voltages and start-up")
    lines += [f"vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})",
              "xbias vdd 0 cp ring swing comp buf vl vmid vh bias"]
    # consumer-like diodes, so every output sits near its working voltage
    widths = {"cp": 2, "ring": 10, "swing": 5, "comp": 2, "buf": 10}
    for port, width in widths.items():
        lines += [f"vs{port} {port} d{port} 0",
                  f"xd{port} d{port} d{port} 0 0 sky130_fd_pr__nfet_01v8 w={width} l=1"]
    currents = " ".join(f"i(vs{port})" for port in widths)
    lines += [".options method=trap", ".control", "set num_threads=1",
              "op",
              'echo "vl = $&v(vl)"', 'echo "vmid = $&v(vmid)"', 'echo "vh = $&v(vh)"']
    lines += [f'echo "i_{port} = $&i(vs{port})"' for port in widths]
    lines += ["tran 5n 25u 0 20n",
              f"wrdata bias_start.txt {currents}",
              ".endc"]
    text = simulate(run, "bias", lines)
    values = echoed(text, ["vl", "vmid", "vh"] + [f"i_{port}" for port in widths])
    data = table(Path(run) / "bias_start.txt")

    settled = 0.0
    for port in widths:
        final = values[f"i_{port}"]
        wave = data[f"i(vs{port})"]
        if abs(wave[-1] - final) > 0.002 * abs(final):
            raise BlockError(f"bias: {port} current not settled after 25 us")
        settled = max(settled, last_entry(data["time"], wave, final, 0.01 * abs(final)))
    if not values["vl"] < values["vmid"] < values["vh"]:
        raise BlockError("bias: window voltages out of order")
    return {"vl": values["vl"], "vmid": values["vmid"], "vh": values["vh"],
            "bias_start_s": max(settled - 1e-6, 0.0),
            "currents_a": {port: values[f"i_{port}"] for port in widths}}


# ------------------------------------------------------------------------------
# Pump and filter
# ------------------------------------------------------------------------------

def pump(run):
    """Up and down currents of the pump against vctrl at the window edges and centre.

    Each pump takes ib_cp from its own bias block, so a slip in either mirror shows."""
    vdd = corner()["vdd"]
    lines = preamble("pump: static up and down currents", cells=True)
    lines += [f"vdd vdd 0 {vdd}", f"vsw sw 0 {vdd / 2}"]
    # up on: up high, dn low; down on: the reverse; hold low in both
    for tag, up, dn in (("u", 1, 0), ("d", 0, 1)):
        lines += bias_outputs(f"xb{tag}", "vdd", {"ib_cp": f"ib{tag}", "vl": f"vl{tag}",
                                                  "vmid": f"mid{tag}", "vh": f"vh{tag}"})
        for pin, bit in (("up", up), ("dn", dn), ("hold", 0)):
            lines += [f"vs{pin}{tag} s{pin}{tag} 0 {0 if bit else vdd}",
                      f"xi{pin}{tag} s{pin}{tag} 0 0 vdd vdd {pin}{tag} sky130_fd_sc_hd__inv_1",
                      f"xj{pin}{tag} {pin}{tag} 0 0 vdd vdd {pin}b{tag} sky130_fd_sc_hd__inv_1"]
        lines += [f"xcp{tag} vdd 0 up{tag} upb{tag} dn{tag} dnb{tag} hold{tag} ib{tag} mid{tag} "
                  f"c{tag} vz{tag} cp",
                  f"xlpf{tag} c{tag} vz{tag} 0 lpf"]
    # ammeters: positive for current into the filter (up) and out of it (down)
    lines += ["vmu cu sw 0", "vmd sw cd 0",
              ".control", "set num_threads=1",
              f"dc vsw {0.3 * vdd:.3f} {0.72 * vdd:.3f} 0.01",
              "wrdata pump.txt i(vmu) i(vmd) v(vlu) v(midu) v(vhu)",
              ".endc"]
    simulate(run, "pump", lines)
    data = table(Path(run) / "pump.txt")
    sweep = data[list(data)[0]]
    window = [float(np.mean(data[key])) for key in ("v(vlu)", "v(midu)", "v(vhu)")]
    up = [float(np.interp(v, sweep, data["i(vmu)"])) for v in window]
    down = [float(np.interp(v, sweep, data["i(vmd)"])) for v in window]
    if min(up + down) <= 0:
        raise BlockError(f"pump: a current has the wrong sign (up {up}, down {down})")
    return {"icp_up_a": up, "icp_dn_a": down, "window_v": window}


def filter(run):  # noqa: A001 -- the name the loop bench imports
    """R, C1 and C2 of the filter from its impedance; the fit must hold over the sweep."""
    lines = preamble("filter: impedance at vctrl")
    lines += ["xlpf zn vz 0 lpf", "iz 0 zn dc 0 ac 1", "rz zn 0 1e12",
              ".control", "set num_threads=1",
              "ac dec 20 1e3 1e9",
              "let zr = real(v(zn))", "let zi = imag(v(zn))",
              "wrdata filter.txt zr zi", ".endc"]
    simulate(run, "filter", lines)
    data = table(Path(run) / "filter.txt")
    f = data[list(data)[0]]
    z = data["zr"] + 1j * data["zi"]
    return fit_filter(f, z)


def fit_filter(f, z):
    """C2 from the admittance at the top of the sweep, then R and C1 from the R-C1 branch at
    about 1 MHz; every point of the sweep must match the fitted network within 2%."""
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.size < 5 or f.shape != z.shape or np.any(np.diff(f) <= 0):
        raise BlockError("filter: impedance sweep too short or out of order")
    w = 2 * math.pi * f
    admittance = 1 / z
    c2 = admittance[-1].imag / w[-1]
    k = int(np.argmin(np.abs(f - 1e6)))
    branch = 1 / (admittance[k] - 1j * w[k] * c2)
    r = branch.real
    c1 = -1 / (w[k] * branch.imag)
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise BlockError(f"filter: fit gives R {r}, C1 {c1}, C2 {c2}")
    s = 1j * w
    model = 1 / (s * c2 + 1 / (r + 1 / (s * c1)))
    error = float(np.max(np.abs(model / z - 1)))
    if error > 0.02:
        raise BlockError(f"filter: R, C1, C2 miss the impedance by {100 * error:.1f}%")
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2), "fit_error": error}


# ------------------------------------------------------------------------------
# Hold settling
# ------------------------------------------------------------------------------

def hold_settle(run):
    """Hold asserted to both filter nodes within 10 mV of vmid, from vl and from vh."""
    vdd = corner()["vdd"]
    start = {"l": 0.65 / 1.8 * vdd, "h": 1.15 / 1.8 * vdd}
    lines = preamble("hold: filter nodes pulled to vmid", cells=True)
    lines += [f"vdd vdd 0 {vdd}",
              f"vhs hs 0 pulse({vdd} 0 100n 100p 100p 20u 40u)",
              "xih hs 0 0 vdd vdd hold sky130_fd_sc_hd__inv_1",
              f"vup upb 0 {vdd}", "vupn up 0 0", "vdn dn 0 0", f"vdnb dnb 0 {vdd}"]
    ic = []
    for tag, level in start.items():
        lines += bias_outputs(f"xb{tag}", "vdd", {"ib_cp": f"ib{tag}", "vmid": f"vm{tag}"})
        lines += [f"xcp{tag} vdd 0 up upb dn dnb hold ib{tag} vm{tag} c{tag} vz{tag} cp",
                  f"xlpf{tag} c{tag} vz{tag} 0 lpf"]
        ic += [f"v(c{tag})={level:.4f}", f"v(vz{tag})={level:.4f}"]
    lines += [".ic " + " ".join(ic), ".options method=trap",
              ".control", "set num_threads=1",
              "tran 2n 8u 0 5n",
              "wrdata hold.txt v(hold) v(cl) v(vzl) v(vml) v(ch) v(vzh) v(vmh)",
              ".endc"]
    simulate(run, "hold", lines)
    data = table(Path(run) / "hold.txt")
    t = data["time"]
    edges = measure.crossings(t, data["v(hold)"], vdd / 2, "rise")
    if edges.size != 1:
        raise BlockError(f"hold: {edges.size} hold edges, expected one")
    settle = 0.0
    for tag in start:
        target = float(data[f"v(vm{tag})"][-1])
        for node in (f"v(c{tag})", f"v(vz{tag})"):
            settle = max(settle, last_entry(t, data[node], target, 0.010) - edges[0])
    return {"hold_settle_s": settle}


# ------------------------------------------------------------------------------
# Divider delay and detector reset
# ------------------------------------------------------------------------------

def divider_delay(run, m=8, f_ck=800e6):
    """ck rising edge to fb rising edge through div2 and divn, traced through q."""
    vdd = corner()["vdd"]
    period = 1 / f_ck
    lines = preamble(f"divider: ck to fb at M = {m}", cells=True)
    lines += [f"vdd vdd 0 {vdd}",
              f"vck cks 0 pulse(0 {vdd} 1n 60p 60p {period / 2 - 60e-12:.4e} {period:.4e})",
              "xcka cks 0 0 vdd vdd ckn sky130_fd_sc_hd__inv_2",
              "xckb ckn 0 0 vdd vdd ck sky130_fd_sc_hd__inv_2",
              "xdiv2 vdd 0 ck q div2",
              "xdivn vdd 0 q m0 m1 m2 m3 fb divn",
              f"cfb fb 0 {FB_LOAD}"]
    lines += [f"vm{bit} m{bit} 0 {vdd if (m >> bit) & 1 else 0}" for bit in range(4)]
    stop = 1e-9 + 4 * 2 * m * period
    lines += [".options method=trap", ".control", "set num_threads=1",
              f"tran 10p {stop:.4e} 0 20p",
              "wrdata divider.txt v(ck) v(q) v(fb)", ".endc"]
    simulate(run, "divider", lines)
    data = table(Path(run) / "divider.txt")
    return {"div_delay_s": trace_delay(data["time"], data["v(ck)"], data["v(q)"], data["v(fb)"],
                                       vdd, 2 * m)}


def trace_delay(t, ck, q, fb, vdd, ratio):
    """Delay of the last fb rising edge from the ck edge that made it, through q."""
    ck_edges = measure.crossings(t, ck, vdd / 2, "rise")
    q_edges = np.sort(np.concatenate([measure.crossings(t, q, vdd / 2, "rise"),
                                      measure.crossings(t, q, vdd / 2, "fall")]))
    fb_edges = measure.crossings(t, fb, vdd / 2, "rise")
    if fb_edges.size < 3:
        raise BlockError(f"divider: {fb_edges.size} fb edges, too few")
    spacing = np.diff(fb_edges[-3:])
    period = np.median(np.diff(ck_edges))
    if np.any(np.abs(spacing / period - ratio) > 0.05):
        raise BlockError(f"divider: fb period is {spacing / period} ck periods, not {ratio}")
    last = fb_edges[-1]
    q_edge = q_edges[q_edges < last][-1]
    ck_edge = ck_edges[ck_edges < q_edge][-1]
    return float(last - ck_edge)


def pfd_reset(run):
    """Width of the up and down pulses when ref and fb rise together (the reset overlap)."""
    vdd = corner()["vdd"]
    lines = preamble("pfd: reset pulse, edges aligned", cells=True)
    lines += [f"vdd vdd 0 {vdd}",
              f"vclk cs 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)",
              "xra cs 0 0 vdd vdd rn sky130_fd_sc_hd__inv_1",
              "xrb rn 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1",
              "xfa cs 0 0 vdd vdd fn sky130_fd_sc_hd__inv_1",
              "xfb fn 0 0 vdd vdd fb sky130_fd_sc_hd__inv_1",
              "xpfd vdd 0 ref fb up upb dn dnb pfd"]
    lines += bias_outputs("xb", "vdd", {"ib_cp": "ib", "vmid": "vm"})
    lines += ["xcp vdd 0 up upb dn dnb 0 ib vm c vz cp", "xlpf c vz 0 lpf",
              ".options method=trap", ".control", "set num_threads=1",
              "tran 5p 33n 0 10p",
              "wrdata pfd.txt v(up) v(dn)", ".endc"]
    simulate(run, "pfd", lines)
    data = table(Path(run) / "pfd.txt")
    widths = []
    for node in ("v(up)", "v(dn)"):
        rise = measure.crossings(data["time"], data[node], vdd / 2, "rise")
        fall = measure.crossings(data["time"], data[node], vdd / 2, "fall")
        rise = rise[rise > 20e-9]
        if rise.size == 0 or not np.any(fall > rise[0]):
            raise BlockError(f"pfd: no complete {node} pulse in the third cycle")
        widths.append(float(fall[fall > rise[0]][0] - rise[0]))
    return {"pfd_reset_s": max(widths)}


# ------------------------------------------------------------------------------
# Oscillator decks
# ------------------------------------------------------------------------------

def oscillator(band, fine, vctrl_source):
    """Bias, ring bias and ring core loaded by d2s, with vctrl from the given source lines."""
    vdd = corner()["vdd"]
    lines = [f"vdd vdd 0 {vdd}", f"vddb vddb 0 {vdd}"]
    lines += bias_outputs("xbias", "vddb", {"ib_ring": "ib_ring", "ib_swing": "ib_swing",
                                            "ib_buf": "ib_buf", "vmid": "vmid"})
    lines += vctrl_source
    lines += ["xrbias vdd 0 vctrl vmid ib_ring ib_swing vbf vbn vbp ringbias",
              "xcore vdd 0 vbf vbn vbp c0 c1 c2 c3 c4 " + " ".join(f"f{k}" for k in range(12))
              + " 0 o1p o1n o2p o2n o3p o3n ringcore",
              "xd2s vdd 0 o3p o3n ib_buf ck d2s",
              f"cck ck 0 {CK_LOAD}"]
    lines += [f"vc{bit} c{bit} 0 {vdd if (band >> bit) & 1 else 0}" for bit in range(5)]
    lines += [f"vf{unit} f{unit} 0 {vdd if unit < fine else 0}" for unit in range(12)]
    # The default dynamic gmin stepping fails on this operating point before true gmin
    # stepping finds it; source stepping lands on the same point in half the iterations.
    lines += [f".ic v(o1p)={vdd} v(o1n)={vdd - 0.5}", ".options method=trap gminsteps=0 klu"]
    return lines


def guess_frequency(band):
    """Rough ck frequency of a band at vmid, for run lengths and time steps only. The tt
    period is that of the schematic core with no wire loads, the fastest the core runs, so
    the step is never coarse; a slower core holds fewer periods in a run."""
    speed = {"ss": 0.75, "ff": 1.3}.get(os.environ.get("SIGNOFF_PROCESS", "tt"), 1.0)
    return speed / (0.383e-9 + 0.0731e-9 * band + 0.000076e-9 * band * band)


def periods(t, vd, start):
    """Rising zero crossings of the differential output after start, and their mean frequency."""
    edges = measure.crossings(t, vd, 0.0, "rise", hysteresis=0.05)
    edges = edges[edges > start]
    if edges.size < 5:
        raise BlockError(f"ring gave {edges.size} edges after {start * 1e9:.1f} ns, too few")
    return edges, (edges.size - 1) / (edges[-1] - edges[0])


def ring(run, band, levels, fine=FINE_MID, frequency=None, tag=None, lengths=(1, 2)):
    """ck frequency of one band at each vctrl level, each from its own operating point, and
    the run length (1 or 2) it came from.

    The run is one deck with one transient a level. The frequency is the mean of the last
    four periods, and the last two may differ from the two before by at most 0.2%. A ring
    still settling from its start is run again twice as long, and fails if it still moves.
    lengths (2,) starts at the doubled run."""
    if not lengths or any(length not in (1, 2) for length in lengths):
        raise BlockError(f"ring run lengths must be 1 or 2, got {lengths}")
    # vh runs about 15% above vmid; a rough guess gets more margin than a measured hint
    guess = frequency or guess_frequency(band)
    margin = 1.15 if frequency else 1.3
    tmax = 1 / (36 * margin * guess)
    name = tag or f"ring_b{band:02d}_f{fine:02d}"
    for length in lengths:
        stop = length * (6e-9 + 5.5 * margin / guess)
        lines = preamble(f"{name}: ring core, band {band}, fine {fine}")
        lines += oscillator(band, fine, [f"vctl vctrl 0 {levels[0]:.5f}"])
        lines += [".control", "set num_threads=1", "save v(o3p) v(o3n)"]
        for index, level in enumerate(levels):
            lines += [f"alter vctl dc = {level:.5f}",
                      f"tran {tmax / 2:.4e} {stop:.4e} 0 {tmax:.4e}",
                      "let vd = v(o3p) - v(o3n)",
                      f"wrdata {name}_{index}.txt vd"]
        lines.append(".endc")
        simulate(run, name, lines)
        try:
            result = []
            for index, level in enumerate(levels):
                data = table(Path(run) / f"{name}_{index}.txt")
                if float(np.max(data["vd"][data["time"] > 2e-9])) < 0.05:
                    raise BlockError(f"{name}: ring not oscillating at vctrl {level:.3f}")
                edges, _ = periods(data["time"], data["vd"], 2e-9)
                result.append(settled_frequency(edges, f"{name} at vctrl {level:.3f}", count=4))
            return result, length
        except RingUnsettled:
            if length == lengths[-1]:
                raise


class RingUnsettled(BlockError):
    pass


def ring_common(run, band, vctrl, frequency, points=12):
    """ck frequency at vctrl, and the first stage's mean input and output levels over its
    last cycle, sampled at `points` phases as the kick run samples them.

    The run is ring()'s, with the stage's nodes saved; a ring still settling is run again
    twice as long, and fails if it still moves."""
    tmax = 1 / (36 * 1.15 * frequency)
    name = f"ring_b{band:02d}_common"
    for length in (1, 2):
        stop = length * (6e-9 + 5.5 * 1.15 / frequency)
        lines = preamble(f"{name}: ring core, band {band}, stage levels")
        lines += oscillator(band, FINE_MID, [f"vctl vctrl 0 {vctrl:.5f}"])
        lines += [".control", "set num_threads=1", "save v(o1p) v(o1n) v(o3p) v(o3n)",
                  f"tran {tmax / 2:.4e} {stop:.4e} 0 {tmax:.4e}",
                  f"wrdata {name}.txt v(o1p) v(o1n) v(o3p) v(o3n)", ".endc"]
        simulate(run, name, lines)
        data = table(Path(run) / f"{name}.txt")
        t = data["time"]
        edges, _ = periods(t, data["v(o1p)"] - data["v(o1n)"], 2e-9)
        try:
            measured = settled_frequency(edges, f"{name} at vctrl {vctrl:.3f}", count=4)
        except RingUnsettled:
            if length == 2:
                raise
            continue
        grid = edges[-2] + (edges[-1] - edges[-2]) * np.arange(points) / points
        level = {pin: float(np.mean(np.interp(grid, t, data[f"v({pin})"]))) for pin in ("o3n", "o3p", "o1p", "o1n")}
        return {"f_hz": measured, "common_in_v": 0.5 * (level["o3n"] + level["o3p"]),
                "common_out_v": 0.5 * (level["o1p"] + level["o1n"])}


def settled_frequency(edges, what, count=6, drift=0.002):
    """Mean frequency of the last `count` periods; the later half may not differ from the
    earlier half by more than `drift`."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < count + 1:
        raise BlockError(f"{what}: {edges.size} edges, fewer than {count + 1}")
    last = edges[-count - 1:]
    half = count // 2
    early = half / (last[half] - last[0])
    late = (count - half) / (last[-1] - last[half])
    if abs(late / early - 1) > drift:
        raise RingUnsettled(f"{what}: frequency still moving ({early / 1e6:.1f} then {late / 1e6:.1f} MHz)")
    return float(count / (last[-1] - last[0]))


def kvco_step(run, band, vctrl, fine=FINE_MID, frequency=None):
    """Gain and pole of the oscillator from a +50 mV vctrl step at vctrl.

    The pole is the inverse Elmore delay of the normalised frequency step, each period's
    frequency placed at the period's middle; the gain is the settled change over 50 mV,
    from the last 10 ns of the run. A step still moving there is run again four times as
    long after the step, and fails if it still moves."""
    guess = frequency or guess_frequency(band)
    tmax = 1 / (36 * 1.3 * guess)
    t_step = 18e-9
    for after in (38e-9, 152e-9):
        stop = t_step + after
        name = f"kvco_b{band:02d}"
        lines = preamble(f"{name}: vctrl step in band {band}")
        source = [f"vctls vsrc 0 pwl(0 {vctrl:.5f} {t_step:.4e} {vctrl:.5f} "
                  f"{t_step + 100e-12:.4e} {vctrl + KICK_STEP:.5f})",
                  "rctl vsrc vctrl 50"]
        lines += oscillator(band, fine, source)
        lines += [".control", "set num_threads=1", "save v(o3p) v(o3n)",
                  f"tran {tmax / 2:.4e} {stop:.4e} 0 {tmax:.4e}",
                  "let vd = v(o3p) - v(o3n)",
                  f"wrdata {name}.txt vd", ".endc"]
        simulate(run, name, lines)
        data = table(Path(run) / f"{name}.txt")
        edges, _ = periods(data["time"], data["vd"], 4e-9)
        try:
            return step_figures(edges, t_step + 50e-12, (10e-9, t_step - 0.5e-9), (stop - 10e-9, stop),
                                KICK_STEP)
        except StepUnsettled:
            continue
    raise BlockError(f"{name}: frequency still moving {after * 1e9:.0f} ns after the vctrl step")


class StepUnsettled(BlockError):
    pass


def step_figures(edges, t_step, before, after, dv):
    """Frequency before the step, gain and Elmore pole from the rising edge times."""
    edges = np.asarray(edges, dtype=float)
    middle = 0.5 * (edges[1:] + edges[:-1])
    freq = 1 / np.diff(edges)
    early = (middle > before[0]) & (middle < before[1])
    late = (middle > after[0]) & (middle < after[1])
    if early.sum() < 3 or late.sum() < 3:
        raise BlockError("vctrl step: too few periods before or after the step")
    f0, f1 = float(np.mean(freq[early])), float(np.mean(freq[late]))
    if abs(f1 - f0) < 1e-4 * f0:
        raise BlockError("vctrl step: the frequency did not move")
    # the two halves of the settled window must agree within 3% of the step
    halves = np.array_split(freq[late], 2)
    if abs(np.mean(halves[1]) - np.mean(halves[0])) > 0.03 * abs(f1 - f0):
        raise StepUnsettled("vctrl step: the frequency is still moving in the settled window")
    y = (freq - f0) / (f1 - f0)
    keep = middle > t_step - 2e-9
    tm, ym = middle[keep], y[keep]
    # integral of (1 - y) from the step, the first sample's share taken from the step on
    tau = float(np.sum(0.5 * ((1 - ym[1:]) + (1 - ym[:-1])) * np.diff(tm)))
    tau += (1 - ym[0]) * (tm[0] - t_step)
    if tau <= 0:
        raise BlockError(f"vctrl step: delay {tau} is not positive")
    return {"f_hz": f0, "gain_hz_per_v": (f1 - f0) / dv, "pole_hz": 1 / (2 * math.pi * tau)}


# ------------------------------------------------------------------------------
# Fine array: capacitance against switch gate, and the slew of a code change
# ------------------------------------------------------------------------------

def unit_capacitance(run, points=25):
    """Capacitance of one unit at 1 GHz against its switch gate voltage (fF-level table).

    The gate moves over microseconds, so the unit's capacitance follows it quasi-statically;
    a 1 GHz probe is needed because the off unit's keeper holds its bottom plate at low
    frequency. The keeper gate comes from the fine driver's own inverter on the switch gate.
    The unit and the keeper inverter are simulated from their schematics."""
    vdd = corner()["vdd"]
    node = vdd - 0.2
    lines = preamble("unit capacitance against gate voltage", schematic=("capunit", "finearray"))
    lines += [f"vdd vdd 0 {vdd}",
              f"vp p 0 dc {node:.4f} ac 1", f"vn n 0 {node:.4f}", "ven en 0 0",
              "xgate vdd 0 en enb finekeep",
              "xunit vdd 0 p n en enb capunit",
              ".control", "set num_threads=1"]
    for k in range(points):
        gate = vdd * k / (points - 1)
        lines += [f"alter ven dc = {gate:.5f}",
                  "ac lin 1 1e9 1e9",
                  "let cap = -imag(i(vp)) / (2 * pi * 1e9)",
                  f'echo "cap_{k} = $&cap"']
    lines.append(".endc")
    text = simulate(run, "unitcap", lines)
    values = echoed(text, [f"cap_{k}" for k in range(points)])
    gates = np.linspace(0, vdd, points)
    caps = np.array([values[f"cap_{k}"] for k in range(points)])
    if not caps[-1] > 2 * caps[0] > 0:
        raise BlockError(f"unit capacitance: on {caps[-1]:.3e} F against off {caps[0]:.3e} F")
    return gates, caps


def fine_slew(run):
    """Code edge to 90% of a unit's capacitance change, shaped drive and hold bypass.

    Units 6 (on) and 5 (off) move from mid code with fast low; units 7 and 4 move
    after fast is raised. The worst of each pair is the figure. The fine array is simulated
    from its schematic."""
    vdd = corner()["vdd"]
    gates, caps = unit_capacitance(run)
    t_slow, t_fast, t_bypass, stop = 0.2e-6, 6.2e-6, 6.0e-6, 12e-6
    node = vdd - 0.2
    lines = preamble("fine array: code edges, shaped and bypassed", cells=True,
                     schematic=("capunit", "finearray"))
    lines += [f"vdd vdd 0 {vdd}", f"vddb vddb 0 {vdd}"]
    lines += [f"v{pin} {pin} 0 {node:.4f}" for pin in ("o1p", "o1n", "o2p", "o2n", "o3p", "o3n")]
    edges = {6: (t_slow, 1), 5: (t_slow, 0), 7: (t_fast, 1), 4: (t_fast, 0), "fast": (t_bypass, 1)}
    for unit in list(range(12)) + ["fast"]:
        pin = f"f{unit}" if unit != "fast" else "fast"
        start = 1 if (unit != "fast" and unit < FINE_MID) else 0
        if unit in edges:
            when, final = edges[unit]
            source = f"pwl(0 {0 if start else vdd} {when:.4e} {0 if start else vdd} " \
                     f"{when + 100e-12:.4e} {0 if final else vdd})"
        else:
            source = f"{0 if start else vdd}"
        # code pins come from the logic's flip-flops: a kit inverter, fed inverted
        lines += [f"vs{pin} s{pin} 0 {source}",
                  f"xi{pin} s{pin} 0 0 vddb vddb {pin} sky130_fd_sc_hd__inv_1"]
    lines += ["xfa vdd 0 o1p o1n o2p o2n o3p o3n " + " ".join(f"f{k}" for k in range(12))
              + " fast finearray",
              ".options method=trap", ".control", "set num_threads=1",
              f"tran 2n {stop:.4e} 0 10n",
              "wrdata fine.txt v(xfa.g4) v(xfa.g5) v(xfa.g6) v(xfa.g7)", ".endc"]
    simulate(run, "fine", lines)
    data = table(Path(run) / "fine.txt")
    t = data["time"]
    result = {}
    for key, units, edge in (("fine_slow_s", (6, 5), t_slow), ("fine_fast_s", (7, 4), t_fast)):
        worst = 0.0
        for unit in units:
            cap = np.interp(data[f"v(xfa.g{unit})"], gates, caps)
            worst = max(worst, settle_fraction(t, cap, edge, 0.9))
        result[key] = worst
    return result


def settle_fraction(t, y, t_edge, fraction):
    """Time from t_edge until y last crosses the given fraction of its change."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    before = y[t <= t_edge]
    if before.size == 0:
        raise BlockError("no samples before the edge")
    start, final = before[-1], y[-1]
    change = final - start
    if abs(change) < 1e-3 * max(abs(start), abs(final)):
        raise BlockError("the signal did not change after the edge")
    progress = (y - start) / change
    short = np.nonzero((progress < fraction) & (t > t_edge))[0]
    if short.size == 0:
        return 0.0
    i = short[-1]
    if i == t.size - 1:
        raise BlockError("the change never reaches its share before the run ends")
    crossing = t[i] + (t[i + 1] - t[i]) * (fraction - progress[i]) / (progress[i + 1] - progress[i])
    return float(crossing - t_edge)


# ------------------------------------------------------------------------------
# Impulse sensitivity of the ring
# ------------------------------------------------------------------------------

def kicks(run, band, vctrl, frequency, count=20, spacing=5, charge=5e-15, points=12):
    """Phase shift per unit charge of small differential kicks into the first node pair.

    One transient holds `count` kicks, `spacing` periods apart, each 1/count of a period
    later in the cycle than the last. Each shift is read from the o1 edges just before the
    next kick against the line through the edges before the first. Also returns the
    first stage's terminal voltages at `points` phases of an unkicked cycle."""
    period = 1 / frequency
    tmax = period / 40
    width = 20e-12
    # the ring's period still creeps about 0.1% for the first 100 ns after its start at ff
    # (the line through the early edges then read 1.2 ps of drift a period), so the kicks
    # wait for it
    t_first = 106e-9 + 12 * period
    t_fit = t_first - 6.5 * period
    times = [t_first + k * (spacing + 1 / count) * period for k in range(count)]
    stop = times[-1] + (spacing + 0.5) * period
    pulses = ["0 0"]
    peak = 2 * charge / width
    for when in times:
        pulses += [f"{when:.5e} 0", f"{when + width / 2:.5e} {peak:.4e}", f"{when + width:.5e} 0"]
    name = f"kicks_b{band:02d}"
    lines = preamble(f"{name}: charge kicks into o1p and out of o1n")
    lines += oscillator(band, FINE_MID, [f"vctl vctrl 0 {vctrl:.5f}"])
    lines += [f"ikick o1n o1p pwl({' '.join(pulses)})",
              ".control", "set num_threads=1", "save v(o1p) v(o1n) v(o3p) v(o3n)",
              f"tran {tmax / 2:.4e} {stop:.4e} 0 {tmax:.4e}",
              f"wrdata {name}.txt v(o1p) v(o1n) v(o3p) v(o3n)", ".endc"]
    simulate(run, name, lines)
    data = table(Path(run) / f"{name}.txt")
    t = data["time"]
    edges = measure.crossings(t, data["v(o1p)"] - data["v(o1n)"], 0.0, "rise", hysteresis=0.05)
    phases, shifts, floor = impulse_response(edges, times, t_fit, t_first)
    measured_period = period_of(edges, t_fit, t_first)
    sensitivity = -2 * math.pi * shifts / (charge * measured_period)

    # stage 1 (inputs o3n, o3p; outputs o1p, o1n) over the last unkicked cycle
    pre = edges[(edges > t_fit) & (edges < t_first)]
    start, end = pre[-2], pre[-1]
    grid = start + (end - start) * np.arange(points) / points
    terminals = {pin: np.interp(grid, t, data[f"v({pin})"]) for pin in ("o3n", "o3p", "o1p", "o1n")}
    bias_points = [(terminals["o3n"][j], terminals["o3p"][j], terminals["o1p"][j], terminals["o1n"][j])
                   for j in range(points)]
    return {"phase": phases, "isf_rad_per_c": sensitivity, "floor_s": floor,
            "bias_phase": np.arange(points) / points, "bias_points": bias_points,
            "period_s": measured_period, "charge_c": charge}


def period_of(edges, start, stop):
    pre = edges[(edges > start) & (edges < stop)]
    if pre.size < 4:
        raise BlockError("too few edges before the first kick")
    return float(np.polyfit(np.arange(pre.size), pre, 1)[0])


def impulse_response(edges, kick_times, start, t_first):
    """Kick phases (0 to 1, from the o1 rising edge) and the settled edge shift each causes.

    floor is the largest drift between the last two edges before a kick, against which the
    shifts must stand out."""
    edges = np.asarray(edges, dtype=float)
    pre = edges[(edges > start) & (edges < t_first)]
    if pre.size < 4:
        raise BlockError("too few edges before the first kick")
    slope, offset = np.polyfit(np.arange(pre.size), pre, 1)
    first = np.nonzero(edges == pre[0])[0][0]
    index = np.arange(edges.size) - first
    residual = edges - (offset + slope * index)

    phases, shifts = [], []
    floor = 0.0
    level = 0.0
    bounds = list(kick_times[1:]) + [edges[-1] + 1e-15]
    for when, following in zip(kick_times, bounds):
        before = edges[edges < when]
        after = np.nonzero((edges > when + 1.5 * slope) & (edges < following))[0]
        if before.size == 0 or after.size == 0:
            raise BlockError("no settled edge after a kick")
        phases.append(((when - before[-1]) / slope) % 1.0)
        settled = residual[after[-1]]
        if after.size > 1:
            floor = max(floor, abs(settled - residual[after[-2]]))
        shifts.append(settled - level)
        level = settled
    return np.array(phases), np.array(shifts), floor


# ------------------------------------------------------------------------------
# Noise at the bias points (the default solver: KLU has no noise analysis)
# ------------------------------------------------------------------------------

NOISE_SWEEP = "dec 10 1e3 1e9"


def noise_table(run, name):
    data = table(Path(run) / f"{name}.txt")
    f = data[list(data)[0]]
    return f, data[[key for key in data if key != list(data)[0]][0]] ** 2


def device_noise(path, tolerance=1e-3):
    """Frequencies, the input-referred total (V^2/Hz), and each device's part of it and the
    flicker within that part, by instance, from a noise run's noise1 plot written whole (a
    points-per-summary run).

    ngspice names a device's output noise onoise.DEVICE or onoise_DEVICE, and each of its
    generators that name plus .GENERATOR or _GENERATOR (flicker is 1overf). Every device of
    the project's blocks is a kit subcircuit, so DEVICE is a type letter, the instance path
    and the kit's own element (a resistor has several), and the parts are summed by instance
    path. The devices must add up to onoise_spectrum."""
    data = table(path)
    names = list(data)
    for key in ("onoise_spectrum", "inoise_spectrum"):
        if key not in data:
            raise BlockError(f"{path}: no {key}")
    f = data[names[0]]
    vectors = {name for name in names if re.match(r"onoise[._]", name) and name != "onoise_spectrum"}
    generators = {}
    for name in vectors:
        for sep in "._":
            parent, _, generator = name.rpartition(sep)
            if parent in vectors:
                generators[name] = (parent, generator)
    devices = sorted(vectors - set(generators))
    if not devices:
        raise BlockError(f"{path}: no device noise (was the noise run given points per summary?)")

    def instance(device):
        pieces = device[len("onoise."):].split(".")
        return ".".join(pieces[1:-1]) if len(pieces) >= 3 else ".".join(pieces)

    total = data["onoise_spectrum"] ** 2
    parts = {}
    flicker = {}
    for name in devices:
        parts[instance(name)] = parts.get(instance(name), 0.0) + data[name] ** 2
        flicker.setdefault(instance(name), np.zeros(f.size))
    for name, (parent, generator) in generators.items():
        if generator == "1overf":
            flicker[instance(parent)] = flicker[instance(parent)] + data[name] ** 2
    summed = sum(parts.values())
    if np.any(total <= 0) or np.max(np.abs(summed / total - 1)) > tolerance:
        raise BlockError(f"{path}: the devices do not add up to the total output noise")

    referred = data["inoise_spectrum"] ** 2 / total
    return (f, data["inoise_spectrum"] ** 2, {key: level * referred for key, level in parts.items()},
            {key: level * referred for key, level in flicker.items()})


def ring_noise(run, vctrl, bias_points):
    """Differential short-circuit noise current (A^2/Hz) of one stage at each bias point.

    The stage's vbf, vbn and vbp are held at their operating values, so the ring bias's own
    noise is left to the frequency-modulation deck. The stage is simulated from its schematic."""
    vdd = corner()["vdd"]
    lines = preamble("ring stage noise at the cycle's bias points", schematic=("delaycell",))
    lines += [f"vdd vdd 0 {vdd}"]
    lines += bias_outputs("xbias", "vdd", {"ib_ring": "ib_ring", "ib_swing": "ib_swing", "vmid": "vmid"})
    lines += [f"vctl vctrl 0 {vctrl:.5f}",
              "xrbias vdd 0 vctrl vmid ib_ring ib_swing vbf vbn vbp ringbias",
              "vbfs cbf 0 0.5", "vbns cbn 0 0.5", "vbps cbp 0 0.5",
              "vip inp 0 dc 1.5 ac 1", "vin inn 0 1.5", "vop outp 0 1.5", "von outn 0 1.5",
              "xcell vdd 0 inp inn outp outn cbf cbn cbp delaycell",
              "* differential current (ip - in) / 2 as a voltage",
              "hdp ndp 0 vop 0.5", "hdm ndm ndp von -0.5",
              ".options sparse", ".control", "set num_threads=1",
              "op", "let bf = v(vbf)", "let bn = v(vbn)", "let bp = v(vbp)",
              "alter vbfs dc = $&bf", "alter vbns dc = $&bn", "alter vbps dc = $&bp"]
    for j, (vinp, vinn, voutp, voutn) in enumerate(bias_points):
        lines += [f"alter vip dc = {vinp:.5f}", f"alter vin dc = {vinn:.5f}",
                  f"alter vop dc = {voutp:.5f}", f"alter von dc = {voutn:.5f}",
                  f"noise v(ndm) vip {NOISE_SWEEP}",
                  "setplot noise1" if j == 0 else f"setplot noise{2 * j + 1}",
                  f"wrdata ringnoise_{j}.txt onoise_spectrum"]
    lines.append(".endc")
    simulate(run, "ringnoise", lines)
    f = None
    spectra = []
    for j in range(len(bias_points)):
        f, density = noise_table(run, f"ringnoise_{j}")
        spectra.append(density)
    return f, np.array(spectra)


def fm_noise(run, vctrl, common_in, common_out):
    """Noise of the ring bias referred to vctrl (V^2/Hz), read as the noise of one stage's load
    current with the stage balanced at the ring's common-mode levels, and each device's part
    of it by instance.

    The replica holds the swing, so a stage's delay goes with its load resistance, and a load
    current at fixed voltage moves the frequency as vctrl does through the same path. The
    stage is simulated from its schematic."""
    vdd = corner()["vdd"]
    lines = preamble("ring bias noise referred to vctrl", schematic=("delaycell",))
    lines += [f"vdd vdd 0 {vdd}", f"vddc vddc 0 {vdd}"]
    lines += bias_outputs("xbias", "vdd", {"ib_ring": "ib_ring", "ib_swing": "ib_swing", "vmid": "vmid"})
    lines += [f"vctl vctrl 0 dc {vctrl:.5f} ac 1",
              "xrbias vdd 0 vctrl vmid ib_ring ib_swing vbf vbn vbp ringbias",
              f"vip inp 0 {common_in:.5f}", f"vin inn 0 {common_in:.5f}",
              f"vop outp 0 {common_out:.5f}", f"von outn 0 {common_out:.5f}",
              "xcell vddc 0 inp inn outp outn vbf vbn vbp delaycell",
              "hload nload 0 vddc 1",
              ".options sparse", ".control", "set num_threads=1",
              f"noise v(nload) vctl {NOISE_SWEEP} 1",
              "setplot noise1", "wrdata fmnoise.txt all", ".endc"]
    simulate(run, "fmnoise", lines)
    return device_noise(Path(run) / "fmnoise.txt")


def pump_noise(run, vmid):
    """Output noise current (A^2/Hz) of the pump with up and down both on at vmid, its
    ib_cp from the bias block."""
    vdd = corner()["vdd"]
    lines = preamble("pump noise, both sources on", cells=True)
    lines += [f"vdd vdd 0 {vdd}"]
    lines += bias_outputs("xbias", "vdd", {"ib_cp": "ib", "vmid": "mid"})
    for pin, bit in (("up", 1), ("dn", 1), ("hold", 0)):
        lines += [f"vs{pin} s{pin} 0 {0 if bit else vdd}",
                  f"xi{pin} s{pin} 0 0 vdd vdd {pin} sky130_fd_sc_hd__inv_1",
                  f"xj{pin} {pin} 0 0 vdd vdd {pin}b sky130_fd_sc_hd__inv_1"]
    lines += ["xcp vdd 0 up upb dn dnb hold ib mid c vz cp", "xlpf c vz 0 lpf",
              f"vc c 0 dc {vmid:.5f} ac 1", "hout nout 0 vc 1",
              ".options sparse", ".control", "set num_threads=1",
              f"noise v(nout) vc {NOISE_SWEEP}",
              "setplot noise1", "wrdata pumpnoise.txt onoise_spectrum", ".endc"]
    simulate(run, "pumpnoise", lines)
    return noise_table(run, "pumpnoise")


def filter_noise(run):
    """Open-circuit noise voltage of the filter at vctrl (V^2/Hz), from its resistor."""
    lines = preamble("filter noise at vctrl")
    lines += ["xlpf zn vz 0 lpf", "iz 0 zn dc 0 ac 1", "rz zn 0 1e15",
              ".options sparse", ".control", "set num_threads=1",
              f"noise v(zn) iz {NOISE_SWEEP}",
              "setplot noise1", "wrdata filternoise.txt onoise_spectrum", ".endc"]
    simulate(run, "filternoise", lines)
    return noise_table(run, "filternoise")


def gate_jitter(run):
    """Timing noise of one kit gate edge (s rms): its output noise at the trip point over
    its output slope, both with the gate driving GATE_LOAD."""
    vdd = corner()["vdd"]
    lines = preamble("gate edge noise", cells=True)
    lines += [f"vdd vdd 0 {vdd}",
              f"vin a 0 dc {vdd / 2} ac 1",
              "xg a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1", f"cy y 0 {GATE_LOAD}",
              f"vclk cs 0 pulse(0 {vdd} 1n 60p 60p 2n 4n)",
              "xd cs 0 0 vdd vdd d sky130_fd_sc_hd__inv_1",
              "xe d 0 0 vdd vdd e sky130_fd_sc_hd__inv_1", f"ce e 0 {GATE_LOAD}",
              ".options sparse", ".control", "set num_threads=1",
              f"dc vin 0 {vdd} 0.002",
              "wrdata gatedc.txt v(y)",
              "tran 1p 6n 0 2p",
              "wrdata gatetran.txt v(e)",
              ".endc"]
    simulate(run, "gate", lines)
    dc = table(Path(run) / "gatedc.txt")
    sweep = dc[list(dc)[0]]
    difference = dc["v(y)"] - sweep
    k = np.nonzero(np.diff(np.sign(difference)))[0]
    if k.size != 1:
        raise BlockError("gate: no single trip point")
    k = k[0]
    trip = sweep[k] + (sweep[k + 1] - sweep[k]) * difference[k] / (difference[k] - difference[k + 1])

    lines = preamble("gate edge noise at the trip point", cells=True)
    lines += [f"vdd vdd 0 {vdd}", f"vin a 0 dc {trip:.6f} ac 1",
              "xg a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1", f"cy y 0 {GATE_LOAD}",
              ".options sparse", ".control", "set num_threads=1",
              "noise v(y) vin dec 20 1e6 1e12",
              "setplot noise1", "wrdata gatenoise.txt onoise_spectrum", ".endc"]
    simulate(run, "gatenoise", lines)
    f, density = noise_table(run, "gatenoise")

    tran = table(Path(run) / "gatetran.txt")
    t, v = tran["time"], tran["v(e)"]
    slopes = []
    for edge in ("rise", "fall"):
        for when in measure.crossings(t, v, vdd / 2, edge):
            i = np.searchsorted(t, when)
            window = slice(max(i - 3, 0), min(i + 3, t.size))
            slopes.append(float(np.max(np.abs(np.gradient(v[window], t[window])))))
    if len(slopes) < 2:
        raise BlockError("gate: no edges in the slope run")

    # An edge crosses the high-gain region in about vdd / slope, so only noise above
    # half the inverse of that time moves it; the held trip point would count far more.
    slope = min(slopes)
    edge = vdd / slope
    band = f >= 0.5 / edge
    total = math.sqrt(float(np.trapezoid(density[band], f[band])))
    return {"gate_jitter_s": total / slope, "gate_noise_v": total, "gate_slope_v_per_s": slope}
