# ==============================================================================
# harness.py -- scivane_ctrl in Icarus with the event-driven plant as its loop
# ==============================================================================

import heapq
import sys
from pathlib import Path

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from scivane import params as loop_params
from scivane.plant import Plant, relock_time

OUTPUTS = ("reg_rdata", "band", "fine", "m", "hold", "gate_en", "lock")

# register map
ADDR_N, ADDR_CTRL, ADDR_BAND, ADDR_FINE, ADDR_STATUS = range(5)
STATUS_LOCK, STATUS_LOSS, STATUS_FAIL, STATUS_REFUSED, STATUS_BUSY = (1 << k for k in range(5))

# settling wait and acquisition time-out of scivane_ctrl, in reference cycles
SETTLE_CYCLES  = 220
ACQ_CYCLES     = 250

# relock limit of the specification
RELOCK_LIMIT_S = 10e-6


class Cycle:
    __slots__ = ("index", "t", "band", "fine", "m", "hold", "gate_en", "lock", "rdata", "known", "fail")

    def __init__(self, index, t, values, known):
        self.index, self.t, self.known = index, t, known
        self.rdata = values["reg_rdata"]
        self.band = values["band"]
        self.fine = values["fine"]
        self.m = values["m"]
        self.hold = values["hold"]
        self.gate_en = values["gate_en"]
        self.lock = values["lock"]
        self.fail = values.get("fail")


class Loop:
    """Closes the logic's loop through the plant, one reference cycle at a time."""

    def __init__(self, dut, params, locked=False, **plant_options):
        self.dut = dut
        self.params = loop_params.check(params)
        self.tref_ps = round(1e12 / params["fref_hz"])
        now = get_sim_time("ps")
        self.t0_ps = (now // self.tref_ps + 2) * self.tref_ps
        if locked:
            plant_options["first_fb_s"] = self.t0_ps * 1e-12
        plant_options.setdefault("t_start", (self.t0_ps - self.tref_ps) * 1e-12)
        self.plant = Plant(params, **plant_options)
        self.k = 0
        self.ref_offset_ps = 0
        self.skew_ps = 0
        self.queue = []
        self.sequence = 0
        self.cycles = []
        self.bus = []
        self.idle_addr = ADDR_N
        self.check_known = True
        self.unknown = 0
        self.bad_fine = 0
        self.on_cycle = None
        self.pokes = []
        self.forced = None
        self.read_only = False
        self.next_rise_ps = None
        self.glitch_hi = 0

    # --------------------------------------------------------------------------
    # Events
    # --------------------------------------------------------------------------

    def _push(self, time_ps, kind, value):
        self.sequence += 1
        heapq.heappush(self.queue, (time_ps, self.sequence, kind, value))

    async def _until(self, t_end_ps):
        while self.queue and self.queue[0][0] < t_end_ps:
            time_ps, _, kind, value = heapq.heappop(self.queue)
            now = get_sim_time("ps")
            if time_ps > now:
                await Timer(time_ps - now, "ps")
            elif self.read_only:
                # an event on the edge just read goes 1 ps later
                await Timer(1, "ps")
            self.read_only = False
            self._apply(kind, value)
        now = get_sim_time("ps")
        if t_end_ps > now:
            await Timer(t_end_ps - now, "ps")
        elif self.read_only:
            await Timer(1, "ps")
        self.read_only = False

    def _apply(self, kind, value):
        dut = self.dut
        if kind == "fb":
            dut.fb.value = value
        elif kind == "fall":
            hi, lo = value
            dut.ref_clk.value = 0
            dut.hi.value = int(hi)
            dut.lo.value = int(lo)
            for name, level in self.pokes:
                getattr(dut, name).value = level
            self.pokes = []
            if self.bus:
                addr, data, write = self.bus.pop(0)
                dut.reg_addr.value = addr
                dut.reg_wdata.value = data
                dut.reg_we.value = int(write)
            else:
                dut.reg_addr.value = self.idle_addr
                dut.reg_wdata.value = 0
                dut.reg_we.value = 0

    # --------------------------------------------------------------------------
    # One reference cycle
    # --------------------------------------------------------------------------

    def _read(self):
        values, known = {}, True
        for name in OUTPUTS:
            bits = str(getattr(self.dut, name).value)
            if bits and set(bits) <= {"0", "1"}:
                values[name] = int(bits, 2)
            else:
                known = False
                values[name] = None
        return values, known

    async def cycle(self):
        # a reference step set between cycles moves the edge after next
        t_rise = self.next_rise_ps if self.next_rise_ps is not None else \
            self.t0_ps + self.k * self.tref_ps + self.ref_offset_ps
        t_next = self.t0_ps + (self.k + 1) * self.tref_ps + self.ref_offset_ps
        self.next_rise_ps = t_next
        await self._until(t_rise)
        self.dut.ref_clk.value = 1
        await ReadOnly()
        self.read_only = True
        values, known = self._read()
        if not known and self.check_known:
            self.unknown += sum(value is None for value in values.values())

        # fine is a thermometer code
        fine_bits = values["fine"]
        if fine_bits is not None:
            code = bin(fine_bits).count("1")
            if fine_bits != (1 << code) - 1:
                self.bad_fine += 1
            values["fine"] = code
        # search failure has no port of its own; STATUS bit 2 reads this flag
        fail = str(self.dut.u_ctrl.search_fail.value)
        values["fail"] = int(fail) if fail in ("0", "1") else None
        record = Cycle(self.k, t_rise * 1e-12, values, known)
        self.cycles.append(record)

        band = values["band"] if values["band"] is not None else 16
        fine = values["fine"] if values["fine"] is not None else 6
        m = values["m"] if values["m"] in range(4, 9) else 8
        hold = values["hold"] if values["hold"] is not None else 1
        gate = values["gate_en"] if values["gate_en"] is not None else 0
        if self.forced is not None:
            band, fine, m, hold, gate = self.forced
        if self.on_cycle is not None:
            self.on_cycle(self, record)
        fb_edges, hi, lo = self.plant.cycle(t_rise * 1e-12, band, fine, m, hold, gate, t_next * 1e-12)
        if self.glitch_hi:
            # wcomp flags hi on this compare whatever vctrl is
            hi, self.glitch_hi = True, self.glitch_hi - 1

        for t in fb_edges:
            t_ps = round(t * 1e12) + self.skew_ps
            self._push(t_ps, "fb", 1)
            self._push(t_ps + 1000, "fb", 0)
        self._push(t_rise + self.tref_ps // 2, "fall", (hi, lo))
        self.k += 1
        return record

    async def run(self, cycles):
        for _ in range(cycles):
            last = await self.cycle()
        return last

    async def run_until(self, predicate, limit):
        for _ in range(limit):
            record = await self.cycle()
            if predicate(record):
                return record
        return None

    # --------------------------------------------------------------------------
    # Reset and register bus
    # --------------------------------------------------------------------------

    def poke(self, name, value):
        """Drive a bench signal at the next falling reference edge."""
        self.pokes.append((name, value))

    async def reset(self, cycles=4):
        self.poke("rst_n", 0)
        await self.run(1)
        # the records start with the reset asserted
        self.cycles = []
        await self.run(cycles)
        self.poke("rst_n", 1)
        await self.run(1)

    def write(self, addr, data):
        """Queue a write, driven at the next falling edge and taken on the rising edge after."""
        self.bus.append((addr, data, True))

    async def read(self, addr):
        self.bus.append((addr, 0, False))
        while self.bus:
            record = await self.cycle()
        return record.rdata

    async def preset_lock(self, n, band, fine):
        """Load the sequencer as locked; the plant must already be locked at these codes."""
        self.poke("preset_n", n)
        self.poke("preset_band", band)
        self.poke("preset_fine", fine)
        await self.run(1)
        self.poke("preset_req", 1)
        await self.run(1)
        self.poke("preset_req", 0)
        await self.run(1)

    # --------------------------------------------------------------------------
    # Measures
    # --------------------------------------------------------------------------

    def phase_errors(self):
        return self.plant.phase_errors()

    def relock_time(self, t_write):
        opened = next((c for c in self.cycles if c.t > t_write and c.gate_en == 1), None)
        return relock_time(t_write, None if opened is None else opened.t, self.plant.clk_first,
                           self.plant.ref_times, self.plant.phase_errors())


def locked_vctrl(params, band, fine, n, scale=1.0):
    """vctrl that puts the ring at exactly n fref, or None outside 0.45 to 1.35 V."""
    plant = Plant(params, band=band, fine=fine)
    plant.scale = scale
    target = n * params["fref_hz"]
    low, high = 0.45, 1.35
    if not plant.frequency(band, fine, low) <= target <= plant.frequency(band, fine, high):
        return None
    for _ in range(60):
        mid = 0.5 * (low + high)
        if plant.frequency(band, fine, mid) < target:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def nearest_band(params, n, scale=1.0, fine=loop_params.FINE_MID):
    plant = Plant(params)
    plant.scale = scale
    target = n * params["fref_hz"]
    return min(range(loop_params.BANDS),
               key=lambda b: abs(plant.frequency(b, fine, params["vmid"]) / target - 1))
