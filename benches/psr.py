#!/usr/bin/env python3
# ==============================================================================
# psr.py -- open-loop ring and buffer under 25 MHz supply ripple
# ==============================================================================

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from scivane import measure, psr  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

TARGET       = 800e6
TOLERANCE    = 0.01          # frequency of the run against TARGET
TONE         = float(os.environ.get("PSR_TONE_MHZ", "25")) * 1e6   # 25 MHz in sign-off
RIPPLE_PP    = 20e-3
TONE_PERIODS = 4
SETTLE       = 25e-9         # ring start-up, replica loop and buffer bias
STEPS        = 200           # time steps a ring cycle in the ripple runs
SCAN_STEPS   = 50            # and in the band and vctrl runs
FINE_MID     = 6
M_CODE       = 8             # N = 16
TILE_LOAD    = "200f"        # clk_out load of the tile's clock tree, estimate
WINDOW_END   = 5e-9          # edges averaged at each end for the quiet run's drift
DECK_TIMEOUT = 1800          # wall seconds for the decks run side by side
VECTORS      = ["v(clk_out)", "v(vdd_buffer)", "v(o3p)", "v(o3n)", "v(vctrl)", "v(vbp)",
                "i(vsup_core)", "i(vsup_ringbias)"]

# bands visited at vmid before the one nearest TARGET is chosen; 800 MHz lies
# in bands 7 (ss) to 18 (ff) of the schematic core with no wire loads, lower
# on the extracted core, and band 24 at ss (268 MHz on an earlier core) gave
# too few edges
SCAN_BANDS   = [0, 4, 8, 12, 16, 20]
SCAN_SEGMENT = 12e-9
SCAN_SETTLE  = 3e-9
TUNE_SEGMENT = 26e-9         # the replica loop and the Kvco pole (17 MHz) settle
TUNE_SETTLE  = 18e-9

# supply domains; the contribution split puts the tone on one at a time
DOMAINS = {"bias": "bias", "ringbias": "ring bias", "core": "ring core",
           "buffer": "d2s, div2, divn and cgate"}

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


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self, env):
        self.env = env
        self.run = Path(env["SIGNOFF_DIR"])
        self.vdd = float(env["SIGNOFF_VDD"])
        (self.run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                                             "set wr_singlescale\nset wr_vecnames\n")

    def window(self):
        return self.vdd * 0.65 / 1.8, self.vdd * 0.90 / 1.8, self.vdd * 1.15 / 1.8

    def ngspice(self, name, lines):
        return self.ngspice_together({name: lines})[name]

    def ngspice_together(self, decks, timeout=DECK_TIMEOUT):
        """Write the decks and run them side by side, one process each; raise on any failure."""
        processes = {}
        for name, lines in decks.items():
            (self.run / f"{name}.sp").write_text("\n".join(lines + [".end", ""]))
            log = open(self.run / f"{name}.log", "w")
            processes[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.run,
                                                stdout=log, stderr=subprocess.STDOUT), log)

        deadline = time.monotonic() + timeout
        pending = dict(processes)
        usage = {}
        while pending:
            for name, (process, log) in list(pending.items()):
                pid, status, rusage = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    process.returncode = os.waitstatus_to_exitcode(status)
                    usage[name] = rusage.ru_utime + rusage.ru_stime
                    log.close()
                    del pending[name]
            if pending and time.monotonic() > deadline:
                for process, log in pending.values():
                    process.kill()
                    process.wait()
                    log.close()
                raise BenchError(f"{', '.join(pending)}: ngspice timed out")
            if pending:
                time.sleep(0.5)

        results = {}
        for name, (process, _) in processes.items():
            log = self.run / f"{name}.log"
            text = log.read_text()
            failing = [match.group(0).strip() for match in FAILURES.finditer(text)]
            if process.returncode != 0 or failing:
                detail = failing[0] if failing else f"exit {process.returncode}"
                raise BenchError(f"{name}: ngspice failed ({detail}); see {log}")
            print(f"# {name}: {usage[name]:.0f} s of CPU", flush=True)
            results[name] = measure.read_wrdata(self.run / f"{name}.txt")
        return results

    # --------------------------------------------------------------------------
    # Circuit
    # --------------------------------------------------------------------------

    def preamble(self, title):
        lines = [f"* {title}",
                 f".include {self.env['SIGNOFF_HEADER']}",
                 f".include {self.env['SIGNOFF_NETLIST']}"]
        return lines + [".option method=trap klu", ""]

    def codes(self, bands, segment):
        """Band code (stepped through bands, one a segment), fine mid code and M.

        Each comes from a bench source through 1 kohm, about a kit inverter's
        output resistance; the codes are static while the tone runs."""
        bits = {f"f{k}": [int(k < FINE_MID)] for k in range(12)}
        bits.update({f"m{k}": [(M_CODE >> k) & 1] for k in range(4)})
        bits.update({f"c{k}": [(band >> k) & 1 for band in bands] for k in range(5)})
        bits.update({"gate_en": [1], "rst_n": [1]})
        lines = ["* codes"]
        for name, values in bits.items():
            levels = [self.vdd if bit else 0.0 for bit in values]
            if len(set(levels)) == 1:
                source = f"{levels[0]:.4f}"
            else:
                points = [f"0 {levels[0]:.4f}"]
                for index in range(1, len(levels)):
                    edge = index * segment
                    points += [f"{edge - 0.05e-9:.5e} {levels[index - 1]:.4f}",
                               f"{edge + 0.05e-9:.5e} {levels[index]:.4f}"]
                source = f"pwl({' '.join(points)})"
            lines.append(f"vsrc_{name} {name}_src 0 {source}")
            lines.append(f"rsrc_{name} {name}_src {name} 1k")
        return lines

    def supplies(self, rippled, ripple_pp=RIPPLE_PP, tone=TONE, step=None):
        """One source a domain; those in rippled carry the tone, of ripple_pp.

        With step = (start, size, rise) they carry a supply step in place of
        the tone."""
        lines = []
        for domain in DOMAINS:
            if domain in rippled and step:
                start, size, rise = step
                lines.append(f"vsup_{domain} vdd_{domain} 0 dc {self.vdd} "
                             f"pwl(0 {self.vdd} {start:.5e} {self.vdd} {start + rise:.5e} {self.vdd + size:.4f})")
            elif domain in rippled:
                lines.append(f"vsup_{domain} vdd_{domain} 0 dc {self.vdd} "
                             f"sin({self.vdd} {ripple_pp / 2:g} {tone:.6e} 0 0 0)")
            else:
                lines.append(f"vsup_{domain} vdd_{domain} 0 dc {self.vdd}")
        return lines

    def circuit(self):
        """Bias, ring bias, ring core, d2s, div2, divn and cgate as the top wires them."""
        return [
            "xbias vdd_bias 0 ib_cp ib_ring ib_swing ib_comp ib_buf vl vmid vh bias",
            "xrbias vdd_ringbias 0 vctrl vmid ib_ring ib_swing vbf vbn vbp ringbias",
            "xcore vdd_core 0 vbf vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 0 "
            "o1p o1n o2p o2n o3p o3n ringcore",
            "xd2s vdd_buffer 0 o3p o3n ib_buf ck d2s",
            "xgate vdd_buffer 0 rst_n ck gate_en clk_out cgate",
            "xdiv2 vdd_buffer 0 ck q div2",
            "xdivn vdd_buffer 0 q m0 m1 m2 m3 fb divn",
            f"cload clk_out 0 {TILE_LOAD}",
            "* pump and comparator bias inputs (diodes sized as theirs)",
            "xdcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "xdcomp ib_comp ib_comp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "* wire loads between blocks, as in the analog top",
            "cw_ibcp ib_cp 0 5f", "cw_ibring ib_ring 0 5f", "cw_ibswing ib_swing 0 5f",
            "cw_ibcomp ib_comp 0 5f", "cw_ibbuf ib_buf 0 5f", "cw_vl vl 0 5f",
            "cw_vmid vmid 0 10f", "cw_vh vh 0 5f", "cw_vctrl vctrl 0 10f",
            "cw_vbf vbf 0 10f", "cw_vbn vbn 0 10f", "cw_vbp vbp 0 10f", "cw_o3p o3p 0 3f", "cw_o3n o3n 0 3f",
            "cw_ck ck 0 8f", "cw_q q 0 3f", "cw_fb fb 0 5f",
            f".ic v(o1p)={self.vdd} v(o1n)={self.vdd - 0.5}",
        ]

    # --------------------------------------------------------------------------
    # Band and control voltage for TARGET
    # --------------------------------------------------------------------------

    def stepped(self, name, bands, vctrls, segment, settle):
        """Quiet supply, vctrl from a source; one band and vctrl a segment."""
        lines = self.preamble(f"{name}: ring frequency, quiet supply")
        lines += self.supplies(())
        lines += self.circuit()
        points = []
        for index, value in enumerate(vctrls):
            points += [f"{index * segment:.5e} {value:.4f}", f"{(index + 1) * segment - 0.1e-9:.5e} {value:.4f}"]
        # no filter here: its R-C1 branch would pull vctrl for a microsecond
        # after each step
        lines += [f"vctl vctrl_src 0 pwl({' '.join(points)})", "rctl vctrl_src vctrl 10"]
        lines += self.codes(bands, segment)
        count = len(vctrls)
        lines += [".save v(ck)",
                  f".tran 10p {count * segment:.5e} 0 {1 / (SCAN_STEPS * TARGET):.4e}",
                  ".control", "run", f"wrdata {name}.txt v(ck)", "quit", ".endc"]
        data = self.ngspice(name, lines)
        edges = measure.crossings(data["time"], data["v(ck)"], self.vdd / 2, "rise", hysteresis=0.2)
        frequencies = []
        for index in range(count):
            inside = edges[(edges > index * segment + settle) & (edges < (index + 1) * segment)]
            if inside.size < 2:
                raise BenchError(f"{name}: ck gave {inside.size} edges in segment {index}, too few")
            frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
        return frequencies

    def band_and_vctrl(self):
        vl, vmid, vh = self.window()
        scan = self.stepped("scan", SCAN_BANDS, [vmid] * len(SCAN_BANDS), SCAN_SEGMENT, SCAN_SETTLE)
        for band, frequency in zip(SCAN_BANDS, scan):
            print(f"# band {band}: {frequency / 1e6:.1f} MHz at vmid", flush=True)

        # the node load is linear in the band code, so the period nearly is
        codes = np.arange(SCAN_BANDS[-1] + 1)
        periods = np.interp(codes, SCAN_BANDS, 1 / np.array(scan))
        band = int(codes[np.argmin(np.abs(1 / periods - TARGET))])

        tried = set()
        while band not in tried:
            tried.add(band)
            f_vl, f_vmid, f_vh = self.stepped(f"tune{band:02d}", [band], [vl, vmid, vh],
                                              TUNE_SEGMENT, TUNE_SETTLE)
            print(f"# band {band}: {f_vl / 1e6:.1f}, {f_vmid / 1e6:.1f}, {f_vh / 1e6:.1f} MHz "
                  "at vl, vmid, vh", flush=True)
            if TARGET < min(f_vl, f_vh):
                band = min(band + 1, 31)
            elif TARGET > max(f_vl, f_vh):
                band = max(band - 1, 0)
            else:
                fit = np.polyfit([vl, vmid, vh], [f_vl, f_vmid, f_vh], 2)
                roots = [r.real for r in np.roots(fit - np.array([0, 0, TARGET]))
                         if abs(r.imag) < 1e-9 and vl - 1e-3 <= r.real <= vh + 1e-3]
                if len(roots) != 1:
                    raise BenchError(f"no single control voltage for {TARGET / 1e6:.0f} MHz in band {band}")
                gain = np.polyval(np.polyder(fit), roots[0])
                return band, roots[0], gain, (f_vl, f_vmid, f_vh)
        raise BenchError(f"{TARGET / 1e6:.0f} MHz lies in no band's window")

    # --------------------------------------------------------------------------
    # Ripple run
    # --------------------------------------------------------------------------

    def ripple(self, name, band, vctrl, rippled, ripple_pp=RIPPLE_PP, steps=STEPS, periods=TONE_PERIODS,
               tone=TONE, step=None, tstop=None):
        """Deck with the tone (or step) on the rippled domains; vctrl from a quiet source through the filter."""
        if step:
            title = f"{name}: supply step of {step[1] * 1e3:g} mV on {', '.join(rippled)}"
        else:
            title = f"{name}: supply tone of {ripple_pp * 1e3:g} mV pp on {', '.join(rippled)}"
        lines = self.preamble(title)
        lines += self.supplies(rippled, ripple_pp, tone, step)
        lines += self.circuit()
        # 10 Mohm holds the DC level and is a thousand times the filter's
        # impedance at the tone, so vctrl sees the filter alone there.
        lines += [f"vquiet vquiet 0 {vctrl:.5f}", "rquiet vquiet vctrl 10meg",
                  "xlpf vctrl vzero 0 lpf", "cw_vzero vzero 0 5f"]
        lines += self.codes([band], 1.0)
        if tstop is None:
            tstop = SETTLE + periods / tone + 3 / TARGET
        lines += [f".save {' '.join(VECTORS)}",
                  f".tran 10p {tstop:.5e} 0 {1 / (steps * TARGET):.4e}",
                  ".control", "run", f"wrdata {name}.txt {' '.join(VECTORS)}", "quit", ".endc"]
        return lines

    def trim(self, band, vctrl, gain):
        """vctrl for TARGET from one tone period of the quiet ripple deck at 50 steps a cycle.

        The tuning runs read a few cycles after each vctrl step, and at ss
        they put the ripple deck 1% fast, at the edge of its tolerance."""
        data = self.ngspice("trim", self.ripple("trim", band, vctrl, tuple(DOMAINS), 0.0,
                                                steps=SCAN_STEPS, periods=1))
        edges = psr.rising_edges(data["time"], data["v(clk_out)"], data["v(vdd_buffer)"])
        _, period = psr.tie(edges, SETTLE, SETTLE + 1 / TONE)
        moved = vctrl - (1 / period - TARGET) / gain
        print(f"# {1 / (period * 1e6):.2f} MHz in the trim run, vctrl moved to {moved:.4f} V", flush=True)
        return moved

    def edges(self, data):
        """Rising edges of clk_out and of the ring's last node pair."""
        t = data["time"]
        return {"clk_out": psr.rising_edges(t, data["v(clk_out)"], data["v(vdd_buffer)"]),
                "ring": psr.differential_edges(t, data["v(o3p)"], data["v(o3n)"])}

    def quiet_figures(self, data, tone=TONE):
        """The quiet run's frequency, swing, power and own errors."""
        t = data["time"]
        t1 = SETTLE + TONE_PERIODS / tone
        edges = self.edges(data)
        own, frequency, count = psr.tie_pp(edges["clk_out"], SETTLE, tone, TONE_PERIODS)
        ring_own, ring_frequency, _ = psr.tie_pp(edges["ring"], SETTLE, tone, TONE_PERIODS)
        if abs(ring_frequency / frequency - 1) > 1e-4:
            raise BenchError(f"the ring runs at {ring_frequency / 1e6:.2f} MHz and clk_out at "
                             f"{frequency / 1e6:.2f} MHz")
        period_pp, alternation = psr.period_jitter(edges["clk_out"], SETTLE, t1)
        inside = (t >= SETTLE) & (t <= t1)
        ring = edges["ring"][(edges["ring"] >= SETTLE) & (edges["ring"] <= t1)]
        early = np.diff(ring[ring <= ring[0] + WINDOW_END]).mean()
        late = np.diff(ring[ring >= ring[-1] - WINDOW_END]).mean()
        power = -self.vdd * (measure.mean_value(t, data["i(vsup_core)"], SETTLE, t1) +
                             measure.mean_value(t, data["i(vsup_ringbias)"], SETTLE, t1))
        return {"frequency": frequency, "edges": count, "own": own, "ring_own": ring_own,
                "period_pp": period_pp, "alternation": alternation,
                "drift": 1 / late - 1 / early,
                "swing": np.ptp(data["v(o3p)"][inside]), "power": power}

    def added(self, data, quiet, tone=TONE):
        """Added error of clk_out and of the ring against the quiet run."""
        edges = self.edges(data)
        still = self.edges(quiet)
        clk_out, _, _, count = psr.added_error(edges["clk_out"], still["clk_out"], SETTLE, tone,
                                               TONE_PERIODS)
        ring, _, _, _ = psr.added_error(edges["ring"], still["ring"], SETTLE, tone, TONE_PERIODS)
        own, _, _ = psr.tie_pp(edges["clk_out"], SETTLE, tone, TONE_PERIODS)
        t = data["time"]
        inside = (t >= SETTLE) & (t <= SETTLE + TONE_PERIODS / tone)
        return {"clk_out": clk_out, "ring": ring, "own": own, "edges": count,
                "vctrl_pp": np.ptp(data["v(vctrl)"][inside]), "vbp_pp": np.ptp(data["v(vbp)"][inside])}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def main(split):
    bench = Bench(environment())
    band, vctrl, gain, _ = bench.band_and_vctrl()
    print(f"# band {band}, vctrl {vctrl:.4f} V from the fit", flush=True)
    vctrl = bench.trim(band, vctrl, gain)

    # the tone run and its quiet control share deck and operating point, and
    # the sine starts at its DC value, so they part only as the tone acts
    every = tuple(DOMAINS)
    for attempt in ("", "2"):
        runs = bench.ngspice_together({f"ripple{attempt}": bench.ripple(f"ripple{attempt}", band, vctrl, every),
                                       f"quiet{attempt}": bench.ripple(f"quiet{attempt}", band, vctrl, every, 0.0)})
        tone, quiet = runs[f"ripple{attempt}"], runs[f"quiet{attempt}"]
        still = bench.quiet_figures(quiet)
        error = still["frequency"] / TARGET - 1
        if abs(error) <= TOLERANCE:
            break
        if attempt:
            raise BenchError(f"the quiet run runs at {still['frequency'] / 1e6:.2f} MHz, "
                             f"outside {TOLERANCE:.0%} of {TARGET / 1e6:.0f} MHz")
        vctrl -= error * TARGET / gain
        print(f"# {still['frequency'] / 1e6:.2f} MHz, vctrl moved to {vctrl:.4f} V", flush=True)
    result = bench.added(tone, quiet)

    print(f"tone_mhz = {TONE / 1e6:g}")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"frequency_mhz = {still['frequency'] / 1e6:.2f}")
    print(f"drift_mhz = {still['drift'] / 1e6:.3f}")
    print(f"edges = {result['edges']}")
    print(f"swing_v = {still['swing']:.3f}")
    print(f"vctrl_ripple_mv = {result['vctrl_pp'] * 1e3:.3f}")
    print(f"vbp_ripple_mv = {result['vbp_pp'] * 1e3:.2f}")
    print(f"ring_power_mw = {still['power'] * 1e3:.3f}")
    print(f"tone_tie_pp_ps = {result['own'] * 1e12:.2f}")
    print(f"quiet_tie_pp_ps = {still['own'] * 1e12:.2f}")
    print(f"quiet_ring_tie_pp_ps = {still['ring_own'] * 1e12:.2f}")
    print(f"quiet_period_pp_ps = {still['period_pp'] * 1e12:.2f}")
    print(f"quiet_alternation_ps = {still['alternation'] * 1e12:.2f}")
    print(f"ring_tie_pp_ps = {result['ring'] * 1e12:.2f}")
    print(f"tie_pp_ps = {result['clk_out'] * 1e12:.2f}")

    if split:
        # The ring bias alone and the core alone each read about 450 ps at
        # tt and nearly cancel: the load gate follows the ring bias's supply
        # and the loads sit on the core's, so only their sum is physical.
        names = [f"split_{domain}" for domain in DOMAINS]
        decks = {name: bench.ripple(name, band, vctrl, (domain,)) for name, domain in zip(names, DOMAINS)}
        for group in (names[:2], names[2:]):
            runs = bench.ngspice_together({name: decks[name] for name in group})
            for name in group:
                share = bench.added(runs[name], quiet)
                domain = name.removeprefix("split_")
                print(f"# tone on {DOMAINS[domain]} alone: {share['clk_out'] * 1e12:.2f} ps pp "
                      f"at clk_out, {share['ring'] * 1e12:.2f} at the ring", flush=True)
                print(f"{name}_ps = {share['clk_out'] * 1e12:.2f}")
                print(f"{name}_ring_ps = {share['ring'] * 1e12:.2f}")

    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    split = "--split" in sys.argv[1:] or os.environ.get("PSR_SPLIT") == "1"
    try:
        main(split)
    except (BenchError, ValueError) as failure:
        print(f"psr bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
