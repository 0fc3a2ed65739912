# ==============================================================================
# plant.py -- event-driven charge-pump loop around the control logic
# ==============================================================================

import bisect
import math

from scivane import params as loop_params

SUBSTEP_S  = 0.5e-9
VCTRL_MIN  = 0.45
VCTRL_MAX  = 1.35


class PlantError(ValueError):
    pass


class Plant:
    """The loop in reference-cycle events: pfd, pump, filter, ring and divider.

    The logic's codes take effect at each rising reference edge. Between edges
    the pump current is constant from one pfd event to the next, the filter
    follows exactly, and the ring phase is advanced in sub-steps through the
    Kvco pole. fb edges come every N ring cycles plus the divider's delay, and
    the divider loads a new N at its terminal count."""

    def __init__(self, params, n=16, band=16, fine=6, vctrl=None, hold=True, start_s=0.0,
                 first_fb_s=None, scale=1.0, t_start=0.0):
        p = loop_params.check(params)
        self.params = p
        self.tref = 1.0 / p["fref_hz"]
        self.vl, self.vmid, self.vh = p["vl"], p["vmid"], p["vh"]

        # tuning law of params.frequency, as quadratics at mid fine code
        volts = (self.vl, self.vmid, self.vh)
        self.quadratic = [self._fit(volts, [loop_params.frequency(p, b, loop_params.FINE_MID, v)
                                            for v in volts])
                          for b in range(loop_params.BANDS)]
        self.fine_ratio = [1.0 + s for s in p["fine_step_rel"]]
        self.pump_volts = volts
        self.pump_up = [loop_params.pump_current(p, "icp_up_a", v) for v in volts]
        self.pump_dn = [loop_params.pump_current(p, "icp_dn_a", v) for v in volts]

        # filter, pole, slews
        self.r, self.c1, self.c2 = p["r_ohm"], p["c1_f"], p["c2_f"]
        self.ctotal = self.c1 + self.c2
        self.tau_filter = self.r * self.c1 * self.c2 / self.ctotal
        self.tau_pole = 1.0 / (2 * math.pi * p["kvco_pole_hz"])
        self.tau_slow = p["fine_slow_s"] / math.log(10)
        self.tau_fast = p["fine_fast_s"] / math.log(10)
        # hold settling is quoted from the window edge to 10 mV of vmid
        self.tau_hold = p["hold_settle_s"] / math.log((self.vmid - self.vl) / 0.01)
        self.div_delay = p["div_delay_s"]

        # disturbances set by a bench
        self.scale = scale
        self.pump_on = True
        self.divider_max_hz = math.inf

        # state
        vctrl = self.vmid if vctrl is None else vctrl
        self.t = t_start
        self.charge = self.ctotal * vctrl
        self.vdiff = 0.0
        self.band = band
        self.fine = fine
        self.fine_eff = float(fine)
        self.hold = hold
        self.gate = False
        self.n_now = n
        self.n_next = n
        self.theta = 0.0
        self.fb_theta = float(n)
        self.f_eff = self._static(vctrl)
        self.up = False
        self.dn = False
        self.start_s = start_s
        if first_fb_s is not None:
            # ring phase that puts the first fb edge at the pfd at first_fb_s
            self.theta = n - self.f_eff * (first_fb_s - self.div_delay - t_start)

        # records
        self.ref_times = []
        self.fb_times = []
        self.clk_first = []
        self._gate_theta = None
        self._pending = []

    @staticmethod
    def _fit(volts, freqs):
        (x0, x1, x2), (y0, y1, y2) = volts, freqs
        # Lagrange form of the quadratic through three points
        def coefficients(xa, xb, xc, ya):
            d = (xa - xb) * (xa - xc)
            return (ya / d, -ya * (xb + xc) / d, ya * xb * xc / d)
        terms = [coefficients(x0, x1, x2, y0), coefficients(x1, x0, x2, y1), coefficients(x2, x0, x1, y2)]
        return tuple(sum(term[k] for term in terms) for k in range(3))

    # --------------------------------------------------------------------------
    # Blocks
    # --------------------------------------------------------------------------

    def vctrl(self):
        return (self.charge + self.c1 * self.vdiff) / self.ctotal

    def _static(self, vctrl, fine_eff=None):
        a, b, c = self.quadratic[self.band]
        fine_eff = self.fine_eff if fine_eff is None else fine_eff
        scale = self.fine_ratio[self.band] ** (fine_eff - loop_params.FINE_MID)
        return max(0.0, (a * vctrl * vctrl + b * vctrl + c) * scale * self.scale)

    def frequency(self, band, fine, vctrl):
        """Static ck frequency of params.frequency, times the bench's scale."""
        a, b, c = self.quadratic[band]
        return (a * vctrl * vctrl + b * vctrl + c) * self.fine_ratio[band] ** (fine - loop_params.FINE_MID) * self.scale

    def _pump(self, table, vctrl):
        volts = self.pump_volts
        if vctrl <= volts[0]:
            return table[0]
        if vctrl >= volts[2]:
            return table[2]
        k = 0 if vctrl < volts[1] else 1
        share = (vctrl - volts[k]) / (volts[k + 1] - volts[k])
        return table[k] + share * (table[k + 1] - table[k])

    def _current(self, vctrl):
        if not self.pump_on:
            return 0.0
        current = 0.0
        if self.up:
            current += self._pump(self.pump_up, vctrl)
        if self.dn:
            current -= self._pump(self.pump_dn, vctrl)
        # pump compliance
        if (current > 0 and vctrl >= VCTRL_MAX) or (current < 0 and vctrl <= VCTRL_MIN):
            return 0.0
        return current

    def _filter(self, current, h):
        if self.hold:
            decay = math.exp(-h / self.tau_hold)
            target = self.ctotal * self.vmid
            self.charge = target + (self.charge - target) * decay
            self.vdiff *= decay
        else:
            decay = math.exp(-h / self.tau_filter)
            self.charge += current * h
            self.vdiff = self.vdiff * decay + current * self.tau_filter / self.c2 * (1 - decay)

    def _pfd(self, kind):
        if kind == "ref":
            self.up = True
        elif kind == "fb":
            self.dn = True
        if self.up and self.dn:
            self.up = self.dn = False

    # --------------------------------------------------------------------------
    # Time
    # --------------------------------------------------------------------------

    def _advance(self, t_end):
        """Integrate to t_end, handling fb crossings and pfd events on the way."""
        while self.t < t_end - 1e-18:
            t_stop = t_end
            if self._pending and self._pending[0][0] < t_stop:
                t_stop = self._pending[0][0]
            while self.t < t_stop - 1e-18:
                self._substep(min(SUBSTEP_S, t_stop - self.t))
                if self._pending and self._pending[0][0] < t_stop:
                    t_stop = self._pending[0][0]
            while self._pending and self._pending[0][0] <= self.t + 1e-18:
                _, kind = self._pending.pop(0)
                self._pfd(kind)

    def _substep(self, h):
        running = self.t >= self.start_s
        state = (self.t, self.charge, self.vdiff, self.f_eff, self.fine_eff, self.theta)
        theta_before = self.theta
        self._step(h, running)
        target = self.fb_theta
        if self.theta >= target > theta_before:
            # integrate again to the crossing, so the pfd sees fb at its time
            share = (target - theta_before) / (self.theta - theta_before)
            self.t, self.charge, self.vdiff, self.f_eff, self.fine_eff, self.theta = state
            self._step(h * share, running)
            self.theta = target
            # a divider clocked past its reach drops every other edge
            drop = 2 if self.f_eff > self.divider_max_hz else 1
            self.fb_theta = target + drop * self.n_next
            self.n_now = self.n_next
            t_pfd = self.t + self.div_delay
            self.fb_times.append(t_pfd)
            bisect.insort(self._pending, (t_pfd, "fb"))
        if self._gate_theta is not None and self.theta >= self._gate_theta:
            self.clk_first.append(self.t)
            self._gate_theta = None

    def _step(self, h, running):
        vctrl = self.vctrl()
        current = 0.0 if self.hold else self._current(vctrl)

        # fine units slew, faster with the hold bypass
        tau_fine = self.tau_fast if self.hold else self.tau_slow
        fine_mid = self.fine + (self.fine_eff - self.fine) * math.exp(-0.5 * h / tau_fine)
        self.fine_eff = self.fine + (self.fine_eff - self.fine) * math.exp(-h / tau_fine)

        self._filter(current, 0.5 * h)
        f_static = self._static(self.vctrl(), fine_mid) if running else 0.0
        self._filter(current, 0.5 * h)

        # Kvco pole, exact for a constant static frequency over the step
        decay = math.exp(-h / self.tau_pole)
        self.theta += f_static * h + (self.f_eff - f_static) * self.tau_pole * (1 - decay)
        self.f_eff = f_static + (self.f_eff - f_static) * decay
        self.t += h

    # --------------------------------------------------------------------------
    # Reference cycle
    # --------------------------------------------------------------------------

    def cycle(self, t_ref, band, fine, m, hold, gate_en, t_next=None):
        """Apply the logic's codes at the rising reference edge t_ref and run to
        the next rising edge (one period unless t_next is given). Returns (fb
        edges at the pfd, hi, lo) with hi and lo decided at the falling edge."""
        if t_ref < self.t - 1e-15:
            raise PlantError(f"reference edge at {t_ref} is before the plant time {self.t}")
        if not (0 <= band < loop_params.BANDS and 0 <= fine <= loop_params.FINE_UNITS and 4 <= m <= 8):
            raise PlantError(f"codes out of range: band {band}, fine {fine}, m {m}")
        self._advance(t_ref)

        self.band, self.fine, self.hold = band, fine, bool(hold)
        self.n_next = 2 * m
        if gate_en and not self.gate:
            # cgate: two flip-flops on the output clock, then the latch
            self._gate_theta = math.floor(self.theta) + 3
        self.gate = bool(gate_en)
        self.ref_times.append(t_ref)
        bisect.insort(self._pending, (t_ref, "ref"))
        first = len(self.fb_times)

        self._advance(t_ref + 0.5 * self.tref)
        vctrl = self.vctrl()
        hi, lo = vctrl > self.vh, vctrl < self.vl
        self._advance(t_ref + self.tref if t_next is None else t_next)
        return self.fb_times[first:], hi, lo

    def phase_errors(self):
        """fb edge time less reference edge time, nearest fb edge to each reference edge."""
        errors = []
        for t_ref in self.ref_times:
            k = bisect.bisect_left(self.fb_times, t_ref)
            near = [self.fb_times[j] for j in (k - 1, k) if 0 <= j < len(self.fb_times)]
            errors.append(min((t - t_ref for t in near), key=abs) if near else math.inf)
        return errors

    def ck_frequency(self):
        return self.f_eff


# ------------------------------------------------------------------------------
# Relock
# ------------------------------------------------------------------------------

def relock_time(t_write, t_open, clk_edges, ref_times, errors, bound=100e-12):
    """From the write of N to the later of the first clk_out edge after the gate
    opens and the phase error's last entry into the bound; inf if either never
    comes. errors[k] belongs to the reference edge ref_times[k]."""
    if len(ref_times) != len(errors):
        raise PlantError("one phase error is needed for each reference edge")
    if t_open is None:
        return math.inf
    first = next((t for t in clk_edges if t >= t_open), None)
    entry, inside = None, False
    for t_ref, error in zip(ref_times, errors):
        if t_ref <= t_write:
            continue
        now_inside = abs(error) <= bound
        if now_inside and not inside:
            entry = t_ref
        inside = now_inside
    if first is None or entry is None or not inside:
        return math.inf
    return max(first, entry) - t_write
