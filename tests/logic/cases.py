# ==============================================================================
# cases.py -- cases of the logic bench
# ==============================================================================

import math

import cocotb
from cocotb.triggers import Edge
from cocotb.utils import get_sim_time

from checks import codes_held
from harness import (ACQ_CYCLES, ADDR_BAND, ADDR_CTRL, ADDR_FINE, ADDR_N, ADDR_STATUS,
                     RELOCK_LIMIT_S, SETTLE_CYCLES, STATUS_BUSY, STATUS_FAIL, STATUS_LOCK, STATUS_LOSS,
                     STATUS_REFUSED, Loop, locked_vctrl, nearest_band)
from scivane import params as loop_params
from scivane.cosim import RELOCK_MISS

N_VALUES     = (8, 10, 12, 14, 16)
END_CODES    = (0, 12)
RELOCK_WAIT  = 1250      # cycles allowed from a write to lock (25 us)
AFTER_LOCK   = 100       # cycles run after lock, for the phase error's last entry
COLD_WAIT    = 2000      # cycles allowed from reset to lock (40 us)
TEMPCO       = -0.0006   # ring frequency per kelvin, an estimate (no temperature run yet)
WINDOW       = 28        # count window of scivane_ctrl, in reference cycles
STOP_PS      = 1000000   # reference stop, 1 us
STOP_POINTS  = range(WINDOW)


class Result:
    def __init__(self, name):
        self.name = name
        self.misses = []
        self.figures = {}

    def check(self, condition, text):
        if not condition:
            self.misses.append(text)
        return condition


# ------------------------------------------------------------------------------
# Set-ups
# ------------------------------------------------------------------------------

def end_scale(params, band, fine):
    """Ring scale that puts band at fine code fine where mid code was unscaled."""
    return (1.0 + params["fine_step_rel"][band]) ** -(fine - loop_params.FINE_MID)


async def locked_loop(dut, params, n, fine=loop_params.FINE_MID, scale=1.0, band=None, vctrl_start=None):
    """A loop in lock at n: plant at its locked vctrl, logic preset to match.

    With vctrl_start the ring is scaled so that the loop locks there."""
    band = nearest_band(params, n, scale) if band is None else band
    if vctrl_start is not None:
        scale = n * params["fref_hz"] / loop_params.frequency(params, band, loop_params.FINE_MID, vctrl_start)
    plant_scale = scale * end_scale(params, band, fine)
    vctrl = locked_vctrl(params, band, fine, n, plant_scale)
    if vctrl is None:
        raise RuntimeError(f"no locked vctrl for N {n}, band {band}, fine {fine}")
    loop = Loop(dut, params, locked=True, n=n, band=band, fine=fine, vctrl=vctrl,
                hold=False, scale=plant_scale)
    loop.forced = (band, fine, n // 2, 0, 1)
    await loop.reset()
    await loop.run(3)
    await loop.preset_lock(n, band, fine)
    loop.forced = None
    await loop.run(4)
    return loop


async def cold_loop(dut, params, **plant_options):
    loop = Loop(dut, params, band=16, fine=6, hold=True, **plant_options)
    await loop.reset()
    return loop


def gate_closed_first(loop, since):
    """Every cycle where a code or the hold moves has the gate closed a cycle before."""
    cycles = [c for c in loop.cycles if c.index >= since]
    for previous, current in zip(cycles, cycles[1:]):
        moved = (current.band, current.fine, current.m, current.hold) != \
                (previous.band, previous.fine, previous.m, previous.hold)
        if moved and (previous.gate_en or current.gate_en) and not current.lock:
            return False
    return True


def final_errors_ok(loop, count=20):
    errors = loop.phase_errors()[-count:]
    return all(abs(e) <= 100e-12 for e in errors), max(abs(e) for e in errors)


async def relock(loop, result, n_to, t_write, write_index):
    """Run to lock after a write and check the relock sequence."""
    record = await loop.run_until(lambda c: c.lock == 1, RELOCK_WAIT)
    if not result.check(record is not None, f"no lock within {RELOCK_WAIT} cycles of the write"):
        return None
    await loop.run(AFTER_LOCK)
    after = [c for c in loop.cycles if c.index > write_index]
    # the write is taken at write_index: the gate closes on the next edge, and
    # the hold, mid code and new ratio follow one edge later
    result.check(after[0].gate_en == 0, "gate not closed on the edge after the write")
    preset = after[1]
    result.check(preset.hold == 1 and preset.fine == loop_params.FINE_MID,
                 "hold and mid fine code not set two edges after the write")
    opened = next(c for c in after if c.lock == 1)
    result.check(all(c.gate_en == 0 for c in after if c.index < opened.index),
                 "gate open before relock")
    result.check(opened.gate_en == 1, "gate closed at lock")
    result.check(all(c.m == n_to // 2 for c in after[1:]), "divider ratio not N/2 after the write")
    result.check(gate_closed_first(loop, write_index), "a code moved while the gate was open")
    good, worst = final_errors_ok(loop)
    result.check(good, f"phase error {worst * 1e12:.0f} ps over the last 20 cycles")
    ck = loop.plant.f_eff / (n_to * loop.params["fref_hz"])
    result.check(abs(ck - 1) < 0.002, f"clk_out at {ck:.4f} of N fref")
    entry = last_entry(loop, t_write)
    result.check(entry is not None and entry <= opened.t,
                 "gate opened before the phase error last entered 100 ps")
    time = loop.relock_time(t_write)
    result.figures["relock_us"] = round(time * 1e6, 3) if math.isfinite(time) else None
    result.figures["band"] = opened.band
    result.figures["fine"] = opened.fine
    result.check(time <= RELOCK_LIMIT_S, f"{RELOCK_MISS} {time * 1e6:.2f} us")
    return opened


async def slip(loop, cycles, factor):
    """Open the loop (pump off) with the ring off frequency, then close it again:
    fb gains (factor - 1) * cycles reference cycles."""
    base = loop.plant.scale
    loop.plant.pump_on = False
    loop.plant.scale = base * factor
    await loop.run(cycles)
    loop.plant.scale = base
    loop.plant.pump_on = True


def failure_time(loop, since):
    """Time from since to the search failure flag (the STATUS bit's source)."""
    flagged = next((c for c in loop.cycles if c.t >= since and c.fail == 1), None)
    return None if flagged is None else round((flagged.t - since) * 1e6, 2)


async def write_n(loop, value):
    loop.write(ADDR_N, value)
    record = await loop.cycle()
    return record.t, record.index


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

async def case_reset(dut, params):
    """Cold start from an unknown state: every output known, then lock at N = 8."""
    result = Result("reset")
    loop = Loop(dut, params, band=16, fine=6, hold=True)
    loop.check_known = True
    await loop.reset(cycles=6)
    record = await loop.run_until(lambda c: c.lock == 1, COLD_WAIT)
    if result.check(record is not None, "no lock after reset"):
        await loop.run(AFTER_LOCK)
        good, worst = final_errors_ok(loop)
        result.check(good, f"phase error {worst * 1e12:.0f} ps after lock")
        result.check(record.m == 4, "N after reset is not 8")
        result.figures["lock_us"] = round((record.t - loop.cycles[0].t) * 1e6, 2)
    result.check(loop.unknown == 0, f"{loop.unknown} unknown outputs after reset")
    result.figures["unknown_outputs"] = loop.unknown
    return result, loop


async def case_change(dut, params, n_from, n_to, fine):
    result = Result(f"n_{n_from}_to_{n_to}_fine_{fine}")
    loop = await locked_loop(dut, params, n_from, fine=fine)
    t_write, index = await write_n(loop, n_to)
    await relock(loop, result, n_to, t_write, index)
    return result, loop


async def case_no_band(dut, params):
    """No band reaches 800 MHz: search failure, clk_out held low; N = 8 still locks."""
    result = Result("no_band")
    scale = 0.45
    loop = await locked_loop(dut, params, 8, scale=scale)
    t_write, index = await write_n(loop, 16)
    failed = await loop.run_until(lambda c: c.gate_en == 1, 3000)
    result.check(failed is None, "gate opened with no band for the target")
    result.figures["failure_us"] = failure_time(loop, t_write)
    status = await loop.read(ADDR_STATUS)
    result.check(bool(status & STATUS_FAIL), "search failure not flagged")
    result.check(not status & STATUS_LOCK, "lock flagged")
    after = [c for c in loop.cycles if c.index > index]
    result.check(all(c.gate_en == 0 for c in after), "gate open after the write")
    t_write, index = await write_n(loop, 8)
    await relock(loop, result, 8, t_write, index)
    status = await loop.read(ADDR_STATUS)
    result.check(not status & STATUS_FAIL, "search failure not cleared by a write of N")
    return result, loop


async def case_silent_ring(dut, params):
    """The ring never starts: search failure, never a silent hang, clk_out low."""
    result = Result("ring_never_starts")
    loop = await cold_loop(dut, params, start_s=math.inf)
    await loop.run(1200)
    result.figures["failure_us"] = failure_time(loop, loop.cycles[0].t)
    status = await loop.read(ADDR_STATUS)
    result.check(bool(status & STATUS_FAIL), "search failure not flagged")
    result.check(all(c.gate_en == 0 for c in loop.cycles), "gate opened")
    result.check(all(c.lock == 0 for c in loop.cycles), "lock flagged")
    return result, loop


async def case_late_ring(dut, params):
    """The ring starts 3 us after reset is released, then locks."""
    result = Result("ring_starts_late")
    loop = Loop(dut, params, band=16, fine=6, hold=True)
    loop.plant.start_s = loop.t0_ps * 1e-12 + 6 * 20e-9 + 3e-6
    await loop.reset()
    record = await loop.run_until(lambda c: c.lock == 1, COLD_WAIT)
    if result.check(record is not None, "no lock"):
        await loop.run(AFTER_LOCK)
        good, worst = final_errors_ok(loop)
        result.check(good, f"phase error {worst * 1e12:.0f} ps after lock")
    return result, loop


async def case_divider_start(dut, params):
    """The divider starts in a state outside its count: the first fb edge comes
    late and off the reference grid, and the start-up still locks."""
    result = Result("divider_unused_state")
    loop = Loop(dut, params, band=16, fine=6, hold=True)
    loop.plant.fb_theta = 2.7 * loop.plant.n_now
    await loop.reset()
    record = await loop.run_until(lambda c: c.lock == 1, COLD_WAIT)
    if result.check(record is not None, "no lock"):
        await loop.run(AFTER_LOCK)
        good, worst = final_errors_ok(loop)
        result.check(good, f"phase error {worst * 1e12:.0f} ps after lock")
    return result, loop


async def case_restart(dut, params):
    """CTRL restart relocks at the same N and reads back 0; an unknown CTRL bit is refused."""
    result = Result("restart_bit")
    loop = await locked_loop(dut, params, 12)
    loop.write(ADDR_CTRL, 4)
    await loop.run(3)
    status = await loop.read(ADDR_STATUS)
    result.check(bool(status & STATUS_REFUSED), "CTRL bit 2 not refused")
    result.check(loop.cycles[-1].lock == 1, "lock dropped on a refused write")
    loop.write(ADDR_CTRL, 2)
    record = await loop.cycle()
    await relock(loop, result, 12, record.t, record.index)
    result.check(await loop.read(ADDR_CTRL) == 0, "CTRL does not read back 0 after a restart")
    return result, loop


async def case_override(dut, params):
    """Codes from the registers with no search: the right codes lock, a wrong band
    ends in a flagged failure with the gate closed, never a silent hang."""
    result = Result("override_codes")
    loop = await locked_loop(dut, params, 16)
    band, fine = loop.cycles[-1].band, loop.cycles[-1].fine
    start = loop.k
    loop.write(ADDR_CTRL, 1)
    loop.write(ADDR_BAND, band)
    loop.write(ADDR_FINE, fine)
    await loop.run(3)
    record = await loop.run_until(lambda c: c.lock == 1, RELOCK_WAIT)
    if result.check(record is not None, "no lock with the register codes"):
        after = [c for c in loop.cycles if c.index >= start]
        result.check(all(c.band == band for c in after), "band moved from the register code")
        result.check(await loop.read(ADDR_BAND) == band, "BAND does not read back")
        result.check(await loop.read(ADDR_FINE) == fine, "FINE does not read back")
        status = await loop.read(ADDR_STATUS)
        result.check(status & STATUS_LOCK and not status & STATUS_BUSY, f"status {status:#x} in lock")

    # a band 8 steps slow of the target cannot lock
    start = loop.k
    loop.write(ADDR_BAND, min(31, band + 8))
    await loop.run(3)
    await loop.run(1500)
    after = [c for c in loop.cycles if c.index >= start + 2]
    result.check(all(c.gate_en == 0 and c.lock == 0 for c in after), "gate opened on a wrong band")
    status = await loop.read(ADDR_STATUS)
    result.check(bool(status & STATUS_FAIL), "no search failure on a wrong band")
    loop.write(ADDR_CTRL, 0)
    await loop.run(3)
    t_write, index = await write_n(loop, 16)
    await relock(loop, result, 16, t_write, index)
    return result, loop


async def case_illegal(dut, params):
    """Writes of 0, 7, 9, 17 and 255 are refused, flagged, and change nothing."""
    result = Result("illegal_writes")
    loop = await locked_loop(dut, params, 12)
    start = loop.k
    reference = loop.cycles[-1]
    for value in (0, 7, 9, 17, 255):
        await write_n(loop, value)
        await loop.run(3)
        status = await loop.read(ADDR_STATUS)
        result.check(bool(status & STATUS_REFUSED), f"write of {value} not flagged")
        status = await loop.read(ADDR_STATUS)
        result.check(not status & STATUS_REFUSED, f"refused flag of {value} not cleared on read")
        n = await loop.read(ADDR_N)
        result.check(n == 12, f"N read {n} after a write of {value}")
    await loop.run(60)
    after = [c for c in loop.cycles if c.index >= start]
    result.check(all(c.lock == 1 and c.gate_en == 1 for c in after), "lock or gate dropped")
    result.check(all((c.band, c.fine, c.m, c.hold) == (reference.band, reference.fine, reference.m, 0)
                     for c in after), "codes moved")
    return result, loop


async def case_write_in_search(dut, params):
    result = Result("write_during_search")
    loop = await locked_loop(dut, params, 16)
    await write_n(loop, 10)
    await loop.run(80)
    result.check(loop.cycles[-1].hold == 1 and loop.cycles[-1].lock == 0, "not in the search")
    t_write, index = await write_n(loop, 14)
    await relock(loop, result, 14, t_write, index)
    return result, loop


async def case_write_in_acquisition(dut, params):
    result = Result("write_during_acquisition")
    loop = await locked_loop(dut, params, 10)
    await write_n(loop, 16)
    await loop.run_until(lambda c: c.hold == 1, 10)
    await loop.run_until(lambda c: c.hold == 0, 400)
    await loop.run(100)
    result.check(loop.cycles[-1].lock == 0 and loop.cycles[-1].hold == 0, "not in the settling wait")
    t_write, index = await write_n(loop, 8)
    await relock(loop, result, 8, t_write, index)
    return result, loop


async def case_two_writes(dut, params):
    result = Result("two_writes_one_cycle_apart")
    loop = await locked_loop(dut, params, 8)
    loop.write(ADDR_N, 12)
    loop.write(ADDR_N, 16)
    first = await loop.cycle()
    second = await loop.cycle()
    result.check(second.index == first.index + 1, "writes not one cycle apart")
    await relock(loop, result, 16, first.t, first.index)
    return result, loop


async def case_reset_in_search(dut, params):
    """Reset in the middle of a search: known outputs, a fresh start-up, lock at N = 8."""
    result = Result("reset_during_search")
    loop = await locked_loop(dut, params, 16)
    await write_n(loop, 14)
    await loop.run(80)
    result.check(loop.cycles[-1].hold == 1, "not in the search")
    unknown = loop.unknown
    await loop.reset(cycles=3)
    record = await loop.run_until(lambda c: c.lock == 1, COLD_WAIT)
    if result.check(record is not None, "no lock after the reset"):
        result.check(record.m == 4, "N after reset is not 8")
        await loop.run(AFTER_LOCK)
        good, worst = final_errors_ok(loop)
        result.check(good, f"phase error {worst * 1e12:.0f} ps after lock")
    result.check(loop.unknown == unknown, "unknown outputs after the reset")
    return result, loop


async def case_dr1(dut, params):
    """In lock at N = 16: fb skew -1 to +3 ns, 1 ns reference steps both ways and a
    top-band fine step raise no loss of lock; a slip of several cycles does."""
    result = Result("dr1_reference_step")
    loop = await locked_loop(dut, params, 16)
    margins = CaptureMonitor(dut)
    start = loop.k
    for skew in (-1000, 0, 1500, 3000, 0):
        loop.skew_ps = skew
        await loop.run(120)
    loop.ref_offset_ps += 1000
    await loop.run(150)
    loop.ref_offset_ps -= 1000
    await loop.run(150)

    # one fine unit of the band, at the shaped drive's pace
    step = 1.0 + params["fine_step_rel"][loop.cycles[-1].band]
    base = loop.plant.scale
    t_step = loop.cycles[-1].t
    loop.on_cycle = lambda lp, c: setattr(lp.plant, "scale", base * step ** min(1.0, max(0.0, (c.t - t_step) / 1.5e-6)))
    await loop.run(300)
    loop.on_cycle = None
    held = [c for c in loop.cycles if c.index >= start]
    result.check(all(c.lock == 1 and c.gate_en == 1 for c in held), "loss of lock without a slip")
    result.figures["capture_margin_ns"] = round(min(margins.values) * 1e-3, 2) if margins.values else None
    result.check(margins.values and min(margins.values) >= 5000,
                 f"Gray count captured {min(margins.values or [0]) / 1000:.2f} ns from an fb edge")
    margins.stop()

    # a slip of about four cycles
    await slip(loop, 15, 1.25)
    lost = await loop.run_until(lambda c: c.lock == 0, 200)
    result.check(lost is not None, "slip of several cycles not caught")
    return result, loop


class CaptureMonitor:
    """Time from each capture of the Gray count to the nearest change of it."""

    def __init__(self, dut):
        self.values = []
        self.running = True
        gray = dut.u_ctrl.u_count.gray_fb
        captured = dut.u_ctrl.u_count.gray_capture
        self.changes = []
        self.pending = []

        async def watch_gray():
            while self.running:
                await Edge(gray)
                self.changes.append(get_sim_time("ps"))

        async def watch_capture():
            while self.running:
                await Edge(captured)
                t = get_sim_time("ps")
                before = [c for c in self.changes[-4:] if c <= t]
                if before:
                    self.pending.append((t, before[-1]))

        async def settle():
            while self.running:
                await Edge(dut.ref_clk)
                now = get_sim_time("ps")
                keep = []
                for t, last in self.pending:
                    after = [c for c in self.changes[-4:] if c > t]
                    if after:
                        self.values.append(min(t - last, after[0] - t))
                    elif now - t < 40000:
                        keep.append((t, last))
                self.pending = keep

        self.tasks = [cocotb.start_soon(watch_gray()), cocotb.start_soon(watch_capture()),
                      cocotb.start_soon(settle())]

    def stop(self):
        self.running = False
        for task in self.tasks:
            task.cancel()


async def case_dr2(dut, params, n, warming=True):
    """A flag on two compares moves nothing; a slow drift from -40 to 125 C is
    followed by the fine array one step at a time, and lock holds."""
    result = Result(f"dr2_drift_n{n}" + ("" if warming else "_cooling"))
    start_v = params["vh"] - 0.05 if warming else params["vl"] + 0.05
    loop = await locked_loop(dut, params, n, vctrl_start=start_v)

    # a flag on two compares only is noise, not drift
    before = loop.cycles[-1].fine
    loop.glitch_hi = 2
    await loop.run(10)
    result.check(loop.cycles[-1].fine == before, "fine code moved on a flag of two compares")

    ratio = (1 + TEMPCO * (125 - 27)) / (1 + TEMPCO * (-40 - 27))
    cold = loop.plant.scale
    hot = cold * (ratio if warming else 1 / ratio)
    start = loop.k
    cycles = 7500
    t0 = loop.cycles[-1].t
    duration = cycles * 20e-9
    loop.on_cycle = lambda lp, c: setattr(lp.plant, "scale", cold + (hot - cold) * min(1.0, (c.t - t0) / duration))
    await loop.run(cycles + 200)
    loop.on_cycle = None
    held = [c for c in loop.cycles if c.index >= start]
    result.check(all(c.lock == 1 and c.gate_en == 1 for c in held), "loss of lock during the drift")
    codes = [c.fine for c in held]
    moves = [b - a for a, b in zip(codes, codes[1:]) if b != a]
    result.figures["band"] = held[0].band
    result.figures["fine_start"] = codes[0]
    result.figures["fine_end"] = codes[-1]
    result.check(len(moves) >= 1, "fine code never moved")
    toward = -1 if warming else 1
    result.check(all(move == toward for move in moves), f"fine moves {moves} not single steps of {toward:+d}")
    steps = [c.index for a, c in zip(held, held[1:]) if c.fine != a.fine]
    result.check(all(b - a >= 200 for a, b in zip(steps, steps[1:])), "two fine steps within 4 us")
    good, worst = final_errors_ok(loop)
    result.check(good, f"phase error {worst * 1e12:.0f} ps at the end")
    return result, loop


async def case_dr4(dut, params, corner, short=0.05):
    """End bands: a target beyond the end band at vmid that the fine array and
    the window still reach locks in the end band."""
    result = Result(f"dr4_end_band_{corner}" + ("" if short == 0.05 else f"_{round(short * 100)}"))
    if corner == "slow":
        scale = (1 - short) * 800e6 / loop_params.frequency(params, 0, 6, params["vmid"])
        n_from, n_to, end = 8, 16, 0
    else:
        scale = (1 + short) * 400e6 / loop_params.frequency(params, 31, 6, params["vmid"])
        n_from, n_to, end = 16, 8, 31
    loop = await locked_loop(dut, params, n_from, scale=scale)
    t_write, index = await write_n(loop, n_to)
    opened = await relock(loop, result, n_to, t_write, index)
    if opened is not None:
        result.check(opened.band == end, f"locked in band {opened.band}, not the end band {end}")
        toward = opened.fine < 6 if corner == "slow" else opened.fine > 6
        result.check(toward, f"fine code {opened.fine} not moved toward the target")
    return result, loop


async def case_rail_in_acquisition(dut, params):
    """The ring moves at the hold release so that the loop settles just past vh:
    the counts match with hi flagged, the fine array steps once toward fewer
    units, and lock follows with no search rerun."""
    result = Result("rail_in_acquisition")
    loop = await locked_loop(dut, params, 8)
    t_write, index = await write_n(loop, 16)
    await loop.run_until(lambda c: c.hold == 1, 10)
    release = await loop.run_until(lambda c: c.hold == 0, 600)
    base = loop.plant.frequency(release.band, release.fine, params["vh"] + 0.02) / loop.plant.scale
    loop.plant.scale = 16 * params["fref_hz"] / base
    record = await loop.run_until(lambda c: c.lock == 1, 800)
    if result.check(record is not None, "no lock"):
        after = [c for c in loop.cycles if c.index > release.index]
        result.check(not any(c.hold for c in after), "search rerun")
        result.check(record.fine == release.fine - 1, f"fine {release.fine} to {record.fine}, not one unit down")
        await loop.run(AFTER_LOCK)
        result.check(loop.plant.vctrl() < params["vh"], "vctrl above vh in lock")
        result.figures["lock_after_release_us"] = round((record.index - release.index) * 0.02, 2)
    return result, loop


async def case_divider_drops(dut, params):
    """A divider that drops edges above 900 MHz reads a band past the target as
    slow: the search takes the falling count as too fast and locks at 800 MHz."""
    result = Result("divider_drops_edges")
    loop = await locked_loop(dut, params, 8, scale=0.95)
    loop.plant.divider_max_hz = 900e6
    t_write, index = await write_n(loop, 16)
    opened = await relock(loop, result, 16, t_write, index)
    if opened is not None:
        result.check(opened.band in (7, 8), f"locked in band {opened.band}")
    return result, loop


async def case_r1(dut, params):
    """Loss of lock closes the gate before the hold or any code moves, and the gate
    reopens only with lock."""
    result = Result("r1_loss_gate")
    loop = await locked_loop(dut, params, 12)
    await slip(loop, 15, 1.25)
    lost = await loop.run_until(lambda c: c.lock == 0, 200)
    if not result.check(lost is not None, "no loss of lock"):
        return result, loop
    result.check(lost.gate_en == 0, "gate open at loss of lock")
    result.check(codes_held(loop.cycles, lost.index - 1, lost.index), "codes moved with the loss of lock")
    record = await loop.run_until(lambda c: c.lock == 1, RELOCK_WAIT)
    if result.check(record is not None, "no relock"):
        after = [c for c in loop.cycles if lost.index <= c.index < record.index]
        result.check(all(c.gate_en == 0 for c in after), "gate open before relock")
        result.check(gate_closed_first(loop, lost.index - 1), "a code moved with the gate open")
        result.check(record.gate_en == 1, "gate closed at relock")
    status = await loop.read(ADDR_STATUS)
    result.check(bool(status & STATUS_LOSS), "loss of lock not in status")
    status = await loop.read(ADDR_STATUS)
    result.check(not status & STATUS_LOSS, "loss of lock not cleared on read")
    return result, loop


async def case_r3(dut, params):
    """A lasting 2% frequency error, every window within one of W, is caught."""
    result = Result("r3_frequency_error")
    loop = await locked_loop(dut, params, 16)
    start = loop.k
    loop.plant.pump_on = False
    loop.plant.scale *= 1.02
    lost = await loop.run_until(lambda c: c.lock == 0, 400)
    if result.check(lost is not None, "2% error not caught"):
        result.figures["caught_us"] = round((lost.index - start) * 0.02, 2)
        result.check(codes_held(loop.cycles, lost.index - 1, lost.index), "codes moved with the loss of lock")
        result.check(lost.gate_en == 0, "gate open at loss of lock")
    return result, loop


async def case_r4_l1(dut, params):
    """Lock only after the settling wait, with the gate opening after the phase error's
    last entry into 100 ps; the time-out runs from the end of the wait."""
    result = Result("r4_l1_settling_wait")
    loop = await locked_loop(dut, params, 8)
    t_write, index = await write_n(loop, 16)
    opened = await relock(loop, result, 16, t_write, index)
    if opened is not None:
        release = next(c for c in loop.cycles if c.index > index and c.hold == 0)
        result.check(opened.index - release.index >= SETTLE_CYCLES,
                     f"lock {opened.index - release.index} cycles after the release")

    # a slip late in the wait: lock after the wait, within the time-out from its end
    t_write, index = await write_n(loop, 12)
    await loop.run_until(lambda c: c.hold == 1, 10)
    release = await loop.run_until(lambda c: c.hold == 0, 600)
    await loop.run(SETTLE_CYCLES - 30)
    await slip(loop, 12, 1.25)
    record = await loop.run_until(lambda c: c.lock == 1, 600)
    if result.check(record is not None, "no lock after a late disturbance"):
        holds = [c for c in loop.cycles if c.index > release.index and c.hold == 1]
        result.check(not holds, "search rerun before the time-out from the end of the wait")
        late = record.index - release.index
        result.figures["lock_after_release_us"] = round(late * 0.02, 2)
        result.check(late * 20e-9 > 5e-6, "lock came within 5 us of the release, the time-out is not exercised")
    return result, loop


def last_entry(loop, t_write):
    refs, errors = loop.plant.ref_times, loop.plant.phase_errors()
    entry = None
    for k in range(1, len(refs)):
        if refs[k] <= t_write:
            continue
        if abs(errors[k]) <= 100e-12 and abs(errors[k - 1]) > 100e-12:
            entry = refs[k]
    return entry


async def case_l4(dut, params):
    """N alternating between 8 and 16 while the ring drifts: each write relocks from
    mid code, well past where a kept code would have reached an end."""
    result = Result("l4_alternate_drift")
    loop = await locked_loop(dut, params, 8)
    drift = 0.97
    ends = []
    for k in range(8):
        loop.plant.scale *= drift
        n_to = 16 if k % 2 == 0 else 8
        t_write, index = await write_n(loop, n_to)
        sub = Result("step")
        opened = await relock(loop, sub, n_to, t_write, index)
        result.misses += [f"write {k + 1} (N {n_to}): {miss}" for miss in sub.misses]
        if opened is None:
            break
        ends.append(opened.fine)
        await loop.run(100)
    result.figures["fine_at_lock"] = ends
    result.figures["ring_scale"] = round(loop.plant.scale, 3)
    return result, loop


def phase_error_at(loop, t_ref):
    """Phase error at the reference edge t_ref."""
    refs, errors = loop.plant.ref_times, loop.plant.phase_errors()
    return errors[refs.index(t_ref)]


async def case_l5(dut, params, point):
    """In lock at N = 12 the reference stops for 1 us after the edge at which the
    count window reads cycle point. No code moves before the loss of lock, the
    gate is closed at the loss, and it reopens only after the whole settling wait
    with the phase error within 100 ps."""
    result = Result(f"l5_reference_stop_{point}")
    loop = await locked_loop(dut, params, 12)
    await loop.run(2 * WINDOW)
    window = dut.u_ctrl.u_window.cycle
    await loop.run_until(lambda c: int(window.value) == (point - 1) % WINDOW, WINDOW)

    # the edge after this one is the last before the stop
    loop.ref_offset_ps += STOP_PS
    stop = await loop.cycle()
    result.check(int(window.value) == point, f"stop at window cycle {int(window.value)}")
    lost = await loop.run_until(lambda c: c.lock == 0, 3 * WINDOW)
    if not result.check(lost is not None, "no loss of lock after the stop"):
        return result, loop
    result.figures["loss_after_stop_cycles"] = lost.index - stop.index
    result.check(lost.gate_en == 0, "gate open at loss of lock")
    result.check(codes_held(loop.cycles, stop.index, lost.index),
                 "a code moved between the stop and the loss of lock")

    opened = await loop.run_until(lambda c: c.gate_en == 1, RELOCK_WAIT)
    if not result.check(opened is not None, "gate never reopened"):
        return result, loop
    await loop.run(AFTER_LOCK)
    result.check(opened.lock == 1, "gate reopened without lock")
    result.check(opened.index - lost.index >= SETTLE_CYCLES,
                 f"gate reopened {opened.index - lost.index} cycles after the loss, within the settling wait")
    error = phase_error_at(loop, opened.t)
    result.figures["reopen_error_ps"] = round(error * 1e12, 1)
    result.figures["reopen_after_loss_us"] = round((opened.t - lost.t) * 1e6, 2)
    result.check(abs(error) <= 100e-12, f"phase error {error * 1e12:.0f} ps when the gate reopened")
    entry = last_entry(loop, stop.t)
    result.check(entry is not None and entry <= opened.t,
                 "gate reopened before the phase error last entered 100 ps")
    good, worst = final_errors_ok(loop)
    result.check(good, f"phase error {worst * 1e12:.0f} ps after relock")
    status = await loop.read(ADDR_STATUS)
    result.check(bool(status & STATUS_LOSS), "loss of lock not in status")
    return result, loop


async def case_l5_persists(dut, params, factor):
    """The ring jumps fast in lock, past the window's reach. At 1.25 the loop
    settles under vl, where the counts match with lo flagged and the search
    reruns after the settling wait and the acquisition time-out; at 1.6 no
    window matches and the search reruns after the time-out from the loss.
    The loop then relocks in another band."""
    result = Result(f"l5_loss_persists_{round(factor * 100)}")
    loop = await locked_loop(dut, params, 12)
    band = loop.cycles[-1].band
    loop.plant.scale *= factor
    lost = await loop.run_until(lambda c: c.lock == 0, 3 * WINDOW)
    if not result.check(lost is not None, "no loss of lock"):
        return result, loop
    result.check(lost.gate_en == 0, "gate open at loss of lock")
    opened = await loop.run_until(lambda c: c.gate_en == 1, RELOCK_WAIT + SETTLE_CYCLES + ACQ_CYCLES)
    if not result.check(opened is not None, "no relock"):
        return result, loop
    await loop.run(AFTER_LOCK)
    rerun = next((c for c in loop.cycles if c.index > lost.index and c.hold == 1), None)
    if result.check(rerun is not None, "no search rerun"):
        result.figures["rerun_after_loss_us"] = round((rerun.t - lost.t) * 1e6, 2)
        result.check(rerun.index - lost.index >= ACQ_CYCLES, "search rerun before the time-out")
    result.check(opened.lock == 1, "gate reopened without lock")
    result.check(opened.band != band, f"relocked in the old band {band}")
    result.check(gate_closed_first(loop, lost.index), "a code moved with the gate open")
    error = phase_error_at(loop, opened.t)
    result.figures["reopen_error_ps"] = round(error * 1e12, 1)
    result.check(abs(error) <= 100e-12, f"phase error {error * 1e12:.0f} ps when the gate reopened")
    good, worst = final_errors_ok(loop)
    result.check(good, f"phase error {worst * 1e12:.0f} ps after relock")
    return result, loop


async def case_l8(dut, params, after_failure):
    """Codes written in override, then N, then override left: a search and
    relock within the relock row, timed from the write that leaves override."""
    result = Result("l8_leave_override" + ("_after_failure" if after_failure else ""))
    loop = await locked_loop(dut, params, 16)
    band = nearest_band(params, 12)
    loop.write(ADDR_CTRL, 1)
    # a band 8 steps slow of the target cannot lock, and ends in search failure
    loop.write(ADDR_BAND, min(31, band + 8) if after_failure else band + 1)
    loop.write(ADDR_FINE, 9)
    await loop.run(3)
    await write_n(loop, 12)
    if after_failure:
        await loop.run_until(lambda c: c.fail == 1, 1500)
        await loop.run(20)
        status = await loop.read(ADDR_STATUS)
        result.check(bool(status & STATUS_FAIL), "no search failure on a wrong band")
    else:
        await loop.run(100)
        result.check(loop.cycles[-1].lock == 0, "locked before override was left")

    loop.write(ADDR_CTRL, 0)
    record = await loop.cycle()
    opened = await relock(loop, result, 12, record.t, record.index)
    if opened is not None:
        searched = [c for c in loop.cycles if c.index > record.index and c.hold == 1]
        result.check(len(searched) > 0, "no search after override was left")
        status = await loop.read(ADDR_STATUS)
        result.check(not status & STATUS_FAIL, "search failure not cleared by leaving override")
    return result, loop


# ------------------------------------------------------------------------------
# Lists
# ------------------------------------------------------------------------------

def changes():
    return [(a, b, f) for f in END_CODES for a in N_VALUES for b in N_VALUES if a != b]


def all_cases():
    cases = [("reset", case_reset, ())]
    cases += [(f"n_{a}_to_{b}_fine_{f}", case_change, (a, b, f)) for a, b, f in changes()]
    cases += [
        ("no_band", case_no_band, ()),
        ("ring_never_starts", case_silent_ring, ()),
        ("ring_starts_late", case_late_ring, ()),
        ("divider_unused_state", case_divider_start, ()),
        ("illegal_writes", case_illegal, ()),
        ("restart_bit", case_restart, ()),
        ("override_codes", case_override, ()),
        ("write_during_search", case_write_in_search, ()),
        ("write_during_acquisition", case_write_in_acquisition, ()),
        ("two_writes_one_cycle_apart", case_two_writes, ()),
        ("reset_during_search", case_reset_in_search, ()),
        ("dr1_reference_step", case_dr1, ()),
        ("dr2_drift_n16", case_dr2, (16,)),
        ("dr2_drift_n8", case_dr2, (8,)),
        ("dr2_drift_n16_cooling", case_dr2, (16, False)),
        ("rail_in_acquisition", case_rail_in_acquisition, ()),
        ("divider_drops_edges", case_divider_drops, ()),
        ("dr4_end_band_slow", case_dr4, ("slow",)),
        ("dr4_end_band_fast", case_dr4, ("fast",)),
        ("dr4_end_band_slow_20", case_dr4, ("slow", 0.20)),
        ("r1_loss_gate", case_r1, ()),
        ("r3_frequency_error", case_r3, ()),
        ("r4_l1_settling_wait", case_r4_l1, ()),
        ("l4_alternate_drift", case_l4, ()),
    ]
    cases += [(f"l5_reference_stop_{point}", case_l5, (point,)) for point in STOP_POINTS]
    cases += [
        ("l5_loss_persists_125", case_l5_persists, (1.25,)),
        ("l5_loss_persists_160", case_l5_persists, (1.6,)),
        ("l8_leave_override", case_l8, (False,)),
        ("l8_leave_override_after_failure", case_l8, (True,)),
    ]
    return cases
