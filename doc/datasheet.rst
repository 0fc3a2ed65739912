=====================================
Scivane clock generator: datasheet
=====================================

.. sectnum::

Design
======

Scivane is a per-tile clock generator for SKY130. It multiplies a 50 MHz
reference by an even N from 8 to 16 and delivers 400 to 800 MHz in 100 MHz
steps from one 1.8 V supply. It is a type-II charge-pump PLL around a
three-stage differential ring with PMOS triode loads, whose replica bias holds
the swing referenced to VDD. A 5-bit binary MIM array selects one of 32 bands,
a 12-unit thermometer MIM array tracks drift, and the control voltage trims the
tail current within a band.

The tail current of every stage is I0 + (vctrl - vmid) / Rdeg, scaled by a
mirror ratio, and the pump current Icp is a mirror ratio of I0 from the same
bias reference, so Kvco / N, and with it the loop bandwidth, depends little on
N or band. The relative gain (df/f)/dvctrl is 1 / (Itail Rdeg), with
Itail = I0 + (vctrl - vmid) / Rdeg before the mirror ratio; it rises toward vl
and moves with the corner, so the bandwidth spans 1.74 to 3.32 MHz over the
corners, N and the control window (model, clean-clone CI run of ffe1072).

Every analog block is a hand-written SPICE subcircuit in ``analog/``, and
``analog/scivane.spice`` wires them into the analog top. The control logic
``scivane_ctrl`` (band search, drift tracking, lock and loss-of-lock detection
and the registers) is synthesisable SystemVerilog in ``rtl/`` (section
Control logic). It drives the analog top's band, fine and divider codes, the
hold and the gate enable, and it reads fb and the window comparator's flags.
In the loop bench it runs in Icarus through ngspice's d_cosim and drives the
code pins through kit gates.

The ring core has one more port than the plan gives it, ``fast``, which the
analog top ties to ``hold``, so the fine drivers bypass their shaping while
the hold is asserted. The analog top has the ports listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - ref
     - input
     - 50 MHz reference, CMOS
   * - rst_n
     - input
     - clears the output gate's synchroniser; clk_out low while low
   * - c0 ... c4
     - input
     - band code, binary, 1 switches a unit on (code 0 is the fastest band)
   * - f0 ... f11
     - input
     - fine code, thermometer, mid code 6 (f0 to f5 on)
   * - m0 ... m3
     - input
     - divide ratio M = N / 2, 4 to 8, binary
   * - hold
     - input
     - drives vctrl and the filter zero node to vmid, and the ring core's
       ``fast`` port (bypass of the fine drivers' shaping)
   * - gate_en
     - input
     - opens the output clock gate (synchronised to the output clock)
   * - clk_out
     - output
     - gated CMOS output clock, 400 to 800 MHz
   * - fb
     - output
     - divided clock, 50 MHz in lock, to the logic
   * - hi, lo
     - output
     - vctrl above vh or below vl, decided on the falling reference edge

Pins of the IP
==============

The IP is the analog top and ``scivane_ctrl`` joined by the code, hold, gate
and flag nets, and its register bus is synchronous to the reference. The IP's
own pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply (1.71 to 1.89 V) and ground
   * - ref
     - input
     - 50 MHz reference, CMOS; clocks the logic
   * - rst_n
     - input
     - asynchronous reset, active low, released to the logic through two
       reference flip-flops
   * - reg_addr[2:0]
     - input
     - register address, taken on the rising reference edge
   * - reg_wdata[7:0]
     - input
     - write data, taken on the rising reference edge
   * - reg_we
     - input
     - write enable, taken on the rising reference edge
   * - reg_rdata[7:0]
     - output
     - read data, registered on the rising edge after the address
   * - clk_out
     - output
     - gated output clock, 400 to 800 MHz, low until lock
   * - lock
     - output
     - loop locked

The port ``ref`` is a SystemVerilog keyword, so the RTL names it as the
escaped identifier ``\ref``.

Registers
=========

The registers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 12 18 60

   * - Address
     - Name
     - Access
     - Contents
   * - 0
     - N
     - read, write
     - divide ratio, even 8 to 16, 8 after reset. Any other value is refused,
       flags a refused write and leaves N and the loop unchanged. A legal
       write restarts the relock, even with the same value.
   * - 1
     - CTRL
     - read, write
     - bit 0 override (band and fine codes from registers 2 and 3, no
       search), bit 1 restart (a write of 1 restarts the relock and reads
       back 0). Leaving override restarts the relock with a search, as a
       write of N does. Other bits must be 0.
   * - 2
     - BAND
     - read, write in override
     - reads the band code in use. A write in override sets the coarse code,
       0 to 31, and restarts the relock.
   * - 3
     - FINE
     - read, write in override
     - reads the fine code in use, 0 to 12. A write in override sets it and
       restarts the relock.
   * - 4
     - STATUS
     - read
     - bit 0 lock, bit 1 loss of lock (sticky, cleared on read), bit 2 search
       failure, bit 3 refused write (sticky, cleared on read), bit 4 busy

A write to BAND or FINE outside override, a value out of range, and a write
to STATUS or to addresses 5 to 7 are refused writes too. A cycle in which
reg_addr is 4 and reg_we is low is a read of STATUS. The sticky bits clear on
the edge that returns them, so a bit set in that same cycle is kept.

Control sequence
================

The sequence below runs after reset, and from its third step after every
legal write of N, a restart, a code written in override, or leaving
override. Times are in
reference cycles of 20 ns, and the values are parameters of ``scivane_ctrl``.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Step
     - Cycles
     - Action
   * - 1 bias
     - 250 (5 us)
     - after reset only: hold asserted, gate closed, band 16, fine 6, N 8
   * - 2 ring check
     - windows of 28
     - after reset only: two windows in a row with nonzero counts within one
       of each other. After 16 windows without, search failure is raised.
   * - 3 gate
     - 1
     - gate_en and lock cleared, codes unchanged
   * - 4 preset
     - 25 (0.5 us)
     - hold asserted, fine code 6, M = N / 2
   * - 5 search
     - 6 or 7 windows of 30
     - five trial windows from band 16, each 2 cycles after the code change
       and 28 long; a window on band 0 when every trial was slow; the nearer
       of bands k and k + 1, and a final window on it
   * - 6 fine
     - 15 (0.3 us)
     - fine code set to 6 plus the units that the last count calls for,
       under the hold
   * - 7 settling wait
     - 220 (4.4 us)
     - hold released; the two lock windows end with the wait
   * - 8 lock
     -
     - lock and gate_en are set if both lock windows matched and wcomp flags
       neither rail
   * - 9 acquisition
     - up to 250 (5 us)
     - otherwise windows continue, and two matched windows with no rail flag
       give lock. The time-out counts from the end of the wait.

The fb-domain count is Gray-coded and captured on the falling reference edge,
half a period from any fb edge in lock, and a window of W = 28 cycles matches
when its count is within one of W. The ring check takes two counts within one
of each other as equal, because a ring whose count per window lies between
two integers alternates between them.

The search keeps a trial bit when the count is W or more, or when the count
fell as the search moved to a faster band, because a divider that drops edges
reads a fast band as slow. Code k is then the last kept trial and k + 1 the
last rejected one, so both counts are known, unless every trial was slow and
band 0 gets one window of its own. An end band is kept whatever the count
says. The fine preset is 6 + round((count - W) u(band) / 16), within 0 to 12,
where u(band) is the fine units per count in sixteenths from each band's fine
step at tt (27 at band 0 to 67 at band 31).

If two windows match while one rail is flagged, in the settling wait or in
acquisition, the fine array steps one unit toward the centre (hi steps to
fewer units) and nothing more is decided for 200 cycles (4 us).

While locked, drift tracking acts on a rail flag present on 4 consecutive
compares. The fine array then steps one unit toward the centre at the end of
that count window, and only if the window matched, with the shaped drive
because the hold is low. wcomp is then ignored for 200 cycles. A step past
code 0 or 12 is not made, and a reference that stops or slips never moves a
code before loss of lock is raised.

Loss of lock is raised when a window is two or more from W, or when the
running total of window errors since lock reaches two either way. Two
mismatched windows in a row need no rule of their own, because a mismatch is
already an error of two. On loss of lock, lock and gate_en clear on the same
edge with every code and the hold unchanged. The windows go on, and the
settling wait of step 7 (220 cycles, with the two lock windows in its last
56) starts at the end of the first window that matches, followed by steps 8
and 9. The wait starts there rather than at the loss because the loss is
seen 5 to 32 cycles after the disturbance, and a wait started at once could
end with the phase still pulling in. If no window matches within 250 cycles
(5 us) of the loss, or acquisition times out, the search reruns once, and a
second time-out raises search failure. The gate then stays closed and the
hold asserted until N is written or the IP is reset.

Results at every corner
=======================

The table below gives every row of the specification at the typical, slow
and fast corners, and after it the project's own rows. tt is 1.8 V and 27 C,
ss is 1.71 V and 125 C with resistors and capacitors high, and ff is 1.89 V
and -40 C with resistors and capacitors low. The 23 binding rows come first
and the 2 stretch rows last. The ring core is drawn, and every transistor
figure simulates its extracted netlist (capacitance only) with the other
blocks as schematics with junction areas. Unless the Run column says
otherwise, each figure is from the clean-clone CI run of commit ffe1072,
the duty rows over 20 mismatch samples a corner (the run of commit 77073c9
gave the same figures). Model figures come from the phase-domain model with
block parameters measured on the same netlists at the same corner, and the
jitter is an estimate. Every row that misses stands in ``signoff/pending``
with its best figure. The sections below give each bench's figures with
their runs.

.. list-table::
   :header-rows: 1
   :widths: 15 17 10 12 12 12 22

   * - Row
     - Figure
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - range_low
     - osc.f_low_mhz
     - at most 400 MHz
     - 252.39
     - 192.86
     - 314.09
     - extracted, osc bench
   * - range_high
     - osc.f_high_mhz
     - at least 800 MHz
     - 1221.33
     - 961.06
     - 1533.81
     - extracted, osc bench
   * - band_overlap
     - osc.overlap_min_pct
     - at least 10 %
     - 78.32
     - 74.52
     - 83.09
     - extracted, osc bench
   * - supply_jitter
     - psr.tie_pp_ps
     - at most 25 ps pp
     - 7.92
     - 11.51
     - 10.29
     - extracted, psr bench (added error)
   * - jitter
     - model.jitter_rms_ps
     - at most 14 ps rms
     - 13.16 (estimate)
     - 16.43 (estimate)
     - 11.45 (estimate)
     - model estimate
   * - relock
     - model.relock_us
     - at most 10 us
     - 9.188
     - 9.460
     - 9.188
     - model, logic in Icarus
   * - bandwidth_low
     - model.bw_min_mhz
     - at least 1 MHz
     - 1.888
     - 1.743
     - 2.233
     - model
   * - bandwidth_high
     - model.bw_max_mhz
     - at most 4 MHz
     - 2.515
     - 2.135
     - 3.319
     - model
   * - peaking
     - model.peaking_max_db
     - at most 2 dB
     - 1.112
     - 0.970
     - 1.243
     - model
   * - duty_low
     - duty.duty_min_pct
     - at least 45 %, 20 samples
     - 47.84
     - 49.49
     - 47.10
     - extracted, duty bench
   * - duty_high
     - duty.duty_max_pct
     - at most 55 %, 20 samples
     - 50.51
     - 51.88
     - 50.21
     - extracted, duty bench
   * - lock_typical
     - loop.locked
     - 1 at tt
     - 1
     - tt only
     - tt only
     - extracted, loop bench (run 1 and run 2)
   * - lock
     - loop.locked
     - 1
     - 1 (run 2 remaining -1.98 ps)
     - 1 (-5.36 ps)
     - 1 (-0.54 ps)
     - extracted, loop bench (run 1 and run 2)
   * - ref_spur
     - loop.spur_dbc
     - at most -32 dBc
     - -59.01
     - -73.71
     - -61.01
     - extracted, loop bench (run 1)
   * - power
     - loop.power_mw
     - at most 12 mW at tt
     - 10.12
     - tt only
     - tt only
     - extracted, loop bench (run 1)
   * - model_settling
     - loop.settling_error_pct
     - at most 20 %
     - 5.64
     - 2.42
     - 6.96
     - model against the settling run, loop bench
   * - model_peak_phase
     - loop.peak_error_pct
     - at most 20 %
     - 2.85
     - 4.10
     - 3.22
     - model against the settling run, loop bench
   * - logic_bench
     - logic.failures
     - 0
     - 0
     - no corner
     - no corner
     - logic bench, model plant
   * - logic_cases
     - logic.cases
     - at least 20
     - 97
     - no corner
     - no corner
     - logic bench
   * - logic_reset
     - logic.unknown_outputs
     - 0
     - 0
     - no corner
     - no corner
     - logic bench in Icarus
   * - flow_slack_slow
     - flow.slack_slow_ns
     - at least 0 ns
     - 0.2797 at the flow's slow corner (setup; hold 0.3381)
     - no corner
     - no corner
     - stock flow, flow bench
   * - flow_slack_fast
     - flow.slack_fast_ns
     - at least 0 ns
     - 0.1290 at the flow's fast corner (hold; setup 0.7821)
     - no corner
     - no corner
     - stock flow, flow bench
   * - flow_routing
     - flow.violations
     - 0
     - 0
     - no corner
     - no corner
     - stock flow, flow bench
   * - supply_jitter_stretch
     - psr.tie_pp_ps
     - at most 15 ps pp (stretch)
     - 7.92
     - 11.51
     - 10.29
     - extracted, psr bench (added error)
   * - jitter_stretch
     - model.jitter_rms_ps
     - at most 10 ps rms (stretch)
     - 13.16 (estimate)
     - 16.43 (estimate)
     - 11.45 (estimate)
     - model estimate

The project adds three rows of its own, on the ``replica`` bench, which
runs each corner with its crossing.

.. list-table::
   :header-rows: 1
   :widths: 15 17 10 12 12 12 22

   * - Row
     - Figure
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - replica_vbp
     - replica.vbp_min_v
     - at least 0.25 V
     - 0.471
     - 0.279
     - 0.467
     - replica bench with the crossing (operating points; the stage tails read on the ring schematic beside the extracted core)
   * - replica_error
     - replica.replica_error_max_mv
     - at most 20 mV
     - 2.16
     - 4.74
     - 2.40
     - replica bench with the crossing (operating points; the stage tails read on the ring schematic beside the extracted core)
   * - replica_sink_margin
     - replica.sink_margin_min_mv
     - at least 50 mV
     - 133.9
     - 89.6
     - 68.3
     - replica bench with the crossing (operating points; the stage tails read on the ring schematic beside the extracted core)

The logic figures are from the same CI run; the logic bench has no corners.

The loop's lock is judged in the specification's two-run form (section
Closed transistor loop), and the psr figure is the error added by the tone
against a quiet run from the same start (section Supply rejection bench).
The flow rows come from the stock OpenROAD flow's own slow and fast corners
(section The logic through the stock flow). Only the jitter row misses, at
ss (a model estimate).

Closed transistor loop
======================

The ``loop`` bench (``benches/loop.py``) runs every analog block as
transistors at the corner that sign-off gives it. The settling run needs
3.6 us after the 1 ns step before its last 20 errors come within the lock
bound (at the corner's R C1 of 0.71 to 1.29 us), and the whole top costs up to
about 1.5 s of CPU a simulated nanosecond, so a transistor run of that length
would take about 90 minutes a corner. The bench therefore uses the specification's two-run form, and every
figure it prints names its run. It works in the steps below.

1. Band. Oscillator runs (bias, ringbias and the ring core loaded by d2s,
   div2 and cgate) give the ring frequency of bands 2 and 12 at vmid. The
   period is linear in the band code, so they give the band for 800 MHz. One
   more run checks that band and its neighbour at vmid, and one gives the
   chosen band at vl and vh. A quadratic through the three points gives the
   first preset of vctrl and the gain Kvco.
2. Start state. One whole-top deck at the first preset finds the operating
   point (Sparse solver, 1 Tohm on every node, because at ss that point
   otherwise hung in ngspice's transient operating point) and writes every
   node voltage. Every later whole-top deck sets every node to a saved state
   by ``.ic``, with the filter at its own preset, and runs on KLU, so no
   other deck searches for an operating point and the dividers start alike
   in every deck.
3. Alignment. Whole-top runs from the start state, differing only in the
   times of the reference's edges, find the preset at which the whole top
   runs within 0.01% of 800 MHz. A run holds the reference low until the
   first fb edge it has not yet seen, where ngspice stops it (``stop when``
   on fb rising while a 1 ns low-pass copy of fb is still low), and the next
   run puts a reference edge on it. ck is counted over one whole fb period
   (16 ck periods, which repeats the dividers' load pattern) that ends on an
   unanswered fb edge, and is checked against the whole fb period half a
   period earlier. The preset is then moved by the frequency error over the
   gain: the block runs' Kvco for the first move, then the whole top's own
   secant through its last two presets (within a factor of 4 of Kvco), and
   once presets lie on both sides of 800 MHz the next stays between the
   nearest two. On the extracted core at ss the tuning curve bends near
   800 MHz and the whole top ran at 542 MHz/V against the block fit's
   215.7 MHz/V, so moves on Kvco alone overshot further each time.
4. Run 1, transistors, started in lock. The whole top at N = 16 starts from
   the start state again, at the last preset moved by its remaining
   frequency error over the secant slope. The reference puts an edge on
   each fb edge that the alignment saw, less the reference buffers' delay
   and the detector's static error (from a detector and pump deck, errors of
   -100 to +100 ps), so the loop starts in lock, as the specification's
   two-run form allows. The grid then runs 22 cycles (the 20 judged and two
   before them), then comes 1 ns earlier for 5 cycles (the step). In
   sign-off the codes, hold and gate_en come from bench sources through kit
   gates. With ``--logic`` they come from the logic through d_cosim (section
   The logic in the transistor loop). A warm run of 16 locked cycles before
   run 1, which the former bench used to estimate the start, took a third of
   the bench's CPU and still left the start tens of ps off its rest at ff
   (failures document).
5. Block runs and run 2, beside run 1 in a second process: pump currents,
   filter R, C1 and C2, Kvco and its pole at the loop's band and preset, and
   the divider delay; then the settling run with transistor bias, detector,
   pump, filter and window comparator and a behavioural ring and dividers
   (f = 800 MHz + Kvco (vp - vctrl0) behind the measured Kvco pole, divided
   by 16), started in lock with the first reference edge 1 ns early, 3.6 us
   after the step at reltol 1e-5.
6. Run 1's own movement. Its 20 judged errors are fitted to a level plus one
   exponential with R C1 (``measure.slow_tail``), and the movement still to
   come (``remaining_ps``) and the level (``level_ps``) are printed. The
   judged 0.4 us of run 1 are short against R C1 (0.71 to 1.29 us), so the
   fit is printed only; run 2 judges the settling.
7. Comparison. ``scivane/linear.py`` with the block runs' values, the
   detector gain in place of the static pump current and the divider delay
   as the loop's only delay, run from run 2's own first error over the same
   run length and read by the same code, gives ``model_settling_ns`` and
   ``model_peak_error_ps``. ``settling_error_pct`` and ``peak_error_pct`` are
   their distances from run 2 as a share of run 2's.

Lock is judged as architecture section 8 defines it (``measure.locked``), in
the two-run form. In run 1 every edge error of the 20 cycles before the step
must lie within 100 ps and fb must have one edge a cycle; in run 2 the
movement still to come must be within 10 ps. That movement comes from a
least-squares fit of the last 20 errors to a level plus one exponential with
the loop's slowest time constant, R C1 from the filter's block run at the
corner (``measure.slow_tail``), and is the fitted last error less the level. A record that starts 30 ps from its level
and decays with R C1 reads 0 in ``tests/test_measure.py``. ``step_correction``
is 1 when the first error after the step is over 0.5 ns and each of the next
three is smaller. ``locked`` is 1 only when run 1's lock, its step correction,
the logic's lock and gate where the logic runs, and run 2's lock all hold.
A run judged unlocked prints no ``spur_dbc``, ``power_mw`` or
``carrier_mhz``, so those rows fail as not measured.

The spur is the windowed transform of clk_out at the exact carrier, from the
edge count, and at the carrier plus and minus 50 MHz, over the 20 judged
cycles. Power is the mean supply power over the same cycles.

Each ngspice deck writes its log into the run folder as it runs, and is
stopped at four times its expected CPU (about 1.5 s a simulated nanosecond
for the whole top, 120 s for the start deck's operating point) by a kernel
CPU limit, or at three times that in wall time. ``cpu_s`` is the CPU time of
the bench and all its ngspice runs.

The bench gave the figures below on the extracted ring core, in the
clean-clone CI run of commit ffe1072 (``signoff run signoff/scivane.toml`` at
nearly two runs a core, so ``cpu_s`` is under load; the run of commit
77073c9 gave the same figures, with cpu_s 1754, 1521 and 2371 s).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - band
     - 4
     - 1
     - 9
   * - kvco_mhz_per_v (block fit)
     - 533.7
     - 215.8
     - 651.3
   * - vctrl_preset (V)
     - 0.87640
     - 0.90180
     - 0.93870
   * - start_frequency_error_pct
     - 0.0040
     - 0.0075
     - -0.0022
   * - detector_gain_ua / static_error_ps
     - 11.790 / 17.60
     - 9.980 / 1.34
     - 14.375 / 25.07
   * - icp_ua
     - 10.023
     - 7.989
     - 12.571
   * - rc1_ns
     - 920.0
     - 1238.5
     - 678.6
   * - kvco_step_mhz_per_v / kvco_pole_mhz
     - 594.8 / 25.7
     - 508.2 / 19.2
     - 661.8 / 33.3
   * - divider_delay_ps
     - 381
     - 502
     - 303
   * - run 2: settle_locked / settle_remaining_ps
     - 1 / -1.98
     - 1 / -5.36
     - 1 / -0.54
   * - run 2: settling_ns / peak_error_ps
     - 819.6 / 105.2
     - 848.8 / 108.5
     - 746.0 / 106.8
   * - run 2: settle_level_ps
     - 17.65
     - 1.96
     - 24.53
   * - run 1: lock_run_locked
     - 1
     - 1
     - 1
   * - run 1: start / final error (ps)
     - 8.59 / 38.03
     - -0.40 / -33.72
     - 21.69 / 68.30
   * - run 1: remaining_ps / level_ps (printed only)
     - -31.31 / 76.82
     - 109.65 / -162.11
     - -46.23 / 130.36
   * - run 1: step_ps / step_correction
     - 1053.6 / 1
     - 961.1 / 1
     - 1077.0 / 1
   * - spur_dbc
     - -59.01
     - -73.71
     - -61.01
   * - power_mw
     - 10.12
     - 8.23
     - 13.17
   * - model_settling_ns / settling_error_pct
     - 865.9 / 5.64
     - 869.3 / 2.42
     - 798.0 / 6.96
   * - model_peak_error_ps / peak_error_pct
     - 108.2 / 2.85
     - 113.0 / 4.10
     - 110.2 / 3.22
   * - locked
     - 1
     - 1
     - 1
   * - cpu_s
     - 1615
     - 1376
     - 2157

Every loop row is met at every corner. Run 1 holds its 20 errors within
100 ps with one fb edge a cycle, and answers the step with a correction of
the right sign, at tt, ss and ff; run 2 settles within 10 ps of its level at
each. Run 1's own fit against R C1 reads up to 110 ps still to come (ss):
its 0.4 us are short against R C1 of 0.68 to 1.24 us, its start is set by
the detector's static error from a separate deck, and that fit is printed
only; whether the transistor loop rests at run 2's level is not yet shown
(``signoff/pending``, loop_run1_drift). The model agrees with run 2 within 6.96% on settling and 4.10% on peak
error. The power row is judged at tt only; ff reads 13.17 mW. The logic in
the loop at tt is in section The logic in the transistor loop (on the
schematic core, the former bench).

Earlier design
--------------

The figures below are those of the first transistor loop, before the
detector, pump, ring bias, arrays and dividers were revised and before the
logic was in the loop. They come from the whole sign-off run of that design
(``signoff run signoff/scivane.toml``), at tt, ss and ff in that order, with
vctrl preset from oscillator-alone runs, a run of 0.5 us after the step, and
the carrier from an FFT bin. They no longer describe the design, and the
first loop's review (design review, section Review of the first transistor
loop) gives what was wrong with the bench that made them.

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Figure
     - tt / ss / ff
     - Note
   * - ``locked``
     - 1 / 0 / 1
     - 1 when the last 20 edge errors lie within 100 ps
   * - ``band``
     - 8 / 3 / 16
     - band code found for 800 MHz at vmid
   * - ``vctrl_preset (V)``
     - 0.8935 / 0.8747 / 0.9473
     - control voltage preset for 800 MHz
   * - ``settling_ns``
     - 282.2 / 405.7 / 255.4
     - until the error last leaves 50 ps of its final mean
   * - ``peak_error_ps``
     - 6.4 / 21.6 / 9.7
     - largest excursion past the final mean, opposite to the step
   * - ``final_error_ps``
     - -10.3 / 102.3 / -32.8
     - mean of the last 20 edge errors, still drifting at ss
   * - ``spur_dbc``
     - -54.4 / -58.7 / -61.2
     - larger reference sideband of clk_out
   * - ``power_mw``
     - 7.437 / 6.042 / 9.504
     - IP supply, last 20 cycles
   * - ``cpu_s``
     - 559 / 503 / 976
     - bench and all its ngspice runs

The plot below is drawn by ``python3 benches/plot_lock.py --run FOLDER``
from the tt transistor run of the sign-off run of commit 93b8fd2 (two-run
form, schematic): 20 reference cycles from the preset, then the 1 ns step and
ten cycles of its correction.

.. image:: lock.png

The plot shows the edge error of that earlier run at tt.

Control logic
=============

Design
------

The control logic ``scivane_ctrl`` is synthesisable SystemVerilog in
``rtl/``, one module a file. Everything runs on the 50 MHz reference except
the fb counter. The modules are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Module
     - File
     - Function
   * - scivane_ctrl
     - rtl/scivane_ctrl.sv
     - top: reset release, wcomp flag registers, thermometer fine code
   * - scivane_fbcount
     - rtl/scivane_fbcount.sv
     - 8-bit Gray counter clocked by fb, captured on the falling reference
       edge, then a rising-edge stage and Gray to binary
   * - scivane_window
     - rtl/scivane_window.sv
     - fb edges counted over back-to-back windows of W = 28 reference cycles
   * - scivane_regs
     - rtl/scivane_regs.sv
     - register bus, registers 0 to 4
   * - scivane_seq
     - rtl/scivane_seq.sv
     - start-up and relock sequencer, acquisition time-out, retry and search
       failure
   * - scivane_search
     - rtl/scivane_search.sv
     - binary band search, choice of the nearer bracketing band, fine preset
       from the count at vmid
   * - scivane_lockdet
     - rtl/scivane_lockdet.sv
     - acquisition and lock detection: two matched windows, rail rule
   * - scivane_lossdet
     - rtl/scivane_lossdet.sv
     - loss of lock from the window error and its running total
   * - scivane_drift
     - rtl/scivane_drift.sv
     - drift tracking of the fine array while locked

In lock fb's rising edges line up with the reference's rising edges, so the
fb-domain Gray count is captured on the falling reference edge and resolves
for another half period before the rising-edge stage. The registers and the
sequence are given in sections Registers and Control sequence.

The logic bench synthesises the RTL with Yosys (``read_slang rtl/*.sv --top
scivane_ctrl; synth -top scivane_ctrl -flatten; check -assert; stat`` with
TMPDIR=/tmp) and fails when that fails. In the run of the logic bench below it
gave 1831 generic cells, and ``check`` found nothing.
Verilator ``--lint-only -Wall`` reports nothing. The logic's run through the
stock OpenROAD flow is in section The logic through the stock flow.

Ports
-----

The ports of ``scivane_ctrl`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Function
   * - ref
     - input
     - 50 MHz reference, clocks the logic
   * - rst_n
     - input
     - asynchronous reset, released to the logic through two reference
       flip-flops
   * - fb
     - input
     - divided clock, counted in its own domain
   * - hi, lo
     - input
     - wcomp flags, decided on the falling reference edge, registered on the
       rising edge
   * - reg_addr[2:0], reg_wdata[7:0], reg_we
     - input
     - register bus, taken on the rising reference edge
   * - reg_rdata[7:0]
     - output
     - read data, registered on the rising edge after the address
   * - band[4:0]
     - output
     - coarse code, binary, 0 the fastest band
   * - fine[11:0]
     - output
     - fine code, thermometer (code k turns f0 to f(k-1) on), mid code 6
   * - m[3:0]
     - output
     - divider ratio M = N / 2
   * - hold
     - output
     - drives vctrl and the filter zero node to vmid, and selects the fast
       fine drive
   * - gate_en
     - output
     - opens the output clock gate
   * - lock
     - output
     - lock

Relock
------

The plan's relock budget is 0.5 us of hold, 3.7 us of search, 0.3 us of fine
move and 4.4 us of settling wait. The logic bench's 40 changes of N relock in
9.183 to 9.188 us (model, tt parameters of the logic bench), within the 10 us
of the specification. The relock at each corner with the corner's measured
parameters is the model bench's (section Phase-domain model).

Logic bench
-----------

The logic bench (``benches/logic.py``, bench ``logic``) runs scivane_ctrl in
Icarus 13 under cocotb 2.1.0 (``tests/logic/ctrl_tb.sv``,
``tests/logic/bench_logic.py``) with the event-driven loop as its plant
(``tests/logic/harness.py``). Each reference cycle the bench drives ref,
reads the logic's outputs, runs the plant for the period and delivers fb's
edges and wcomp's flags at their times. Cases that start in lock load the
sequencer through the testbench (``preset_req``) with the plant already
locked at the same codes. Every case checks every output for x or z on every
cycle after reset. The bench prints ``failures`` (cases with any miss),
``cases``, ``unknown_outputs`` (output ports seen unknown, summed over
cycles) and ``cpu_s``, and it exits non-zero when Icarus or cocotb cannot run
or the results cannot be read.

The run ``signoff sim signoff/scivane.toml logic`` on commit 96f4fff (model
plant, tt parameters with Icp 10 uA, R 24 kohm and C1 40 pF) gave the figures
below. The 65 cases that were there before gave the same figures as on the
logic before it (commit a8bbe1b).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - failures
     - 0
     - cases with any miss
   * - cases
     - 97
     - the 40 changes of N and the 28 reference stops count one case each
   * - unknown_outputs
     - 0
     - every output, every cycle after reset
   * - relock_max_us
     - 9.188
     - largest relock over the changes of N
   * - synth_cells
     - 1831
     - Yosys generic cells
   * - cpu_s
     - 31.9
     - bench with synthesis

The cases and their results in that run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - Case
     - Checks
     - Result
   * - reset
     - outputs known from the first cycle with the logic's state unknown
       before reset; a cold start locks at N = 8
     - pass, lock 15.46 us after reset
   * - n_A_to_B_fine_F (40)
     - from lock at A with the fine code at F (0 or 12, the ring scaled so
       that the loop locked there), write B. The gate closes on the next
       edge, hold and fine 6 follow on the one after, and M = B / 2 from then
       on. No gate before lock, no code move with the gate open, the gate
       opens after the phase error's last entry into 100 ps, the last 20
       phase errors lie within 100 ps, the ring is within 0.2% of B fref, and
       the relock is within 10 us.
     - pass, relock 9.183 to 9.188 us
   * - no_band
     - ring scaled to 0.45 (band 0 at vmid 568 MHz, out of reach of
       800 MHz), write 16: the gate never opens and search failure is
       raised; a write of 8 then relocks and clears it
     - pass, failure 27.72 us after the write
   * - ring_never_starts
     - no fb edge after reset: search failure, gate closed, no lock
     - pass, failure 14.1 us after reset
   * - ring_starts_late
     - ring silent for 3 us after reset, then lock
     - pass
   * - divider_unused_state
     - first fb edge after 2.7 N ring cycles, off the grid; lock
     - pass
   * - illegal_writes
     - N = 12 in lock; writes of 0, 7, 9, 17 and 255 each flagged, the flag
       cleared on read, N reads 12, and lock, gate and codes unchanged
     - pass
   * - restart_bit
     - N = 12 in lock: a CTRL write with bit 2 is refused and changes
       nothing; a write of restart relocks at 12 and CTRL reads back 0
     - pass, relock 9.185 us
   * - override_codes
     - register codes lock with no search, BAND and FINE read back, STATUS
       shows lock and not busy; band 8 codes that are slow end in search
       failure with the gate closed; override off and a write relock
     - pass
   * - write_during_search
     - write 14, 80 cycles into a search for 10
     - pass, relock 9.185 us
   * - write_during_acquisition
     - write 8, 100 cycles into the settling wait of 16
     - pass, relock 9.187 us
   * - two_writes_one_cycle_apart
     - 12 then 16 on consecutive edges: one relock to 16
     - pass, 9.203 us from the first write
   * - reset_during_search
     - reset 80 cycles into a search: outputs known, a fresh start-up locks
       at N = 8
     - pass
   * - dr1_reference_step
     - N = 16 in lock: fb at the logic skewed -1, 0, +1.5 and +3 ns, a 1 ns
       reference step each way and one fine unit over 1.5 us raise no loss
       of lock, and the Gray count is captured at least 5 ns from any change
       of it; a slip of about four cycles (pump off, ring +25% for 15
       cycles) raises loss of lock
     - pass, capture margin 7.0 ns
   * - dr2_drift_n16, dr2_drift_n8
     - wcomp flagging hi on 2 compares moves nothing; locked with vctrl
       50 mV under vh, the ring slows by 9.5% over 150 us (-40 to 125 C at an
       estimated -0.06%/K): lock holds, and every fine move is one unit
       toward fewer units, at least 4 us apart
     - pass, fine 6 to 1 (N = 16), 6 to 0 (N = 8)
   * - dr2_drift_n16_cooling
     - as above from 50 mV over vl, the ring speeding up by the same ratio:
       every move one unit toward more units
     - pass, fine 6 to 10
   * - rail_in_acquisition
     - 8 to 16, the ring moved at the hold release so that the loop settles
       20 mV over vh: the counts match with hi flagged, the fine code steps
       once toward fewer units, and lock comes with vctrl under vh and no
       search rerun
     - pass, lock 8.9 us after the release
   * - divider_drops_edges
     - ring at 0.95, divider dropping every other edge above 900 MHz, 8 to
       16: the trial of band 4 reads fewer counts than band 8 and is taken as
       too fast, and the loop locks at 800 MHz in band 7
     - pass, band 7, 9.183 us
   * - dr4_end_band_slow
     - every band scaled so that band 0 at vmid is 5% under 800 MHz; N from
       8 to 16 locks in band 0 with the fine code below 6
     - pass, band 0, fine 4, 9.183 us
   * - dr4_end_band_fast
     - band 31 at vmid 5% over 400 MHz; N from 16 to 8 locks in band 31 with
       the fine code above 6
     - pass, band 31, fine 10, 9.188 us
   * - dr4_end_band_slow_20
     - as dr4_end_band_slow with band 0 20% under 800 MHz at vmid, still
       within reach of fine code 0 and the window
     - pass, band 0, fine 0, 9.183 us
   * - r1_loss_gate
     - slip in lock at N = 12: gate_en clears with every code and the hold
       unchanged (the record of the cycle before the loss found by its own
       cycle number), stays low until relock and opens with lock; loss of
       lock in STATUS, cleared on read
     - pass
   * - r3_frequency_error
     - pump off and ring +2%: caught by the running total, with no window
       off by two
     - pass, 1.6 us
   * - r4_l1_settling_wait
     - 8 to 16: lock at least 220 cycles after the release, the gate opening
       after the phase error's last entry into 100 ps; then a slip 30 cycles
       before the end of the wait of a relock to 12: lock after the wait
       with no search rerun, more than 5 us after the release
     - pass, lock 5.54 us after the release
   * - l4_alternate_drift
     - N alternates 16, 8 eight times while the ring slows 3% before each
       write (22% in all): each write relocks from mid code under the hold
     - pass, fine at lock 8, 6, 6, 6, 6, 6, 6, 3
   * - l5_reference_stop_0 to _27 (28)
     - locked at N = 12, the reference stops for 1 us starting at each cycle
       of the count window: no code moves between the stop and the loss, the
       gate is closed at the loss and reopens only with lock, at least 220
       cycles after the loss, with the phase error within 100 ps and after
       its last entry into 100 ps; the last 20 errors within 100 ps; loss of
       lock in STATUS
     - pass, loss 5 to 32 cycles after the stop, gate reopened 4.96 to
       5.52 us after the loss at 27.5 to 54.3 ps
   * - l5_loss_persists_125, l5_loss_persists_160
     - a loss of lock that lasts (the ring moved to 1.25 and 1.60 of its
       frequency): the search reruns, and the loop relocks in another band
     - pass, search rerun 9.96 and 5.02 us after the loss
   * - l8_leave_override, l8_leave_override_after_failure
     - codes written in override, N written, override left (also from a
       search failure): the loop relocks with a search
     - pass, relock 8.605 and 9.185 us

Only one divider start state is modelled. No case puts the target 10.5%
from the nearest band (DR7), because at tt the largest band step is 6.4% and
no target lies that far.

The code checks of r1_loss_gate and r3_frequency_error are tested on their
own (``tests/test_logic_checks.py``) with planted records in which a code
moves, which must fail.

The fault ``fault_logic`` (``tests/faults/logic_capture_edge.patch``)
captures the Gray count on the rising reference edge. Applied to a scratch
copy of commit 96f4fff and run with the logic bench, it gave failures = 1
(dr1_reference_step, count captured 0.00 ns from an fb edge) with every other
case passing.

The logic in the transistor loop
--------------------------------

``benches/cosim/scivane_cosim.sv`` wraps scivane_ctrl for ngspice's d_cosim
with Icarus (``simulation="ivlng"``, timescale 1 ns / 1 ps), with one input
vector in_vec[4:0] = {ref, rst_n, fb, hi, lo} and one output vector
out_vec[23:0] = {band[4:0], fine[11:0], m[3:0], hold, gate_en, lock}. In the
d_cosim instance the nodes are listed most significant bit first, as below.

.. code-block:: text

   actrl [dref drstn dfb dhi dlo]
   +     [b4 b3 b2 b1 b0 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 m3 m2 m1 m0 dhold dgate dlock] ctrl
   .model ctrl d_cosim simulation="ivlng" sim_args=["scivane_cosim.vvp"]

The register bus is tied idle. An adc_bridge passes unknown between in_low
and in_high, and Icarus counts 0 to x and x to 1 as two rising edges, so the
wrapper takes only a known 1 as high.

d_cosim starts every output at 0 and sends the co-simulator's values after
its ``delay`` parameter (1 ns by default, at least 1 ps), and only on a
change. The deck's operating point and its first ``delay`` therefore see
every code at 0, whatever the preset. A deck must set ``delay`` on the
d_cosim model and either start with ``uic`` and ``.ic`` on the code nets or
hold the code nets at the preset until the first values arrive.

With PRESET = 1 the wrapper starts the controller locked at PRESET_N,
PRESET_BAND and PRESET_FINE. A 1 ps internal reset clears every flip-flop,
the sequencer is loaded as locked with gate_en high and hold low, the outputs
hold these values from time 0, and the count window restarts on the fourth
reference edge, so the first window counts W. The deck must hold rst_n high
from time 0. The .vvp is built by
``python3 -m scivane.cosim build OUT.vvp --n 16 --band 8 --fine 6``, which
prints and runs the iverilog command (``scivane.cosim.build_cosim()`` does the
same from Python).

``python3 -m scivane.cosim check`` builds it and runs
``benches/cosim/check.sp`` in build/cosim: a 50 MHz reference and fb pulses on
the same grid for 2 us, then fb stops. In ngspice 45 it read gate_en 0 at
0.5 ns and 1 at 1.5 ns (d_cosim's 1 ns delay), band 01000, fine code 6, M = 8,
hold 0, gate_en 1 and lock 1 at 1.9 us, and gate_en 0 and lock 0 at 2.9 us,
after fb stopped.

``make loop-logic CORNER=tt`` runs the loop bench (section Closed transistor
loop) with ``--logic``: the codes, hold and gate_en come from scivane_ctrl
under d_cosim, started locked at N = 16 in the bench's band at fine code 6,
through kit gates with the kit's own delays (dfxtp_1 clock to output and
buf_1 from the kit's Liberty), and a preset pulse through kit or2 and and2
gates holds the code pins until the logic's first values arrive. The logic
runs in run 1. Each whole-top deck then takes about four times the CPU, so
the run stays outside sign-off. On commit 55806f9 (the logic as it stands,
the loop bench in its former form with a warm run before run 1) it ran to
the end at tt and gave the figures below (schematic); it has not been run on
the present bench. The logic's lock and the gate stayed high through
run 1, the 1 ns step included.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - tt
     - Note
   * - ``locked``, ``lock_run_locked``, ``step_correction``
     - 1, 1, 1
     - runs 1 and 2
   * - ``logic_lock``, ``gate_open``
     - 1, 1
     - lock and gate_en high from the preset to the run's end
   * - ``remaining_ps``, ``level_ps``
     - 3.93, -10.44
     - last 20 cycles before the step, against R C1
   * - ``start_error_ps``, ``final_error_ps``
     - 1.81, -5.62
     - run 1
   * - ``step_ps``
     - 993.66
     - first error after the step
   * - ``spur_dbc``, ``power_mw``
     - -70.19, 7.704
     - run 1
   * - ``settling_error_pct``, ``peak_error_pct``
     - 6.24, 3.86
     - model against run 2
   * - ``cpu_s``
     - 2342
     - whole bench

Two earlier runs at tt with the loop bench of the round before (run 1
started cold at the detector's static error, lock judged by a 10 ps drift
bound), on the logic before the loss-of-lock repair (commit a8bbe1b) and
after it (commit f1c0058), gave the same figures as each other: locked 1,
logic_lock 1, gate_open 1, drift -4.03 ps, spur -73.46 dBc, 2361 and 2636 s
of CPU.

ss and ff have not been run with the logic in the loop.

The logic through the stock flow
--------------------------------

``flow/run.sh`` takes ``scivane_ctrl`` through the stock OpenROAD flow
($FLOW_HOME) on sky130hd, into the folder it is given (``make flow`` uses
build/flow; the ``flow`` bench its run folder). ``flow/config.mk`` reads the
SystemVerilog through the slang front end built into Yosys, and sets the
settings that sign-off's notes on closing give: CORNERS = slow fast with the
kit's ss 1.60 V 100 C and ff 1.95 V -40 C Liberty (the kit has no 1.71 V or
125 C view, so the slow corner lies below the specification's lowest supply
and the fast one above its highest), a hold margin of 0.1 ns, and the repair
after the clock tree in ``flow/post_cts.tcl`` with the SDC read again.
``flow/scivane_ctrl.sdc`` sets the reference at 50 MHz and fb at 4 ns (the
dividers must toggle at 1.2 times 1.6 GHz, 1.92 GHz, which is 240 MHz at fb
at N = 8), a
5% derate early and late, the Gray count's crossing from fb to the
reference bounded to one fb period without clock latency and with no hold
check, rst_n bounded the same way to 1 ns, hi and lo from the falling
reference edge, and 30% of the period on the register bus and the code
outputs. ``flow/corners.tcl`` runs in the flow's final session, after its
extraction, and writes each corner's worst setup and hold slack over every
path group to 6_corners.rpt, because the flow's own worst-slack report takes
the worst over the corners.

The ``flow`` bench (``benches/flow.py``) runs the flow and reads 6_corners.rpt
and the detailed route's metrics (DRC errors and antenna-violating nets). A
flow that stops, a missing report or an unparsed line fails the bench. In a
``signoff sim signoff/scivane.toml flow`` run of commit a03e6ca (510 s of CPU,
about 17 minutes on one core beside a sign-off run) it gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - slow
     - fast
   * - worst setup slack (ns)
     - 0.2797
     - 0.7821
   * - worst hold slack (ns)
     - 0.3381
     - 0.1290
   * - flow.slack_slow_ns / flow.slack_fast_ns
     - 0.2797
     - 0.1290

Routing ended with 0 DRC errors (907 after the first iteration, 0 after the
seventh) and 0 antenna-violating nets, so ``flow.violations`` is 0. The
routed logic holds 2,234 instances and 17,434 um2 of standard cells (the
flow's final metrics, fill cells aside) on a 38,530 um2 die. The flow's own
power report reads 2.25 mW, with its default activity and fb taken at the
250 MHz of its constraint; in lock fb runs at 50 MHz, and the logic's power
at its operating clocks against the 0.3 mW of the budget is not yet
estimated (``signoff/pending``, logic_power).

Event-driven loop model
=======================

``scivane/plant.py`` advances the charge-pump loop in reference-cycle events,
and it is the plant of the logic bench and of the model's relock. At each
rising reference edge it takes the logic's codes. Between detector events the
pump current is constant and the filter (R, C1, C2) follows its exact
solution. The ring phase advances in sub-steps of at most 0.5 ns through the
Kvco pole (exact for the static frequency of the sub-step), and a sub-step
that crosses an fb edge is integrated again to the crossing.

The static frequency is ``params.frequency`` (the band's quadratic through
vl, vmid and vh, scaled by (1 + fine_step_rel) a unit), and the pump currents
are ``params.pump_current``, switched by a tri-state detector with no reset
pulse. The pump gives no current past 0.45 or 1.35 V. fb comes every N ring
cycles plus the divider delay, and a new N is loaded at the terminal count.
The hold pulls vctrl and the zero node to vmid with one time constant,
hold_settle_s / ln(25), because the quoted time runs from 0.25 V away to
10 mV. The effective fine code follows the code with time constant
fine_fast_s / ln 10 while the hold is asserted and fine_slow_s / ln 10
otherwise, a first-order stand-in for the shaped driver that is right at
90%. wcomp compares vctrl at the falling edge. The first clk_out edge comes on
the third ring edge after gate_en rises (the gate's two flip-flops and
latch). A divider clocked past ``divider_max_hz`` (infinite unless a case
sets it) drops every other edge, so a band past its reach reads slow.

The plant parameters of the logic bench are in ``tests/cases/params_tt.json``,
generated by ``python3 tests/logic/params_tt.py`` from tt figures of the
earlier design (schematic) typed in from this datasheet. They are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - Entry
     - Value
     - Source
   * - vdd, fref_hz, vl, vmid, vh
     - 1.8 V, 50 MHz, 0.65, 0.90, 1.15 V
     - architecture section 2
   * - bands_hz, band 8
     - 680.9, 804.6, 910.7 MHz
     - ``ring`` bench, earlier ring
   * - bands_hz, band 0 at vh
     - 1415 MHz
     - ``tuning`` bench, earlier ring
   * - bands_hz, band 31 at vl
     - 286.6 MHz
     - ``tuning`` bench, earlier ring
   * - bands_hz, other bands
     - constructed (below)
     -
   * - fine_step_rel
     - -0.328 times the step to the next band (band 31: -0.86%)
     - ``tuning`` bench, fine step ratio and fine range
   * - fine_slow_s
     - 2.28 us
     - ``finecap`` bench, earlier fine driver
   * - fine_fast_s
     - 0.3 us
     - not measured: the bound of architecture section 3
   * - kvco_pole_hz
     - 80.2 MHz
     - ``kvco_step`` bench, earlier ring bias
   * - icp_up_a at vl, vmid, vh
     - 9.957, 9.954, 9.930 uA
     - ``cp`` bench at Icp 10 uA, interpolated to vl and vh
   * - icp_dn_a at vl, vmid, vh
     - 9.969, 10.080, 10.098 uA
     - same
   * - r_ohm, c1_f, c2_f
     - 24.00 kohm, 40.01 pF, 1.528 pF
     - ``cp`` bench, loop filter of 24 kohm and 40 pF
   * - div_delay_s
     - 278 ps
     - ``divn`` bench, earlier divn alone (div2's delay not included)
   * - hold_settle_s
     - 2.50 us
     - ``cp`` bench, earlier hold
   * - bias_start_s
     - 2.48 us
     - ``bias`` bench

Only three points of the band table were measured, so the other bands are
constructed. The relative gain runs linearly from 0.525 /V (band 0) to
0.656 /V (band 31), and every band has band 8's curvature relative to its
gain. 1/f at vmid is a cubic in the band code through bands 0, 8 and 31 and
through the band 30 to 31 step of 2.62% that the fine range and fine ratio
give. The band 0 to 1 step is then 6.37%, against the 6.6% measured. The
model bench's measured tt parameters (section Phase-domain model) can
replace this file, and the fine preset table in ``rtl/scivane_search.sv``,
taken from the same tt steps, must then be checked against the new fine
steps.

The tests of the plant (``tests/test_plant.py``, ``tests/test_plant_cosim.py``)
cover an open-loop count after a 5% frequency step, the divider's ratio change
at the terminal count, the tuning law against ``params.frequency``, the hold
and fine slew against their quoted times, a 1 ns reference step (sign of the
first error, settling within 100 ps, final frequency), the pump's charge for a
2 ns lead, garbled parameters, codes out of range, time running back, the
relock figure in both orders, the results reader on garbled and short input,
the failed flag of ``relock_times``, and that ``params_tt.json`` equals its
generator's output.

Phase-domain model
==================

Model bench
-----------

The loop model of a corner is built by the ``model`` bench
(``benches/model.py``, a command bench with every leaf block in ``cell``). It
runs short ngspice decks of the blocks at the corner (``benches/blocks.py``),
fits the ring's tuning law, writes the corner's parameters to
``params.json`` in its run folder, and then evaluates the linear loop
(``scivane/linear.py``), the noise estimate (``scivane/noise.py``) and the
relock with the logic in the loop (``scivane/cosim.py`` around
``scivane/plant.py``). Every deck runs with one thread, and the bench exits
non-zero when any ngspice run reports an error or a failed measurement, or
when a measurement cannot be made.

Each block deck takes its bias currents and window voltages from its own
instance of the bias block, so a slip in a bias mirror shows in every figure
that depends on it. The block decks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Deck
     - Blocks
     - What it gives
   * - bias
     - bias, diode loads
     - vl, vmid, vh at the operating point; start-up from a 1 us supply ramp
       to every output current within 1%
   * - pump
     - bias, cp, lpf, kit inverters
     - up and down currents from a DC sweep of vctrl, read at vl, vmid, vh
   * - filter
     - lpf
     - impedance from 1 kHz to 1 GHz; C2 from the top of the sweep, R and C1
       from the R-C1 branch at 1 MHz; the network must match the sweep within
       2%
   * - hold
     - bias, cp, lpf
     - hold asserted with vctrl and vzero starting at vl and at vh; the later
       of the two nodes' last entry within 10 mV of vmid
   * - divider
     - div2, divn at M = 8
     - ck rising edge to fb rising edge at 800 MHz, traced through q
   * - unitcap, fine
     - capunit, finearray
     - the unit's 1 GHz capacitance against its switch gate, and the gates of
       four units after code edges with fast low and then high; code edge to
       90% of the capacitance change
   * - ring_bNN_fFF
     - bias, ringbias, ring core, d2s
     - ck frequency of band NN at fine code FF and vctrl at vl, vmid, vh,
       each from its own operating point; mean of the last periods, which
       must agree within 0.2% between their halves, else the deck is run
       again twice as long; once a band needs that, the later bands start
       at the doubled length
   * - kvco_bNN
     - as above
     - +50 mV vctrl step: frequency before, gain, and the pole as the inverse
       Elmore delay of the frequency step
   * - kicks_bNN
     - as above
     - 20 charge kicks of 5 fC into o1p and out of o1n in one transient,
       five periods apart, or ten when the edges still drift by more than 5%
       of the largest shift or the band runs needed the doubled length
   * - ringnoise, fmnoise, pumpnoise, filternoise, gate, gatenoise, pfd
     - see Noise estimate
     - noise at the bias points, the detector's reset overlap

The oscillator decks (ring, kvco and kicks) find their operating point by
source stepping and solve with KLU. The default dynamic gmin stepping fails
on the ring's operating point before true gmin stepping completes it, and
source stepping reaches the same point in under half the Newton iterations.
The band 8 deck at tt took 32 s in a bench run with the defaults and 18 s in
a scratch run with the two changes, and its three frequencies moved by at most
3 ppm. At the first step of source stepping the supplies are zero and d2s's
gate nodes float, so ngspice warns of a singular matrix there. The bench
accepts that warning only inside a stepping that then completes.

With these changes, and with the doubled ring length and the ten-period kicks
taken at once where the band runs need them, the bench's CPU (``cpu_s``, in
seconds) fell as listed below. Both rows come from model bench runs at each
corner on a machine shared with other simulations. Every row figure moved by
less than 0.03%.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - tt
     - ss
     - ff
   * - before
     - 301
     - 548
     - 357
   * - after
     - 232
     - 306
     - 265

Tuning law
----------

Bands 0, 8, 16, 24 and 31 are run at vl, vmid and vh with the fine array
at mid code, and the band nearest 800 MHz once more at fine code 0 at vmid. A band holds ``band`` coarse units on each node pair, and one fine unit
sits on one pair, so in units switched on the load is x = band + w (fine - 6)
with w near a third. The ring's period at each window level is fitted as a
quadratic in x, T(x) = a + b x + c x^2. The linear term is the node
capacitance of f = I / (k Vsw C). The small quadratic term is there because
the swing at speed grows with the period. With the earlier ring bias a
straight line left up to 5% between six measured bands at tt, and the
quadratic 0.45%. In the runs below the quadratic misses the five measured
bands by at most 0.35% at tt, 0.48% at ss and 0.24% at ff, with two degrees
of freedom left at each level. The gain of the Kvco step deck, run on a band
that the law only interpolates, agrees with the law's gain within 1% at tt
and ff and 2.1% at ss. The fine weight w comes from the fine run, and each
band's fine step is T(x) / T(x + w) - 1. The 32 bands at vl, vmid and vh and
the 32 fine steps are the ``bands_hz`` and ``fine_step_rel`` entries of
``params.json``, and ``params.frequency`` takes a quadratic in vctrl through
a band's three points, so every band has its own gain.

Linear loop
-----------

The open-loop gain is G(s) = (Icp / 2 pi) Z(s) Kvco(s) / N times the delay
e^(-s Td). Z(s) is the filter (R in series with C1, C2 across both),
Kvco(s) = 2 pi Kvco / (s (1 + s / wp)) with the pole wp from the vctrl step,
and Td is half a reference period plus the divider's delay. The step is run
in the band that N = 16 selects, and its pole is used for every band,
because the replica loop does not see the arrays. The closed-loop
phase transfer is N G / (1 + G). For every even N from 8 to 16 the bench
takes the band that N selects (the band whose frequency at vmid with the fine
array at mid code is nearest N x 50 MHz), and Kvco and the pump current (mean
of up and down) at vl and at vh. Kvco at vl and vh is the selected band's
slope with the fine array at mid code, at a frequency other than N x 50 MHz,
so these figures are not the bandwidth of a loop locked at vl or vh.
``model.bw_min_mhz`` and ``model.bw_max_mhz``
are the smallest and largest -3 dB bandwidth of \|H\| / N over those ten
loops, and ``model.peaking_max_db`` is the largest peaking.

Noise estimate
--------------

The phase noise is an estimate at 800 MHz (N = 16, its band, vctrl for
800 MHz), from ``.noise`` at bias points and the ring's impulse sensitivity.
ngspice has no periodic noise analysis and its devices are silent in a
transient, so no figure here is a measured or simulated jitter. The noise
decks use the Sparse solver, because KLU has no noise analysis. The sources
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 60 24

   * - Source
     - How it is estimated
     - Shaped by
   * - ring
     - ``.noise`` of one delay cell held at 12 bias points of an unkicked
       cycle (its vbn and vbp held at their operating values), the
       differential short-circuit current (ip - in) / 2, and the impulse
       sensitivity h from the kicks. L(f) = 3 [mean(h^2 S_white) +
       mean(h sqrt(S - S_white))^2] / (2 (2 pi f)^2)
     - 1 / (1 + G)
   * - ring bias
     - ``.noise`` of the ring bias with one stage balanced at the ring's
       common-mode levels; the noise of the stage's load current, referred
       to vctrl through the same path as vctrl
     - Kvco(s) / (1 + G)
   * - filter resistor
     - ``.noise`` of the filter, open-circuit voltage at vctrl
     - Kvco(s) / (1 + G)
   * - pump
     - ``.noise`` of the pump with up and down both on at vmid, ib_cp from
       the bias block, times the detector's reset overlap over the reference
       period
     - Z(s) Kvco(s) / (1 + G)
   * - dividers and detector
     - six gate edges on fb, each a kit inverter's output noise at its trip
       point, above half the inverse of its edge time, over its output slope
     - N G / (1 + G)
   * - reference
     - the two reference buffer edges, as above; the external reference's own
       noise is not included
     - N G / (1 + G)

``model.jitter_rms_ps`` is twice the single-sideband phase noise integrated
from 10 kHz to 25 MHz, as time at 800 MHz. The ring bias deck counts one
stage's own load noise as if all three stages shared it, which overstates
that part threefold in power, but with the earlier ring bias the stage's own
part was 1.9% of the deck's noise in amplitude at 100 kHz. The divider,
detector and reference gates are represented by a kit inverter at its trip
point, because their dynamic nodes have no operating point of their own.
``benches/plot_noise.py`` draws
the phase noise by source from a run's ``model.json`` into
``doc/phase_noise.png``.

.. image:: phase_noise.png

The plot is a model estimate, and it names on its face the run that made it.

The ring bias's noise referred to vctrl sets the jitter estimate. With the
earlier ring bias the ``fmnoise`` deck of the tt model run gave 10.1 uV/rtHz
at 1 kHz, 1.47 uV/rtHz at 100 kHz and 0.33 uV/rtHz at 10 MHz, an estimate.
Holding vbn or vbp in turn with a noiseless source showed that almost all of
it reaches the stage through vbp (the stage's load-current noise fell from
7.9e-10 to 1.5e-11 A/rtHz at 100 kHz with vbp held). The replica's small short devices (tail
6/0.3 um, load finger 1.4/0.15 um, switch 2.2/0.15 um) set the swing's
flicker, and through the replica loop every stage's load resistance follows
it. In a one-off copy of the deck, an ideal 100 uA sink in place of the
replica tail cut that noise 3.7 times in amplitude, while a larger load
amplifier changed it by under 1%. Larger and longer replica devices, with the
ring tails matched to them, are the fix. The replica was sized at 1/9 of a
stage for power. The revised ring bias keeps the same replica, and its noise
was not located again.

Relock
------

The bench calls ``relock_times(params, workdir)`` with the corner's
parameters: the RTL in Icarus around the event-driven plant, the 20 changes
of N from fine codes 0 and 12. The figure is the largest relock by the
definition of architecture section 8 (write of N to the later of the first
clk_out edge after the gate opens and the phase error's last entry into
100 ps). A change that never relocks has no time, so the bench then prints
no relock figure and the row fails as not measured. The bench prints every
change's time or miss either way.

Parameters at each corner
-------------------------

The parameters below are those that the ``model`` bench measured and wrote to
``params.json`` (schematic, pbot 0.2) in the runs
``signoff sim signoff/scivane.toml model --corner tt`` (and ``ss``, ``ff``),
with the blocks as merged at 01:47 UTC (revised pump with its hold buffer,
ring bias, delay cell, fine array with its bypass, and the TSPC divider, with
the arrays of 33.6 fF). The tt corner on the design as merged later is given
after the figures.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Parameter
     - tt
     - ss
     - ff
   * - vl, vmid, vh (V)
     - 0.650, 0.900, 1.150
     - 0.618, 0.855, 1.092
     - 0.682, 0.945, 1.208
   * - pump up current at vl, vmid, vh (uA)
     - 19.82, 19.81, 19.78
     - 15.83, 15.82, 15.79
     - 24.81, 24.79, 24.76
   * - pump down current at vl, vmid, vh (uA)
     - 19.93, 20.08, 20.11
     - 15.84, 15.95, 15.97
     - 25.00, 25.23, 25.29
   * - R, C1, C2
     - 16.01 kohm, 60.04 pF, 1.526 pF
     - 19.18 kohm, 67.36 pF, 1.711 pF
     - 13.37 kohm, 53.11 pF, 1.350 pF
   * - Kvco pole, from the +50 mV step (MHz)
     - 17.5
     - 11.3
     - 24.4
   * - gain of the step against the law's gain (MHz/V)
     - 476 against 472 (band 7)
     - 483 against 493 (band 2)
     - 460 against 459 (band 15)
   * - divider delay, ck to fb (ps)
     - 381
     - 502
     - 303
   * - hold, to 10 mV of vmid on vctrl and vzero (us)
     - 0.207
     - 0.330
     - 0.132
   * - fine slew, code edge to 90%, shaped and bypassed (us)
     - 2.55, 0.009
     - 2.77, 0.014
     - 2.34, 0.007
   * - bias start-up after the supply ramp (us)
     - 2.48
     - 3.39
     - 1.80
   * - fastest band at vh, slowest band at vl (MHz, law)
     - 1393, 271.9
     - 1064, 190.4
     - 1826, 388.2
   * - fine unit weight, fine step of band 8
     - 0.344, -1.69%
     - 0.322, -1.69%
     - 0.337, -1.53%
   * - largest residual of the tuning law on the measured bands
     - 0.35%
     - 0.48%
     - 0.24%

The measured bands at tt give the frequencies below (MHz).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Band
     - vl
     - vmid
     - vh
   * - 0
     - 1057.7
     - 1226.4
     - 1390.0
   * - 8
     - 654.7
     - 769.3
     - 881.5
   * - 16
     - 453.8
     - 539.2
     - 622.2
   * - 24
     - 337.9
     - 405.0
     - 470.2
   * - 31
     - 272.1
     - 328.1
     - 382.6
   * - 7 at fine code 0
     -
     - 901.8
     -

The revised ring bias puts the Kvco pole at 17.5 MHz at tt, 11.3 MHz at ss
and 24.4 MHz at ff (80.7 MHz at tt with the earlier ring bias), so at tt and
ss it is under the 20 MHz that architecture section 2 asks of it. The model
carries the measured pole, and its bandwidth and peaking rows are met with
it.

Figures with the blocks of 01:47 UTC
------------------------------------

The model's figures of the rows at each corner, from the runs of the
parameters above, are listed below. The jitter is an estimate. ``cpu_s`` is
the CPU time of the bench and all its runs, and it moves with the machine's
load.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - model.bw_min_mhz
     - 2.461
     - 2.550
     - 2.261
     - at least 1 MHz
   * - model.bw_max_mhz
     - 3.015
     - 2.982
     - 3.983
     - at most 4 MHz
   * - model.peaking_max_db
     - 0.880
     - 0.907
     - 1.109
     - at most 2 dB
   * - model.relock_us
     - 9.188
     - 9.187
     - 9.188
     - at most 10 us
   * - model.jitter_rms_ps (estimate)
     - 70.78
     - 78.94
     - 65.95
     - at most 14 ps (stretch 10)
   * - cpu_s
     - 462
     - 419
     - 556
     - 300 s planned

At tt the ten loops run from 2.460 MHz (N = 16, band 7, vh, Kvco 460 MHz/V)
to 3.015 MHz (N = 8, band 24, vl, Kvco 272 MHz/V), with peaking of 0.810 to
0.880 dB and phase margins of 59.1 to 61.6 degrees. At ff the widest loop is
N = 8 on band 31 at vl (Kvco 334 MHz/V, Icp 24.9 uA), just inside the 4 MHz
row with 0.4% to spare. With the earlier ring bias and pump it was 4.52 MHz,
over the row.

Every change of N relocks at every corner, the longest in 9.188, 9.187 and
9.188 us at tt, ss and ff, and no change of N reports a sequence miss at any
corner. With the earlier pump (hold 3.5 us at tt and 4.3 us at ss) 15 of the
40 changes never relocked at ss and four at ff, and many that relocked at tt
reported the sequence miss "gate opened before the phase error last entered
100 ps".

The jitter estimate by source is listed below in ps rms. The sources add in
power.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source
     - tt
     - ss
     - ff
   * - ring (impulse sensitivity)
     - 8.44
     - 15.78
     - 5.83
   * - ring bias (vctrl-referred)
     - 70.24
     - 77.30
     - 65.67
   * - filter resistor
     - 1.73
     - 2.31
     - 1.34
   * - pump
     - 1.16
     - 1.58
     - 0.91
   * - dividers and detector
     - 0.036
     - 0.052
     - 0.035
   * - reference buffer
     - 0.021
     - 0.030
     - 0.020

The open-loop ring alone, from the kicks and the 12 bias points, is
-92.5 dBc/Hz at 1 MHz at tt, -87.6 dBc/Hz at ss and -95.3 dBc/Hz at ff
(estimate).

The jitter row is missed by about five times, worst at ss (78.94 ps). The
ring bias's vctrl-referred noise gives 65.7 to 77.3 ps of it, and without
that source the estimate would be about 8.7 ps at tt. The attempts so far were
analysis on one-off copies of the earlier ring bias's noise deck, with no
design change. The source was located in the vbp path. The load amplifier's
devices enlarged 16 times in area changed it by under 1%. An ideal sink in
place of the replica tail cut it 3.7 times in amplitude, which would have
brought the earlier ring bias's 66.2 ps to about 18 ps. In the full bench the
estimate changed once, from 69.1 to 66.8 ps at tt on the earlier ring bias,
when the ring's flicker conversion was corrected. The row stays open until
the replica is resized.

The fault ``fault_pump_ratio`` (``tests/faults/pump_mirror_ratio.patch``)
draws the pump's sink mirror and its copy into the pfet diode at twice the
diode's width, so both pump currents are twice the bias current. Applied to a
scratch copy, ``signoff sim signoff/scivane.toml model --corner tt`` gave a
pump current of 39.6 uA (19.9 uA clean), ``bw_max_mhz`` 5.772 (3.015 clean)
and ``peaking_max_db`` 3.175 (0.880 clean), so the rows bandwidth_high and
peaking fail at tt. Only tt was run with the patch by hand. These
figures are of the earlier loop values (section Loop values Icp 10 uA, R 24
kohm, C1 40 pF gives the present ones).

The latest design at every corner
---------------------------------

The split-tail ring core and its quiet bias, with the loop filter at 23 kohm,
were run at every corner with ``signoff sim signoff/scivane.toml model
--corner tt`` (and ``ss``, ``ff``) on commit 66fa322. They gave the figures
below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - model.bw_min_mhz
     - 1.917
     - 1.8039
     - 2.3493
     - at least 1 MHz
   * - model.bw_max_mhz
     - 2.5405
     - 2.0997
     - 3.8834
     - at most 4 MHz
   * - model.peaking_max_db
     - 1.1025
     - 0.9543
     - 1.2123
     - at most 2 dB
   * - model.relock_us
     - 9.188
     - 9.42
     - 9.188
     - at most 10 us
   * - model.jitter_rms_ps (estimate)
     - 13.213
     - 16.653
     - 11.922
     - at most 14 ps (stretch 10)
   * - of which ring (estimate, ps)
     - 6.652
     - 10.359
     - 5.032
     -
   * - of which ring bias (estimate, ps)
     - 10.959
     - 12.440
     - 10.458
     -
   * - of which filter resistor (estimate, ps)
     - 2.708
     - 3.286
     - 2.320
     -
   * - of which pump (estimate, ps)
     - 1.705
     - 2.110
     - 1.434
     -
   * - of which dividers and pfd (estimate, ps)
     - 0.034
     - 0.045
     - 0.037
     -
   * - of which reference (estimate, ps)
     - 0.020
     - 0.026
     - 0.021
     -
   * - cpu_s
     - 354
     - 348
     - 441
     - 900 s, a third of the time-out

The jitter row is met at tt and ff and missed at ss, where the ring's own
noise and the ring bias's both rise. The ring bias's part at ss is led by the
replica's control tail (5.31 ps), fixed tail (5.06 ps) and load (5.03 ps). The
bandwidth now spreads from 1.80 MHz at ss to 3.88 MHz at ff. At ff the kick
run starts 100 ns after the ring does, because the ring's period still creeps
about 0.1% over its first 100 ns and a line through the early edges read that
as 1.2 ps of drift a period. ``doc/phase_noise.png`` is drawn from the tt run.
``tests/cases/params_model_tt.json`` is the ``params.json`` of an earlier tt
run, kept as the parameter tests' input.

Loop values Icp 10 uA, R 24 kohm, C1 40 pF
------------------------------------------

To bring the widest loop under 4 MHz the pump current was halved (ib_cp is one
unit of the bias block), R raised to 24 kohm and C1 lowered to 40 pF, with C2
kept at 1.5 pF. The crossover falls by about a third and the zero moves with
it, so the peaking stays near 1 dB. The design of commit 5e11c45 (schematic)
was run with ``signoff sim signoff/scivane.toml model --corner C`` at each
corner and gave the figures below. The jitter is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - model.bw_min_mhz
     - 1.768
     - 1.803
     - 1.883
     - at least 1 MHz
   * - model.bw_max_mhz
     - 2.238
     - 2.030
     - 3.050
     - at most 4 MHz
   * - model.peaking_max_db
     - 1.137
     - 0.963
     - 1.332
     - at most 2 dB
   * - model.relock_us
     - 9.188
     - 9.480
     - 9.188
     - at most 10 us
   * - model.jitter_rms_ps (estimate)
     - 84.98
     - 94.49
     - 80.51
     - at most 14 ps (stretch 10)
   * - of which ring bias (estimate, ps)
     - 84.23
     - 90.59
     - 80.16
     -
   * - of which ring (estimate, ps)
     - 10.92
     - 26.62
     - 7.11
     -
   * - up and down current at vmid (uA)
     - 9.97, 10.09
     - 7.97, 8.01
     - 12.46, 12.68
     -
   * - Kvco pole (MHz)
     - 20.1
     - 14.1
     - 27.7
     - at least 20 MHz
   * - cpu_s
     - 292
     - 513
     - 354
     - 300 s planned

The widest loop is still N = 8 on band 31 at vl at ff, now 3.050 MHz with
1.074 dB, and the largest peaking is 1.332 dB at ff (N = 16, band 14, vh). The
jitter estimate rises by 16 to 19 ps at every corner, because the ring bias's
vctrl-referred noise, which sets it, is suppressed by the loop only inside its
bandwidth. At ss four of the 40 changes of N report the sequence miss "gate
opened before the phase error last entered 100 ps" (one on the earlier loop
values), and the longest relock is 9.480 us.

With the pump fault applied to a scratch copy, the tt run gave a pump current
of 19.9 uA, ``bw_max_mhz`` 4.294 and ``peaking_max_db`` 2.584, so the rows
bandwidth_high and peaking fail at tt. The sign-off entry judges the fault on
the peaking row, which passes clean at every corner. Only tt was run with the
patch.

The loop bench's settling run ended 2.4 us after the step. There the last 20
errors of the linear model at tt (N = 16, band 7, detector gain 11.6 uA
scaled from the earlier 23.10 against 19.94 uA) still drift by 6.3 ps with
these values, against 4.4 ps with the earlier ones, and a run of 2.8 us
brings the drift back to 3.9 ps (model, one-off script over
``linear.step_error`` and ``measure.drift``, not kept). Once lock was judged on
the movement still to come against R C1, 2.8 us left the last 20 errors 7 to
10 ps from their level (model estimate), and the settling run now lasts
3.6 us (section Closed transistor loop).

Behavioural loop
================

The behavioural loop is the closed loop at N = 16 built from ideal blocks, so that the loop values can be judged
before the transistor loop runs and later compared with it. Every figure in this section comes from the behavioural
model, not from transistors or an extracted layout. The decks use no kit devices and are not sign-off benches. They
run in plain ngspice with one thread, driven by ``benches/behave.py``, which prints each figure as a line
``name = number``.

Blocks
------

The transient deck ``benches/behave.sp`` contains the following blocks.

* The reference and the divider output are square waves shaped by a tanh, each through a 10 ps RC.
* The oscillator integrates its frequency f0 + Kvco (vctrl - vmid), taken through the replica pole, into a phase.
  The divider takes that phase over N.
* The phase-frequency detector has two latches. Each is set by a 100 ps pulse on its clock's rising edge and cleared
  by the AND of both outputs delayed by the reset time.
* The charge pump is an ideal pair of currents (icp) steered by the detector.
* The loop filter is R in series with C1 from vctrl to ground, with C2 from vctrl to ground.

The loop starts in lock. The control voltage is preset to the value that gives exactly N fref, and the divider's
rising edges lie on the unshifted reference grid. Every reference edge, from the first one at 14 ns on, comes 1 ns
early, so fb lags by 1 ns at the first edge. That first reference edge is taken as the time of the step. The run lasts
4 us.

The AC deck ``benches/behave_ac.sp`` is the linear phase-domain loop in plain elements. The detector and pump are a
transconductance of Icp / (2 pi) A/rad behind a matched lossless line of half a reference period, and the oscillator
is a replica-pole RC ahead of an integrator of 2 pi Kvco. The same transfer functions are written in NumPy in
``scivane/linear.py``, where the open-loop gain is

.. math::

   G(s) = \frac{I_{cp}}{2\pi}\, Z(s)\, \frac{2\pi K_{vco}}{N s (1 + s/\omega_p)}\, e^{-s T_{ref}/2},
   \qquad
   Z(s) = \frac{1 + s R C_1}{s (C_1 + C_2)(1 + s R C_1 C_2 / (C_1 + C_2))},

and the closed-loop phase transfer is H = N G / (1 + G). Bandwidth and peaking are read from \|H\| / N.

Parameters
----------

The block parameters are ``.param`` lines at the top of both decks, so that they can be fitted to the block benches at
each corner. ``benches/behave.py --param NAME=VALUE`` runs a copy of the decks with one or more of them replaced. The
values below are the design's loop values. The architecture gave Icp 20 uA, R 16 kohm and C1 60 pF, and the figures
in the rest of this section come from the decks with those values.

========== ========= ====================================================
Parameter  Value     Meaning
========== ========= ====================================================
f0         800 MHz   oscillator frequency at vmid (0.9 V)
kvco       480 MHz/V oscillator gain, so Kvco / N = 30 MHz/V
fpole      8 MHz     replica pole of Kvco(s)
icp        10 uA     pump current
r          24 kohm   filter resistor
c1         40 pF     integrating capacitor
c2         1.5 pF    ripple capacitor
n          16        divide ratio
treset     250 ps    detector reset delay (both outputs high for 253 ps)
tstep      1 ns      reference phase step
tmax       25 ps     largest time step (transient only)
========== ========= ====================================================

The transient needs ``reltol=1e-4``. A copy of the deck at ``reltol=1e-5`` and runs at tmax 5 ps and 100 ps moved
the settling by at most 3 ns and the peak error by at most 2 ps.

With the values above, one run of ``python3 benches/behave.py`` gave behave_bw_mhz 1.985 (1.531 to 2.310 over Kvco
+-15% and both poles), behave_peaking_max_db 1.311 and behave_pm_min_deg 54.24, and in the transient a settling of
1237.5 ns, a peak error of 137.3 ps and a final error of -2.17 ps (locked 1). At Kvco -15% the loop is narrower than
the planned 1.9 to 3.2 MHz, which is a plan figure and not a row of the specification.

Small-signal figures
--------------------

The run ``python3 benches/behave.py`` gives the closed-loop figures below from the AC deck, for each Kvco and replica
pole. ``scivane/linear.py`` gives the same figures to within 0.01%.

============ ======== ========== ============ ============== ===============
Replica pole Kvco     Bandwidth  Peaking      Crossover      Phase margin
============ ======== ========== ============ ============== ===============
8 MHz        nominal  2.748 MHz  0.981 dB     1.444 MHz      56.02 degrees
8 MHz        -15%     2.275 MHz  1.030 dB     1.243 MHz      58.74 degrees
8 MHz        +15%     3.184 MHz  1.084 dB     1.641 MHz      53.16 degrees
20 MHz       nominal  2.561 MHz  0.843 dB     1.463 MHz      61.94 degrees
20 MHz       -15%     2.086 MHz  0.932 dB     1.254 MHz      63.91 degrees
20 MHz       +15%     3.045 MHz  0.784 dB     1.667 MHz      59.77 degrees
============ ======== ========== ============ ============== ===============

The printed figures are behave_bw_mhz 2.748, behave_bw_min_mhz 2.086, behave_bw_max_mhz 3.184,
behave_peaking_db 0.981, behave_peaking_max_db 1.084, behave_pm_deg 56.02 and behave_pm_min_deg 53.16. The
bandwidth stays within the planned 1.9 to 3.2 MHz, the peaking under 1.3 dB and the phase margin above 53 degrees,
with 0.16 degrees to spare at Kvco +15% and an 8 MHz pole. Note that the planned nominal of 2.3 MHz and 0.8 dB is the
loop without the replica pole (2.326 MHz, 0.790 dB, 66.1 degrees in ``scivane/linear.py``). With the 8 MHz pole the
nominal loop is 2.748 MHz and 0.981 dB.

Phase step
----------

The transient figures below come from ``python3 benches/behave.py`` for the nominal loop and from
``python3 benches/behave.py --only tran`` with ``--param kvco=408Meg``, ``--param kvco=552Meg`` and
``--param fpole=20Meg`` (alone and with each Kvco) for the others. The loop is locked in every case.

============ ======== ============ ============ ============= =========
Replica pole Kvco     Settling     Peak error   Final error   CPU
============ ======== ============ ============ ============= =========
8 MHz        nominal  924.4 ns     114.2 ps     -1.76 ps      5.3 s
8 MHz        -15%     1104.7 ns    112.4 ps     -2.00 ps      5.1 s
8 MHz        +15%     773.3 ns     125.8 ps     -1.57 ps      4.7 s
20 MHz       nominal  942.2 ns     90.2 ps      -1.79 ps      5.5 s
20 MHz       -15%     1121.5 ns    98.6 ps      -2.03 ps      4.8 s
20 MHz       +15%     790.0 ns     86.4 ps      -1.58 ps      4.8 s
============ ======== ============ ============ ============= =========

The final error is the mean of the last 20 reference cycles. It is not zero because the loop's slowest closed-loop
pole, a real pole at 188 kHz just above the filter zero at 166 kHz, still decays at the end of the run (time constant
0.85 us). The CPU time is that of the ngspice process in the named run and varies by about 1 s between repeats. The AC
deck takes under 0.1 s.

Agreement
---------

The linear model, read as the transient is read (the error sampled on each reference edge of a run of the same
3.98 us, with the band and the excursion taken about the mean of its last 20 errors), agrees with the transient
as shown below. The half-period delay model is the one of the AC deck, and the delay-free model drops the delay.

============ ======== ===================== ==================== ====================
Replica pole Kvco     Settling, half-period Peak, half-period    Peak, delay-free
============ ======== ===================== ==================== ====================
8 MHz        nominal  921.4 ns (-0.3%)      152.5 ps (+34%)      113.9 ps (-0.3%)
8 MHz        -15%     1098.7 ns (-0.5%)     133.8 ps (+19%)      112.2 ps (-0.1%)
8 MHz        +15%     777.0 ns (+0.5%)      180.8 ps (+44%)      125.0 ps (-0.7%)
20 MHz       nominal  937.9 ns (-0.5%)      105.0 ps (+16%)      90.2 ps (0.0%)
20 MHz       -15%     1117.5 ns (-0.4%)     107.3 ps (+9%)       98.4 ps (-0.2%)
20 MHz       +15%     785.7 ns (-0.6%)      112.5 ps (+30%)      85.9 ps (-0.5%)
============ ======== ===================== ==================== ====================

Settling agrees within 0.6% (the delay-free model reads 0.9 to 1.3% long). The peak error does not agree. The
sampled loop dumps each cycle's charge at the reference edge, and its peak error follows the delay-free model within
0.7%, so the half-period delay overstates the peak error by 9 to 44%. The AC figures above include a delay whose
effect the transient's step response does not show. The delay-free model gives 2.483 MHz, 0.860 dB and
61.2 degrees for the nominal loop with an 8 MHz pole. The bandwidth and peaking of the sampled loop itself have not
been measured.

The settling read depends on the length of the run, because the final mean is taken while the slow pole still decays.
The table below gives the nominal loop's settling and peak error from ``scivane.linear.bench_step_figures``
(half-period delay) for runs of several lengths after the step.

========== ========== ==========
Run        Settling   Peak error
========== ========== ==========
1.2 us     458 ns     107 ps
1.4 us     498 ns     117 ps
2 us       673 ns     136 ps
4 us       922 ns     153 ps
8 us       950 ns     154 ps
========== ========== ==========

A comparison of model and transistor settling is therefore only fair over runs of the same length.


Bias
====

Design
------

The bias block makes every current and window voltage of the IP from the
supply and from high-resistance poly. Two equal ``res_high_po`` legs of
400 kohm divide vdd in half, and the 3 pF MIM on their midpoint filters the
result with a corner at 0.27 MHz. An op-amp forces this reference across
Rref, a 90 kohm ``res_high_po``, through a cascoded PMOS master, so the master
carries one unit of 10 uA. Every output repeats the master's mirror and
cascode unit, so each current is a fixed ratio of that one reference current.
The pump current Icp is therefore a mirror ratio of the ring's fixed current,
as the loop bandwidth requires.

Every current is proportional to vdd / Rref. The ring swing Vsw is made from
ib_swing in another ``res_high_po``, so the ring frequency f = I / (k Vsw C)
does not move with vdd at DC. The reference filter, an 8 pF MIM from the
mirror gate to vdd and a cascode gate that follows vdd keep a 25 MHz supply
ripple out of the currents.

ib_ring (30 units, 300 uA) feeds the ring bias's control path with no filter
of its own, so its mirror takes the gate through 0.97 Mohm of
``res_xhigh_po`` with 1.6 pF to vdd (corner near 0.1 MHz). A native NMOS
shorts that resistor after power-up while a power-on node (3.9 pF from vdd,
4 Mohm to vss) stands high. Without the filter the master's noise reached the
control path unfiltered and set 17.2 of the ring bias's 23.6 ps at tt on the
first split-tail design (model estimate).

The window voltages come from a 13:5:5:13 divider of 40 kohm across the
supply, so they are fixed ratios of vdd and vmid sees 10 kohm. Each tap has
1 pF of local decoupling for comparator kickback and hold charge. The
reference divider is separate, so a disturbance on vmid does not reach the
currents.

The op-amp's tail current is set by its own resistor, so the loop has no
zero-current state. At power-up the 8 pF holds the mirror gate at vdd, and the
op-amp tail alone would need several microseconds to slew it. A start-up
device pulls the gate down while the master's resistor voltage is low, and a
sense device turns it off for good once the master conducts.

Ports
-----

The block has the ports listed below. Every current output sources its
current into a diode-connected NMOS to vss in the consumer.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - ib_cp
     - output
     - 10 uA (1 unit) to the charge pump
   * - ib_ring
     - output
     - 100 uA (10 units) to ringbias, the fixed V-to-I current
   * - ib_swing
     - output
     - 50 uA (5 units) to ringbias, the swing reference
   * - ib_comp
     - output
     - 20 uA (2 units) to wcomp
   * - ib_buf
     - output
     - 100 uA (10 units) to d2s
   * - vl, vmid, vh
     - output
     - 13/36, 1/2 and 23/36 of vdd (0.65, 0.90 and 1.15 V at 1.8 V)

Schematic
---------

The circuit is shown below with the unit sizes. Each output has its own
mirror and cascode, with the unit repeated 2, 10, 5, 2 or 10 times.

::

                                      vdd
      +----------+------------+-------------+-------------+--------------+
      |          |            |             |             |              |
    400k       220k       load 2.5/2   mirror 2.5/2   master 10/2   k x 10/2
      |          |        (diode, oa)  (gate oa)      (gate pgate)  (gate pgate)
      +- vref    +- nbias     |             +- pgate      |              |
      |  3p, vss |  1p, vss    |             |  8p, vdd    |              |
    400k      diode 2/2   sense 4/4      ref 4/4       cascode       k x cascode
      |          |        (gate vrref)   (gate vref)   1/0.15        1/0.15
     vss        vss           |             |          (gate vcas)   (gate vcas)
                              +---- tail ---+             |              |
                                    2/2                 vrref          ib_*
                                (gate nbias)              |         (to consumer)
                                     |                  Rref 90k
                                    vss                   |
                                                         vss

   op-amp        sense gate on vrref, ref gate on vref, output pgate
   cascode gate  vdd -- diode 1.2/2 -- vcas -- sink 2/2 (gate nbias) -- vss
                 2 pF from vcas to vdd
   start-up      vdd -- pull-up 0.42/20 (gate vss) -- kick -- sense 1/1 (gate vrref) -- vss
                 pgate -- kick device 0.42/8 (gate kick) -- vss
   window        vdd -- 14.4k -- vh -- 5.6k -- vmid -- 5.6k -- vl -- 14.4k -- vss
                 1 pF from each tap to vss

The device sizes follow from the reasons below.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Device
     - W/L (um)
     - Reason
   * - mirror unit
     - 10/2
     - 10 uA with the gate 1.27 V under vdd (gm/I 7.6 /V), long for
       matching and output resistance
   * - cascode unit
     - 1/0.15
     - small drain junction and overlap to vdd, so the 25 MHz displacement
       current into the consumer stays within the ripple budget
   * - op-amp input pair
     - 4/4
     - gm near 25 uS, so the op-amp does not feed the master's own 25 MHz
       displacement current back onto the mirror gate
   * - op-amp load
     - 2.5/2
     - the master's current density, so the balanced output sits at the
       mirror gate voltage
   * - cascode bias diode
     - 1.2/2
     - puts the mirror drains 0.44 V under vdd
   * - gate capacitor
     - 63 x 63 MIM
     - 8 pF, dominant pole of the loop (about 3 MHz unity gain, estimated)
       and the hold of the mirror gate-source voltage through a ripple

Measured figures
----------------

The figures below come from the schematic at the typical corner (tt, 1.8 V,
27 C), in the run ``signoff sim signoff/scivane.toml bias --corner tt``. Each
output is loaded by a diode-connected NMOS sized for its current (W/L 2/1 at
20 uA up to 10/1 at 100 uA, about 0.87 V), and compliance is read against
copies of the block with every output held at 0.4 V or 1.0 V. The schematic
carries estimated wire loads on every internal net. No other corner and no
mismatch sample has been run. The table is from the round before the
split-tail ring core, when ib_cp was two units and ib_ring ten. On commit
66fa322 the same bench gives ib_cp 10.01 uA, ib_ring 299.7 uA, ib_swing
50.01 uA, ib_comp 20.00 uA and ib_buf 100.02 uA at tt (ib_cp / ib_ring
0.0334); the ring bias's start-up from the same run is in section Ring
oscillator and its bias.

.. list-table::
   :header-rows: 1
   :widths: 40 16 12 32

   * - Figure
     - Value
     - Unit
     - Bench name
   * - ib_cp
     - 20.00
     - uA
     - bias_i_cp_ua
   * - ib_ring
     - 100.02
     - uA
     - bias_i_ring_ua
   * - ib_swing
     - 50.01
     - uA
     - bias_i_swing_ua
   * - ib_comp
     - 20.00
     - uA
     - bias_i_comp_ua
   * - ib_buf
     - 100.02
     - uA
     - bias_i_buf_ua
   * - ib_cp / ib_ring
     - 0.19999
     -
     - bias_icp_over_iring
   * - current change at 0.4 V, every output
     - +0.19
     - %
     - bias_*_at_0v4_pct
   * - current change at 1.0 V, every output
     - -0.07
     - %
     - bias_*_at_1v0_pct
   * - highest ib_ring voltage within 1% (20 mV steps)
     - 1.36
     - V
     - bias_ring_vmax_v
   * - vl, vmid, vh
     - 0.6500, 0.9000, 1.1500
     - V
     - bias_vl, bias_vmid, bias_vh
   * - vmid source impedance
     - 10.0
     - kohm
     - bias_vmid_zout_kohm
   * - supply power, with the 290 uA delivered
     - 651
     - uW
     - bias_power_uw
   * - supply power of the block alone
     - 129
     - uW
     - bias_power_own_uw
   * - start-up, end of 1 us ramp to every current within 1%
     - 2.48
     - us
     - bias_startup_us
   * - highest ib_ring during start-up
     - 100.03
     - uA
     - bias_startup_peak_ring_ua
   * - ib_ring change per volt of 25 MHz supply ripple
     - 0.0202
     - /V
     - bias_ripple_per_v
   * - ib_swing, ib_cp, ib_buf change at 25 MHz
     - 0.0176, 0.0143, 0.0202
     - /V
     - bias_ripple_swing_per_v, _cp_, _buf_
   * - ib_ring change per volt at DC
     - 0.558
     - /V
     - bias_ripple_dc_per_v
   * - vmid ripple per volt of 25 MHz supply ripple
     - 0.132
     - V/V
     - bias_vmid_ripple_v_per_v
   * - ib_ring change for a 0.5 uA step drawn from Rref's node
     - -5.00
     - %
     - bias_step_change_pct
   * - overshoot of that step
     - 0.04
     - % of step
     - bias_step_overshoot_pct
   * - settling of that step to 1%
     - 202
     - ns
     - bias_step_settle_ns

The relative change of ib_ring at 25 MHz, 0.0202 /V, is 16.2 MHz/V at
800 MHz if the ring frequency followed ib_ring alone, within the 30 MHz/V of
the bias path. At DC every current follows vdd by design (1/vdd is
0.556 /V), and the sweep from 1 kHz to 200 MHz shows no peak above that
value. A 0.5 uA step drawn from the node of Rref must cut every output by 5%.
It does so with 0.04% overshoot, so the reference loop is well damped. Its
phase margin has not been computed from a loop-gain run.

The block's own consumption of 128 uW is within the 0.3 mW aimed for. The
290 uA delivered to the consumers add 522 uW at the supply, because the
consumers return those currents to vss.

The vmid ripple is that of a 10 kohm divider tap with 1 pF, and ringbias
filters vmid itself before its V-to-I.

The bench took 4.9 s of CPU time (bias_cpu_s) in its last run.

The model bench's own bias deck (section Phase-domain model) gave start-up
times after a 1 us supply ramp of 2.48, 3.39 and 1.80 us at tt, ss and ff,
and window voltages of 0.618, 0.855 and 1.092 V at ss and 0.682, 0.945 and
1.208 V at ff, in the runs ``signoff sim signoff/scivane.toml model --corner
tt|ss|ff``.


Phase detector, charge pump and loop filter
===========================================

Phase-frequency detector (pfd)
------------------------------

1.1 Design
~~~~~~~~~~

The pfd block holds two resettable edge-triggered flip-flops built from
transistors. A rising ref edge sets up, a rising fb edge sets dn, and a NOR of
the two set nodes resets both. Each flip-flop is a precharged stage: node ua
is high while ref is low, and the ref edge pulls ub low through a two-device
stack that ua enables. ua then floats high until reset, so a second ref edge
has no effect until both sides have been cleared. Node ub can float for a
whole reference period between edges, so a weak long-channel keeper holds it.

The reset path is the NOR gate itself, the discharge of ua and da and the
recharge of ub and db. This path sets the time that up and dn are both high
(237 ps at tt), and this overlap keeps the pump out of its dead zone. No
separate delay element is used.

The pump's steering switches take both polarities, so each output pair must
switch together. up is driven from ub through an always-on transmission gate
and one inverter, up_b from the state inverter's output uq through one
inverter. The gate stands in for the delay of the state inverter, and a weak
cross-coupled inverter pair between up and up_b pulls the remaining edges
together.

The ref and fb inputs each pass through two equal inverters (0.64/1.26 um,
then 1.26/2.52 um, nfet/pfet), so the flip-flops see equal edges whatever
drives the pins. The divider's fb edge is slower than a buffered reference,
and the equal stages remove that difference. Each pump switch pair is driven
make-before-break, because both switches of a pair sit near threshold where
their gates cross. up and up_b (pfet gates) fall through a 2 um nfet and rise
through a 1 um pfet, and dn and dn_b (nfet gates) rise through a 6 um pfet and
fall through a 0.42 um nfet.

.. code-block:: text

       vdd                    vdd
        |                      |
  rst -|[ 0.84/0.15      ua --|[ 2/0.15              vdd
        |                      |                       |
  ref -|[ 0.84/0.15            +------ ub ------+--- keeper 0.42/0.5 (from uq)
        |                      |                |
        +--- ua          ref -|[ 0.84/0.15      +--[TG 1/0.15]-- ut --[2/1]--+-- up
        |                      |                |                            |
  rst -|[ 0.84/0.15       ua -|[ 0.84/0.15      +--[2/1]-- uq --[2/1]--------+-- up_b
        |                      |                                   (0.42/0.3 cross pair)
       vss                    vss

   dn side   the same with fb, da, db, dq, dt, dn, dn_b
   reset     rst = NOR(ub, db): pfet 2/0.15 in series, nfet 0.65/0.15 in parallel

Inverters are written as pfet/nfet widths at L = 0.15 um. Every internal net
carries an estimated wire load of 0.3 to 3 fF.

1.2 Ports
~~~~~~~~~

The block has the ports listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - ref, fb
     - input
     - reference and divided clock, rising-edge sensitive
   * - up, up_b
     - output
     - pump-up command and its complement, edges aligned
   * - dn, dn_b
     - output
     - pump-down command and its complement, edges aligned

1.3 Measured figures
~~~~~~~~~~~~~~~~~~~~

The revised detector gave the figures below (schematic) in the runs
``signoff sim signoff/scivane.toml pfd --corner tt`` and, once outside CI,
``--corner ss --at temp=-40`` (1.71 V, -40 C), where the bench now starts
every detector reset. The output skew is that of the make-before-break
drive, by design. The pfd bench has not been run at ss or ff. With the pump
at 10 uA the tt run gave 193.9, 1173.8, 289.1 and 71.1 ps and an up share of
0.945, within 0.4 ps of the column below.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss, -40 C
     - Bench name
   * - up and dn both high, zero offset (ps)
     - 193.5
     - 296.0
     - pfd_reset_ps
   * - up width, fb 1 ns behind ref (ps)
     - 1173.4
     - 1275.6
     - pfd_up_ps
   * - dn width, fb 1 ns behind ref (ps)
     - 289.2
     - 421.9
     - pfd_dn_ps
   * - output skew (ps)
     - 71.2
     - 89.5
     - pfd_skew_ps
   * - up share with fb 20% slow
     - 0.945
     - 0.921
     - pfd_fdet_up_share

The figures below are those of the earlier detector, before the input
buffers and the make-before-break drive, and they no longer hold. They came
from the
schematic at the typical corner (tt, 1.8 V) in the run
``signoff sim signoff/scivane.toml pfd --corner tt``. Both clocks
are 50 MHz pulses through two kit inverters (sky130_fd_sc_hd__inv_1) each,
and every detector drives a real pump and filter. Edges are read at half the
supply in the fourth reference cycle. No other corner has been run, so the
150 to 400 ps range of the reset pulse over corners is not yet shown.

.. list-table::
   :header-rows: 1
   :widths: 46 12 10 32

   * - Figure
     - Value
     - Unit
     - Bench name
   * - up and dn both high, zero offset
     - 237.5
     - ps
     - pfd_reset_ps
   * - up width, fb 1 ns behind ref
     - 1216.7
     - ps
     - pfd_up_ps
   * - dn width, fb 1 ns behind ref
     - 209.4
     - ps
     - pfd_dn_ps
   * - worst edge skew, up to up_b and dn to dn_b
     - 5.3
     - ps
     - pfd_skew_ps
   * - net up share with fb at 40 MHz (+1 is all up)
     - 0.96
     -
     - pfd_fdet_up_share
   * - run time
     - 40.9
     - s
     - pfd_cpu_s

The run time is the figure that ngspice 45 reports for ``rusage
totalcputime``, which it labels as elapsed time, for a one-thread run. It
moves with the load on the machine: repeated runs of the same decks gave 38
to 41 s for the pfd bench and 100 to 183 s for the cp bench.

Charge pump (cp)
----------------

2.1 Design
~~~~~~~~~~

The cp block is a current-steering pump with a unity-gain dummy branch. The
bias current ib (10 uA, sourced into the pin) enters a diode-connected nfet.
One copy of that device is the sink, and another feeds a diode-connected pfet
whose copy is the source. Every mirror device is the same unit, so the pump
current is 1:1 with ib and the loop bandwidth keeps its fixed ratio to the ring
current. The mirror devices are 4 um long for matching, flicker noise and
output resistance.

The source is steered by up and up_b between vctrl and a dummy node, and the
sink by dn and dn_b in the same way. While a side is off, its current flows
through the dummy node, so the source and sink never leave saturation. Two
followers in parallel hold the dummy node at vctrl. An nfet-input follower
covers the top of the range and a pfet-input follower the bottom, where the
nfet tail has no headroom. Near either rail only one follower works, and it
must still carry the whole pump current that the dummy branch takes while only
one side is on, so each follower's tail takes two units (20 uA). A 1 pF MIM on
the dummy node sets the dominant pole.

While hold is asserted a follower of vmid (eight units, 80 uA) drives vctrl
and the R-C1 node through 16/0.15 um low-threshold nfet and 32/0.15 um pfet
switches. Its tail is cut while hold is low, so it draws nothing in lock.
vmid comes from a 10 kohm divider, which through the earlier switches held the
hold settling to 2.5 us. Both switches sit near threshold with their sources
at vmid, so they are wide and short, and the nfet is low-threshold for the
slow and cold corner.

.. code-block:: text

              vdd                 vdd
               |                   |
          pg -|[ diode 64/4   pg -|[ source 64/4
               |                   |
               pg                  ps ---------------------+
               |                   |                       |
   ib -|[ 16/4                up_b -|[ 2/0.15        up -|[ 2/0.15
               |                   |                       |
              vss                vctrl ---> followers ---> dmy
                                   |                       |
                             dn -|[ 2/0.15        dn_b -|[ 2/0.15
                                   |                       |
                                   ns ---------------------+
                                   |
   ib --+-- diode 16/4      ib -|[ sink 16/4
        |                          |
       vss                        vss

   followers   vctrl in, dmy out and fed back:
               nfet pair 10/1, pfet mirror 8/1, nfet tail of two units
               pfet pair 16/1, nfet mirror 4/1, pfet tail of two units
               1 pF MIM from dmy to vss
   hold        vmid -- follower (eight units, on only while hold) -- vhb
               vctrl -- TG (nfet lvt 16/0.15, pfet 32/0.15) -- vhb
               vzero -- TG (nfet lvt 16/0.15, pfet 32/0.15) -- vhb
               hold_b from an inverter (pfet 1/0.15, nfet 0.5/0.15)

The steering switches are 2/0.15 um on both sides, so the pfet and nfet carry
about the same channel charge and their charge injection largely cancels.

2.2 Ports
~~~~~~~~~

The block has the ports listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - up, up_b, dn, dn_b
     - input
     - steering commands from the pfd
   * - hold
     - input
     - 1 connects vctrl and vzero to vmid
   * - ib
     - input
     - 10 uA sourced by the bias block
   * - vmid
     - input
     - hold voltage from the bias block
   * - vctrl
     - output
     - pump output, to the filter and the ring bias
   * - vzero
     - inout
     - filter zero node, held with vctrl

2.3 Measured figures
~~~~~~~~~~~~~~~~~~~~

At Icp 10 uA (ib one unit of the bias block) the pump gave the figures below
in the runs ``signoff sim signoff/scivane.toml cp --corner C`` (schematic,
ideal 10 uA sources on ib). The hold and the net charge are measured as in the
tables that follow. The ff run exits 1, because at its 1.89 V supply the
headroom point (vctrl at 1.53 V) lies outside the 0.40 to 1.50 V sweep, and
its other figures are read from the run's log. The ss, -40 C case has not been
run at this current.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Unit
   * - up and down current at vmid
     - 9.954, 10.080
     - 9.991, 10.054
     - 9.942, 10.120
     - uA
   * - up and down current at vl
     - 9.958, 9.981
     - 9.996, 9.977
     - 9.946, 9.989
     - uA
   * - up and down current at vh
     - 9.938, 10.106
     - 9.970, 10.072
     - 9.928, 10.165
     - uA
   * - up and down current at 0.45 V
     - 9.960, 9.880
     - 9.998, 9.899
     - 9.949, 9.853
     - uA
   * - up and down current at 1.35 V
     - 9.911, 10.113
     - 9.914, 10.078
     - 9.912, 10.172
     - uA
   * - up current with 0.36 V from vctrl to vdd
     - 9.888
     - 9.914
     - outside the sweep
     - uA
   * - worst up-down mismatch, vl to vh
     - 1.66
     - 1.01
     - 2.35
     - %
   * - net charge a cycle at vl, vmid, vh (zero offset)
     - -0.137, -0.152, 0.015
     - 0.067, 0.015, 0.016
     - -0.414, -0.376, 0.067
     - fC
   * - dummy node less vctrl, up on, at vl and at vh
     - -66.3, -70.7
     - -71.3, -81.8
     - -57.0, -62.4
     - mV
   * - dummy node less vctrl, down on, at vl and at vh
     - +60.7, +58.4
     - +65.5, +71.4
     - +52.8, +49.6
     - mV
   * - dummy node less vctrl, both off, at vl and at vh
     - +0.2, -6.1
     - +1.0, -5.3
     - -0.1, -6.4
     - mV
   * - leakage onto vctrl at vl and at vh (signed, + into vctrl)
     - +0.0015, -0.0015
     - -0.0536, -0.0564
     - +0.0017, -0.0016
     - nA
   * - hold, filter from vl and vh to within 10 mV of vmid
     - 0.221
     - 0.291
     - 0.177
     - us
   * - hold offset 1.8 us after hold
     - 2.12
     - 1.19
     - 2.57
     - mV
   * - detector and pump power at 50 MHz
     - 71.6
     - 71.7
     - 74.5
     - uW
   * - run time (see 1.3)
     - 86
     - 57
     - 76
     - s

At 20 uA the revised pump gave the figures below (schematic). Each column is one run
of ``signoff sim signoff/scivane.toml cp --corner C``, and the column ss,
-40 C is ``--corner ss --at temp=-40`` at 1.71 V, run once outside CI. The
hold is the later of the two filters' (started at vl and at vh) last exit
from 10 mV about vmid, on either node, after hold rises, and its limit is
0.5 us.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 C
   * - cp_hold_settle_us
     - 0.207
     - 0.295
     - 0.155
     - 0.337
   * - cp_hold_offset_mv (1.8 us after hold)
     - 2.73
     - 1.88
     - 3.05
     - 4.21
   * - cp_qnet_fc at vl, vmid, vh (zero offset)
     - 0.044, 0.051, 0.067
     - 0.338, 0.229, 0.040
     - -0.291, -0.162, 0.195
     - -0.152, -0.096, -0.280
   * - cp_dummy_mv_up_vl, cp_dummy_mv_up_vh
     - -115.0, -92.4
     - -117.6, -107.0
     - -100.9, -78.0
     - -250.0, -104.3
   * - cp_power_uw (detector and pump, 50 MHz)
     - 138.0
     - 129.2
     - 147.5
     - 120.4
   * - cp_cpu_s
     - 89
     - 83
     - 104
     - 87

Before these changes the tt run gave a hold of 2.498 us, a net charge of
0.298, 0.703 and 0.981 fC at vl, vmid and vh, and a dummy offset of -181.5
and -300.7 mV. The net charge was also swept over the driver sizes in a
one-off deck, which the project does not keep, at every corner, and the
chosen drive gave the smallest worst case at vmid over tt, ss, ff and ss at
-40 C.

The figures below are those of the earlier pump, with one-unit followers,
equal switch drive and the hold through transmission gates from vmid, and they
no longer hold. They came from the schematic at the typical corner (tt,
1.8 V) in the run ``signoff sim signoff/scivane.toml cp --corner tt``.
The static
currents come from a DC sweep of vctrl with up or dn held on by kit inverters,
and the charge per cycle from a pfd, driven at zero offset by the same clocks
as its bench, into a pump whose vctrl is held by a voltage source. vmid is
applied through 10 kohm, the bias block's source impedance, and every ib is an
ideal 20 uA source. No other corner and no supply of 1.71 V have been run.

.. list-table::
   :header-rows: 1
   :widths: 46 12 10 32

   * - Figure
     - Value
     - Unit
     - Bench name
   * - up current at vmid
     - 19.80
     - uA
     - cp_iup_ua_vmid
   * - down current at vmid
     - 20.07
     - uA
     - cp_idn_ua_vmid
   * - worst up-down mismatch, vl to vh
     - 1.66
     - %
     - cp_match_pct_max
   * - up and down current at vctrl = 0.45 V
     - 19.81, 19.73
     - uA
     - cp_iup_ua_045, cp_idn_ua_045
   * - up and down current at vctrl = 1.35 V
     - 19.70, 20.11
     - uA
     - cp_iup_ua_135, cp_idn_ua_135
   * - up current with 0.36 V from vctrl to vdd
     - 19.63
     - uA
     - cp_iup_ua_headroom_171
   * - net charge a cycle at zero offset, vctrl at vmid
     - 0.70
     - fC
     - cp_qnet_fc
   * - same, vctrl at vl and at vh
     - 0.30, 0.98
     - fC
     - cp_qnet_fc_vl, cp_qnet_fc_vh
   * - leakage onto vctrl, hold low, both sides off, at vmid
     - 0.0000007
     - nA
     - cp_leak_na
   * - same, at vl and at vh (signed, + into vctrl)
     - +0.0015, -0.0015
     - nA
     - cp_leak_na_signed_vl, cp_leak_na_signed_vh
   * - dummy node less vctrl, both off, at vl and at vh
     - -0.4, -7.1
     - mV
     - cp_dummy_mv_off_vl, cp_dummy_mv_off_vh
   * - dummy node less vctrl, up on, at vl and at vh
     - -181, -301
     - mV
     - cp_dummy_mv_up_vl, cp_dummy_mv_up_vh
   * - dummy node less vctrl, down on, at vl and at vh
     - +153, +243
     - mV
     - cp_dummy_mv_dn_vl, cp_dummy_mv_dn_vh
   * - hold: 60 pF vzero from 0.65 V to within 10 mV of vmid
     - 2.50
     - us
     - cp_hold_settle_us
   * - supply power at vmid, pfd running, ib not included
     - 107
     - uW
     - cp_power_uw
   * - run time (see 1.3)
     - 123
     - s
     - cp_cpu_s

The headroom figure stands in for 1.35 V at a 1.71 V supply. The source sees
only vdd less vctrl, so the bench reads the up current with vctrl 0.36 V under
the 1.8 V supply. The sink and its switch do not see vdd, so 0.45 V is the
same case at either supply. The followers do see the supply, and this figure
does not cover them.

The earlier pump's net charge of 0.70 fC a cycle is worth a static phase
offset of about 35 ps at 20 uA. Its dummy node followed vctrl within 8 mV
whenever both sides were off, and moved by up to 0.3 V with one side held on.

Loop filter (lpf)
-----------------

3.1 Design
~~~~~~~~~~

The lpf block is the series RC with a shunt capacitor of the type-II loop. R
is one ``sky130_fd_pr__res_high_po`` strip, 1.41 um wide and 98.65 um long
(23 kohm), whose length includes the 221 ohm head resistance. It came down
from 24 kohm to hold the widest loop at ff under 4 MHz on the split-tail
ring's gain (model bench, commit 3363af0: 4.036 MHz at N = 8, band 31 at vl). C1 stacks
``sky130_fd_pr__cap_mim_m3_1`` (metal3 to metal4) and
``sky130_fd_pr__cap_mim_m3_2`` (metal4 to metal5, the kit's second MIM) over
the same 16 plates of 24.84 um, about 9,870 um2. The shared metal4 plate is
vzero and the outer plates are vss, so the vzero plate is shielded from the
substrate. C2 is one ``sky130_fd_pr__cap_mim_m3_1`` of 27.24 um with its
metal3 plate on vss.

.. code-block:: text

   vctrl --+-- R 23 kohm (res_high_po 1.41/98.65, body to vss) -+-- vzero
           |                                                     |
          C2 1.5 pF (mim_m3_1 27.24 x 27.24)       C1 40 pF (mim_m3_1 and mim_m3_2,
           |                                        16 x 24.84 x 24.84 each)
          vss                                                   vss

3.2 Ports
~~~~~~~~~

The block has the ports listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Function
   * - vctrl
     - inout
     - control voltage, C2 and one end of R
   * - vzero
     - inout
     - zero node, C1 and the other end of R
   * - vss
     - supply
     - ground, bottom plates and resistor body

3.3 Measured figures
~~~~~~~~~~~~~~~~~~~~

The values below are fitted to the schematic's impedance at the typical corner
in the run ``signoff sim signoff/scivane.toml cp --corner tt``. C2 is the
shunt admittance at 1 GHz, and R and C1 are the rest of the impedance at
100 kHz. C2 includes the 20 fF wire estimate and the resistor's parasitic
capacitance at its vctrl end. The model bench's filter deck gives the values
of the table below at each corner (``signoff sim signoff/scivane.toml model
--corner C``).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 10 24

   * - Figure
     - tt (cp)
     - ss (model)
     - ff (model)
     - Unit
     - Bench name
   * - R
     - 24.00
     - 28.76
     - 20.04
     - kohm
     - lpf_r_kohm
   * - C1
     - 40.01
     - 44.94
     - 35.34
     - pF
     - lpf_c1_pf
   * - C2
     - 1.528
     - 1.714
     - 1.352
     - pF
     - lpf_c2_pf

The earlier filter (R 16 kohm on a strip 68.3 um long, C1 60 pF on plates of
30.47 um) read 16.01 kohm, 60.04 pF and 1.526 pF at tt.

Open items
----------

The following is not yet shown for these blocks.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - State
   * - detector at ss and ff
     - the pfd bench has been run at tt and at ss, 1.71 V and -40 C only
   * - mismatch samples
     - none run

Ring oscillator and its bias
============================

The oscillator is a three-stage differential ring (``ring``) biased by
``ringbias``. Its frequency is f = I / (k Vsw C), where I is the tail current
of a stage, Vsw the swing that the replica bias holds and C the node load. A
relative noise on I or on Vsw is the same relative noise on the frequency, so
the bias is built to be quiet as well as supply-proof. Each tail is split
into a fixed part on ``vbf``, a gate filtered to vss, and a control part on
``vbn`` from the V-to-I. Every standing current the frequency depends on (the
fixed tails, the swing reference and the V-to-I's sinks) hangs on ``vbf``, and
the fold current that feeds ``vbn`` comes from a filtered copy of the bias
block's mirror gate. The band and fine arrays (``ringcore``) change C.

Every figure in this section is from the schematic with junction areas and
estimated wire loads, and each names its run, ``signoff sim
signoff/scivane.toml BENCH --corner C`` on commit 66fa322 unless another
is named. Noise figures are model estimates.

Delay cell
----------

Each stage is an NMOS pair with PMOS triode loads (gate ``vbp``) and a
cascoded NMOS tail. A cross-coupled NMOS pair on its own tail takes a quarter
of the stage current and adds a negative conductance, so the stage gains more
than 3 and switches further at speed. Fully switched, the cross pair carries
no current from the high side, and the replica's on side sees the whole tail
current.

::

        vdd ----+-------------------------+
                |                         |
        vbp --[M5]                       [M6]-- vbp      triode loads
                |                         |
        outn ---+----+               +----+--- outp
                |     \             /     |
        inp ---[M1]    [M3]-x-[M4]        [M2]--- inn
                |                            |
                +-- tail       tailx --------+
                     |           |
        vbc -------[M9]        [M10]-------- vbc     cascodes
                     |           |
                   tailc       tailxc
                   |    |      |    |
        vbf ----[M7]  [M7c]  [M8]  [M8c]---- vbn     fixed and control tails
                   |    |      |    |
        vss -------+----+------+----+

Each tail has a fixed part on ``vbf`` (15 of the stage's 24 units, about
60% of the current at vmid) and a control part on ``vbn`` (9 units), which
carries the whole tuning range. The frequency follows the tail current only
as about I^0.7, so the control part must move the stage current by about 28%
over the window; at the 70% of the plan it would fall to 7% of itself at vl.
The sizes and their reasons are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 32 54

   * - Device
     - Size (W/L um, fingers)
     - Reason
   * - M1, M2
     - nfet lvt 18/0.15, 4
     - gm/Id sets the gain; the gate is most of the fixed node load
   * - M3, M4
     - nfet lvt 6/0.15, 2
     - cross pair on 6 of the 24 units
   * - M5, M6
     - pfet 25.2/0.15, 9 x 2.8 um
     - vbp at least 0.25 V at vh at ss, 1.71 V, -40 C; the replica load is
       three fingers
   * - M7, M8
     - nfet 176/4 and 64/4, 11 and 4 units of 16/4
     - fixed tails: long for flicker noise, Vdsat near 0.28 V for thermal
       noise
   * - M7c, M8c
     - nfet 26.25/1.5 and 7.5/1.5, 7 and 2 units of 3.75/1.5
     - control tails: short, because their gate load on vbn sets the Kvco
       pole
   * - M9, M10
     - nfet 54/0.15 and 18/0.15
     - tail cascodes, against the tails' output resistance under the
       vdd-referenced common mode
   * - cascode gate
     - pfet 0.42/0.5, nfet diode 0.42/8, 0.97 Mohm, 0.5 pF
     - vbc near 1.45 V, local to the stage

Each output net carries a 10 fF wire estimate.

Ring bias
---------

``ringbias`` holds the filtered reference, the V-to-I, the control gate
``vbn``, the swing reference and the replica loop that sets ``vbp``.

* Filtered reference. ib_swing (50 uA) flows into one fixed unit as a diode,
  and 100 kohm into ``vbf``, whose load is about 24 pF (the fixed tails'
  gates, the sinks and a 2 pF MIM), sets a corner of 0.15 to 0.16 MHz at tt,
  ss and ff (an ac run of the ring bias with the ring core, which the project
  does not keep), under a
  tenth of the lowest loop bandwidth. A native NMOS shorts the resistor while
  a power-on node (3.9 pF from vdd, 4 Mohm to vss) stands high.
* V-to-I. Native NMOS inputs (120/0.9 um, Vgs near 0.15 V) on 150 uA sinks
  (48/4 um on vbf), with Rdeg of res_high_po 0.69 by 2.2 um, set from the
  measured gain. The vctrl side drains into vdd, and
  the vmid side (vmid through 215 kohm and 8 pF) takes I0 - dI from vbn.
* Control gate. ib_ring (300 uA from bias, filtered there) less the V-to-I's
  current flows into the vbn diode (three units of 7.5/3 um, cascoded), about
  150 uA at vmid. Each stage has nine control units and the replica three.
* Swing reference. A sink on vbf (two 32/4 um in series) into R3 from vdd,
  with 4 pF from vref to vdd. Vsw is 0.666 V at tt (replica bench).
* Replica and amplifier. The replica is a third of a stage at the ring's own
  lengths: three load fingers, 8/0.15 um of on device with its gate at vdd,
  and a third of the stage's fixed and control tails and cascodes. A
  current-mirror OTA (36/1 um input pair, 25 uA a side) drives vbp so that
  the replica's low level equals vref. 5 pF from vbp to vdd, in series with
  about 0.4 kohm of generic poly (an estimate from its sheet resistance) for
  a zero near 80 MHz, is the loop's dominant pole.

The bias block's ib_ring output, 30 units, takes its mirror gate through
0.97 Mohm with 1.6 pF to vdd (corner near 0.1 MHz), with a native bypass at
power-up. Without it the bias reference's noise reached vbn unfiltered and
gave 17.2 of the 23.6 ps of the ring bias's part at tt on the first split-tail
design.

Replica range
-------------

The ``replica`` bench runs operating points of the bias block, ring bias and
a three-stage ring with vctrl at vl, vmid and vh, at the corner and, at ss and
ff, also at its crossing (ss at 1.71 V and -40 C, ff at 1.71 V and 125 C). It
prints the lowest load gate voltage, the largest replica error and the
smallest margin of any bias sink above its saturation voltage, and three
rows of the project's configuration hold them.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - ss (with 1.71 V, -40 C)
     - ff (with 1.71 V, 125 C)
     - Row
   * - vbp_min_v
     - 0.471
     - 0.279
     - 0.467
     - at least 0.25 V
   * - replica_error_max_mv
     - 2.16
     - 4.74
     - 2.40
     - at most 20 mV
   * - sink_margin_min_mv
     - 133.9
     - 89.6
     - 68.3
     - at least 50 mV

At ss the lowest vbp is set at 1.71 V and -40 C with vctrl at vh, and the
replica error there too. The smallest sink margin is the amplifier's tail at
tt and at ff, 1.71 V, 125 C, and the vbn diode at ss, each with vctrl at vh. The bench takes about 2 s of CPU a corner.

Start-up and step response
--------------------------

The ``bias`` bench starts a second bias block from a 1 us supply ramp and
feeds a ring bias and three held stages from it. The times below run from
the end of the ramp until vbf, vbn and vbp stay within 1 mV of their final
values and the stage's vbc within 5 mV. The sequencer's bias wait is about
5 us. Its cascode-gate copy starts every vbc at 0 V with vbp at the supply.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - us after the ramp
     - tt
     - ss
     - ff
     - ss, 1.71 V, -40 C
   * - vbf, 1 mV
     - 2.40
     - 3.52
     - 2.13
     - 3.37
   * - vbn, 1 mV
     - 2.90
     - 4.14
     - 1.97
     - 3.68
   * - vbp, 1 mV
     - 2.92
     - 4.09
     - 2.03
     - 3.63
   * - stage vbc, 5 mV
     - 2.41
     - 3.26
     - 1.72
     - 3.14
   * - vbc from 0 V, 90%
     - 0.41
     - 0.56
     - 0.28
     - 0.57
   * - vbc from 0 V, 5 mV
     - 13.23
     - 11.32
     - 13.10
     - 14.92

The bias rows come from the netlists of commit 333a7ec, whose power-on nodes
hold the same 15 us time constant with 4 Mohm and 3.9 pF. Started from 0 V
with vbp at the supply, the stages' cascode gates reach 90% within 0.6 us but
take 11 to 15 us to come within 5 mV, because their 0.42/8 um diodes carry
about 1 uA; a cascode gate a few millivolts off moves no tail current that
the benches can see.

The ``kvco_step`` bench steps vctrl by 50 mV in band 8 and reads the Kvco
pole from the Elmore delay of the frequency's response, and the replica
loop's gain from an ac run.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss
     - ff
     - ss, 1.71 V, -40 C
   * - kvco_step_f_mhz (band 8, vmid)
     - 746.7
     - 616.0
     - 920.6
     - 654.9
   * - kvco_pole_mhz (vmid)
     - 26.20
     - 21.80
     - 26.79
     - 30.86
   * - kvco_pole_vl_mhz (vl)
     - 24.74
     - 21.43
     - 24.93
     - 28.60
   * - replica_bw_mhz (vmid)
     - 104.8
     - 105.8
     - 66.1
     - 185.9
   * - replica_pm_deg (vmid)
     - 89.1
     - 82.3
     - 86.8
     - 63.8
   * - replica_bw_vl_mhz (vl)
     - 110.3
     - 113.7
     - 70.6
     - 182.1
   * - replica_pm_vl_deg (vl)
     - 83.4
     - 75.2
     - 82.4
     - 60.9
   * - kvco_step_rel_per_v (vmid)
     - 0.740
     - 0.592
     - 0.936
     - 0.727
   * - kvco_step_rel_vl_per_v (vl)
     - 0.938
     - 0.713
     - 1.237
     - 0.940

Noise of the ring bias
----------------------

The model bench keeps each device's part of the ring bias's noise, shaped by
the loop as the whole is (``noise_by_device.csv`` in its run folder). The
largest parts at tt are listed below (model estimate, commit 66fa322).

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 16 28

   * - Device
     - ps rms
     - share
     - of it flicker (ps)
     - Role
   * - xrbias.xm14c
     - 4.98
     - 20.6%
     - 4.40
     - replica control tail
   * - xrbias.xm12
     - 4.54
     - 17.2%
     - 3.63
     - replica load
   * - xrbias.xm14
     - 4.33
     - 15.6%
     - 2.46
     - replica fixed tail
   * - xrbias.xm8
     - 3.08
     - 7.9%
     - 2.25
     - vbn diode
   * - xbias.xmring
     - 2.66
     - 5.9%
     - 0.59
     - ib_ring mirror (bias)
   * - xrbias.xm10
     - 2.64
     - 5.8%
     - 1.34
     - swing sink, upper
   * - xrbias.xm5
     - 2.50
     - 5.2%
     - 1.44
     - V-to-I sink, vmid side
   * - xrbias.xm10b
     - 2.27
     - 4.3%
     - 0.55
     - swing sink, lower
   * - xcell.xm5
     - 1.68
     - 2.4%
     - 0.76
     - stage load
   * - xcell.xm6
     - 1.68
     - 2.4%
     - 0.76
     - stage load

The replica's tails and load set about half of the part. A noise on the
replica's current moves vbp and so the load of every stage alike, and the
replica keeps the ring's own device lengths, so only its size, a third of a
stage, limits it.

Ring and ring core
------------------

``ring`` connects three cells with the crossed return from the third stage.
``ringcore`` adds ``coarsearray`` and ``finearray`` on the three node pairs.
Its ports are vdd, vss, vbf, vbn, vbp, c0 to c4, f0 to f11, fast and the six
ring nodes. It is the drawn block (section Ring core layout): sign-off
simulates its extracted netlist, and its schematic, which carries no wire
loads or bottom-plate estimates any more, is what LVS matches.

The ``ring`` bench runs ``ringbias`` and ``ringcore`` in band 8 with the fine
array at mid code, loads o3p and o3n with ``d2s``, and holds vctrl at vl,
vmid and vh for 40 ns each. The bias currents are the bench's own ideal
sources, at their nominal values. The table below is from the schematic
before the core was drawn, with a bottom-plate estimate of 0.2 of a unit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - ring_f_vl_mhz
     - 602.2
     - 522.8
     - 685.2
   * - ring_f_vmid_mhz
     - 744.8
     - 612.9
     - 919.3
   * - ring_f_vh_mhz
     - 873.6
     - 697.9
     - 1118.7
   * - ring_kvco_rel_per_v
     - 0.729
     - 0.602
     - 0.898
   * - ring_swing_v (o3p pp at vmid)
     - 0.311
     - 0.319
     - 0.287
   * - ring_stage_gain (smallest of vl, vmid, vh)
     - 3.59
     - 3.23
     - 3.61
   * - ring_share_vmid_mw
     - 8.28
     - 7.84
     - 8.67
   * - ring_share_vh_mw
     - 9.88
     - 9.06
     - 10.67

The ring's share of the power budget, ring bias and ring core with the two
bias currents that feed the ring bias, is 8.28 mW at vmid and
9.88 mW at vh at tt, against 6.5 and 7.2 mW in the budget. The whole
loop draws 10.5029 mW at 800 MHz at tt (section Closed transistor
loop), within the 12 mW row.

The swing at 800 MHz, single-ended peak to peak at o3p, is the ``psr``
bench's ``swing_v``: 0.311, 0.256, 0.363 V at tt, ss and ff. The earlier ring core and
bias, and the attempts that led here, are in the failure notes.

Capacitor arrays
================

The ring is tuned in bands by two arrays of one switched MIM cell, ``capunit``.
The coarse array (``coarsearray``) puts 1, 2, 4, 8 and 16 units on each of the
three node pairs for code bits c0 to c4. The fine array (``finearray``) holds
12 units, unit i on pair (i mod 3) + 1, so that one fine step is a third of a
coarse unit step. A code bit at 1 switches its units on, which adds
capacitance and lowers the frequency.

Every figure in this section is from the schematic before the core was
drawn, made by the command named beside it, with the bottom-plate estimate
``pbot`` that the unit then carried. The drawn unit's bottom plate is given
in section SKY130 adaptation. CPU times were taken while five to eight other
simulations shared the machine.

Unit cell
---------

Each node of a pair carries a MIM capacitor (``sky130_fd_pr__cap_mim_m3_1``,
4.1 um square, 36.1 fF nominal) whose top plate is on the ring node and whose
bottom plate goes through an NMOS switch (3/0.15 um, two fingers with a shared
drain) to VSS. An NMOS follower from VDD (0.42/0.15 um), gated by the
enable's complement (``enb``), lifts an off bottom plate toward VDD less a
threshold, so the switch junction never forward-biases. The coarse array
takes ``enb`` from the first inverter of each bit's driver, and each fine
driver from an inverter on the switch gate that flips near 0.6 V (section
Fine array drivers and the hold bypass). The
kit's MIM model has no bottom-plate parasitic, so the cell adds ``pbot`` times
the unit from each bottom plate to VSS, an estimate within the 0.05 to 0.2 of
the unit that "Lecture 130: Voltage-Controlled Oscillators" (section
Capacitor Errors, Parasitics) gives. The arrays pass ``pbot`` down (default
0.2).

An off unit keeps q = (p + j)/(1 + p + j) of its capacitance, where p is the
bottom-plate fraction and j the share that the off switch's drain, its overlap
and the keeper's channel add. The on unit's quality factor is set by the
switch's on-resistance. The table below gives both for the chosen 3 um switch
and for a 4 um switch, from the ``finecap`` bench (the unit at 1 GHz and
1.3 GHz, ``wsw`` altered to 4 for the last three columns). The series
resistance is 1/(2 pi f C Q) at 1.3 GHz. The rows marked 33.6 fF are from the
runs before the last unit change, on a unit of 3.95 um. Every row was made
with the earlier PMOS keeper (0.42/1 um, gated by the enable), and the
off-unit columns do not hold for the follower.

.. list-table::
   :header-rows: 1
   :widths: 10 8 10 9 10 9 9 9 12 10

   * - Unit
     - Corner
     - Cu on, 1 GHz (fF)
     - Q on, 1.3 GHz
     - series R (ohm)
     - q, pbot 0.2
     - q, pbot 0.05
     - Q on, 4 um
     - series R, 4 um (ohm)
     - q, 4 um, pbot 0.2
   * - 36.1 fF
     - ff
     - 30.68
     - 21.9
     - 182
     - 0.272
     - 0.167
     - 29.5
     - 135
     - 0.279
   * - 33.6 fF
     - tt
     - 33.48
     - 13.8
     - 264
     - 0.242
     - 0.145
     - 18.7
     - 195
     - 0.249
   * - 33.6 fF
     - ss
     - 38.74
     - 7.7
     - 411
     - 0.214
     - 0.124
     - 10.5
     - 302
     - 0.220
   * - 33.6 fF
     - ff
     - 28.51
     - 23.6
     - 182
     - 0.278
     - 0.176
     - 31.7
     - 136
     - 0.286

The runs are ``signoff sim signoff/scivane.toml finecap --corner ff`` on the
36.1 fF cell (finecap_cpu_s 156) and the same command at tt, ss and ff on the
33.6 fF cell (finecap_cpu_s 124, 128 and 125). The final cell has not been run
at tt and ss.

The 3 um switch is kept. A 4 um switch lifts the on unit's Q at ss above 10,
but it raises q at every corner, which costs the highest band about 1% at ss.
In design-time admittance runs that no bench keeps it also narrowed the fine
unit's gate window at ff from 0.71-0.85 V to 0.68-0.80 V, which the fine
driver's 1 us at ff cannot spare. A Q of 7 to 8 at ss is enough here, because
the ring's own triode loads are far lossier than the unit's switch.

The earlier PMOS keeper, with its channel on, put about 60 kohm on every off
plate, close to the plate's own impedance at the ring frequency, which is the
value of most loss. An off unit's Q at 1.3 GHz was 1 to 6, and at pbot 0.05
band 0 did not start at ss. The follower lifts the plate to about 0.9 V
within 5 ns at ss and then lets it creep toward VDD less a threshold. It
catches only the plate's low points, so with the ring running it rests in
weak inversion at megohms. Its source adds only an overlap and a junction to
the plate, and with ``enb`` low it is off, so a unit draws under 0.2 nA in
either state. The table below compares the two keepers at 1 GHz (q, j) and
1.3 GHz (Q of the off unit), from an AC deck of the unit alone with the ring
node at VDD - 0.2 V (not kept as a bench).

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 12 12 12 14 14

   * - Corner
     - Keeper
     - q, pbot 0.2
     - q, pbot 0.05
     - j, pbot 0.2
     - Q off, 1.3 GHz
     - Plate at rest (V)
     - Unit current (nA)
   * - tt
     - PMOS 0.42/1
     - 0.237
     - 0.138
     - 0.110
     - 2 to 4
     - 1.80
     - 0.01
   * - tt
     - follower
     - 0.206
     - 0.098
     - 0.059
     - 5800 to 15700
     - 1.37
     - 0.01
   * - ss
     - PMOS 0.42/1
     - 0.211
     - 0.119
     - 0.067
     - 3 to 6
     - 1.71
     - 0.13
   * - ss
     - follower
     - 0.186
     - 0.089
     - 0.029
     - 4000 to 10300
     - 1.24
     - 0.13
   * - ff
     - PMOS 0.42/1
     - 0.265
     - 0.159
     - 0.161
     - 1 to 3
     - 1.89
     - 0.01
   * - ff
     - follower
     - 0.230
     - 0.109
     - 0.099
     - 7000 to 19700
     - 1.42
     - 0.01

Without the keepers' loss the ring swings wider and runs slower in every
band. In the ``ring`` bench (band 8) vmid fell from 763.6 to 669.7 MHz at tt
and vl from 523.5 to 456.9 MHz at ss, and the swing rose from 0.20 to 0.29 V
at tt. The PMOS keeper also made the off units' capacitance follow VDD through
its Vsg (about 126 MHz/V of vector in an earlier experiment deck, estimate).
The follower's resistance does not follow VDD that way, but the ``psr`` bench
has not been run on it.

With the follower, ``signoff sim signoff/scivane.toml osc`` gives 184.62 MHz,
926.9 MHz and 61.18% at ss and 261.01 MHz, 1219.3 MHz and 62.97% at tt
(range_low, range_high, band_overlap). The table in section Oscillator bench
is from the PMOS keeper. The highest band at tt is now under the 1.33 GHz of
the typical schematic span, which leaves less margin for extraction at ss.

Coarse array
------------

Each code bit drives its enable line (``en``) through two inverters. The
first drives ``cb``, which carries the units' keeper gates, about 1 fF a unit,
and the second the switch gates. As drawn, the two lines of a bit run side by
side across every row of its units, and most of their load is wire: bit 4's
``cb`` line carries 856.9 fF and its ``en`` line 773.6 fF, of which 369 fF lies
between the two. A first stage at the minimum size let ``cb4`` fall in about
8 ns, and the ring ran erratically for 15 ns after a band step (section "The
ring core drawn: failures and fixes" of the failures document), so the first
stage's NMOS of bits 2 to 4 is sized for the drawn line and ``en`` rises
within about 2 ns. Its PMOS stays at 0.84 um: ``cb`` rises over several ns,
and the followers on ``cb`` lift the plates of a bit that switches off at
that pace. With a 4 um PMOS the plates of all 31 units rose within about a
nanosecond and the ring stopped for 10 ns at ss after a step from band 31 to
band 0; at 0.84 um it runs through the same step and reaches its new period
within 13 ns. Bit 4's code input is about 5 fF (2.84 um of gate, an estimate).

=====  ===========  ==============  ==============  ======================
Bit    Units, all   First stage     Output stage    ``cb`` / ``en`` line,
       pairs        NMOS / PMOS W   NMOS / PMOS W   extracted (fF)
                    (um, L 0.15)    (um, L 0.15)
=====  ===========  ==============  ==============  ======================
c0     3            0.42 / 0.84     0.42 / 0.84     85.2 / 90.1
c1     6            0.42 / 0.84     0.42 / 0.84     148.1 / 136.8
c2     12           0.84 / 0.84     1 / 2           250.8 / 229.2
c3     24           1 / 0.84        2 / 4           453.7 / 412.1
c4     48           2 / 0.84        4 / 8           856.9 / 773.6
=====  ===========  ==============  ==============  ======================

Line loads from ``signoff extract signoff/ringcore.toml ringcore`` on commit
0f34d62, each the sum of the extracted capacitances on the net. Scratch decks
on the extracted core of c416473, taken from the benches' own decks: the
duty deck at tt (nominal sample, band 5 to 25 at 15 ns) settles to a 2.647 ns
period by 26 ns and then lengthens by 2.6% over the next 14 ns, as the
plates of bit 2 creep; the osc bench's fine-code deck at ss (band 31 to 0
at 22.2 ns, fine code 0, vmid) passes 3.69, 2.62, 2.13 and 1.57 ns periods
and runs at 0.82 ns from 35 ns.

The schematic carries no wire loads: the benches simulate the extracted
core, where each ring node carries 167 to 182 fF of drawn wiring (section
Ring core layout).

Fine array drivers and the hold bypass
--------------------------------------

A fine unit's capacitance changes only while its switch gate crosses a narrow
window, 0.70 to 0.91 V at tt, 0.68 to 0.98 V at ss and 0.71 to 0.86 V at ff,
seen at 1 GHz. Each of the twelve units has its own driver (``finedriver``),
shaped so that the capacitance, not the gate, takes at least 1 us from 10 to
90% of its change, and so that the change reaches 90% within 3 us of the code
edge at every corner.

The unit's keeper gate comes from an inverter on the switch gate (NMOS
0.84/0.15 um, PMOS 0.42/4 um) that flips at 0.56 to 0.62 V, below every
corner's window, so the follower is on only while the switch is off. Gated by
the code's own complement, the follower would source 60 to 180 uA into the
fading switch and lift the window's foot by 50 to 90 mV in the falling
direction. With the inverter the window at 1 GHz is 0.68 to 0.91 V at tt,
0.66 to 0.99 V at ss and 0.69 to 0.87 V at ff, and a unit draws at most 2.3 uA
while its gate ramps (AC deck of one unit and the inverter, not kept as a
bench).

The driver splits its output into a pull-up PMOS (node u) and a pull-down
NMOS (node w). A MIM capacitor from each of u and w to the gate kicks the gate
on its own edge only, because the other node floats and follows the gate. The
gate then ramps through the window along a path of a diode and an xhigh-poly
resistor. A plain RC cannot do this at every corner. The poly and MIM make it
1.7 times slower at ss than at ff (both follow the corner's sheet value, and
ngspice gave the xhigh poly no temperature change), while the window is about
twice as wide at ss. Three parts take up the difference. The diode in each
path drops more when cold, which slows the gate at ff. The hold capacitor is a
PMOS gate (W 20, L 10 um, gate on the switch gate, body at VDD), which holds
less charge when hot, so the rising kick lands higher at ss (0.67 V) than at
ff (0.60 V). The falling kick lands near where the PMOS inverts, 1.06 V at ss
and 1.25 V at ff, above the window in both. A 17 Mohm xhigh-poly resistor
beside each diode path takes the gate to the rail in the end, where the diode
alone would leave it a few hundred millivolts short and lower the on unit's Q.

The elements of the driver are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Element
     - Value
     - Reason
   * - rising path
     - PMOS diode 10/0.5 um and 0.90 Mohm
     - ramp through the window, slower when cold
   * - falling path
     - NMOS diode 10/0.5 um and 2.2 Mohm
     - as above, falling
   * - final resistors
     - 17 Mohm each (xhigh poly, 2500 um)
     - gate to the rail after the ramp
   * - rising kick
     - 0.81 pF MIM
     - gate to about 0.6 V, below the window
   * - falling kick
     - 0.32 pF MIM
     - gate to 1.06 to 1.25 V, above the window
   * - hold capacitor
     - PMOS gate 20/10 um (about 1.7 pF inverted)
     - charge falls when hot
   * - bypass switches
     - PMOS 0.84/0.15 from u, NMOS 0.42/0.15 from w
     - gate straight to u or w while fast is high

While ``fast`` is high (the analog top ties it to ``hold``), a PMOS switch from
u and an NMOS switch from w drive the gate directly, so a fine move settles in
under 0.05 us. One inverter in ``finearray`` makes ``fastb`` for all twelve
drivers. A static code draws no current, because each path ends on the rail
that its own side drives.

Fine driver figures
-------------------

The ``finecap`` bench holds each measured node at 1.5 V with a 20 mV, 1 GHz
sine through a 0 V sense source and reads the capacitance from the in-phase
current through two 5 ns low-pass poles, checked on a known 30 fF capacitor
(within 2%). One unit steps on and one off at 0.2 us through kit inverters,
once with the bypass off and once with it on. The runs are
``signoff sim signoff/scivane.toml finecap --corner tt|ss|ff``.

The table below gives the final driver (36.1 fF unit, two-switch bypass) at
ff, and the same driver on the 33.6 fF unit with the first, four-transistor
bypass at tt, ss and ff. The slow paths were the same. The final cell has not
been run at tt and ss, and its larger unit moved the ff figures by under 6%.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 16

   * - Figure
     - ff, final
     - tt, 33.6 fF
     - ss, 33.6 fF
     - ff, 33.6 fF
     - Limit
   * - slow drive, 10-90% of the change, rising (us)
     - 1.09
     - 1.58
     - 2.32
     - 1.04
     - at least 1
   * - slow drive, 10-90% of the change, falling (us)
     - 1.07
     - 1.48
     - 2.18
     - 1.05
     - at least 1
   * - slow drive, code edge to 90%, rising (us)
     - 1.93
     - 2.21
     - 2.53
     - 1.86
     - at most 3
   * - slow drive, code edge to 90%, falling (us)
     - 2.26
     - 2.41
     - 2.63
     - 2.28
     - at most 3
   * - bypass on, code edge to 90%, rising (us)
     - 0.043
     - 0.041
     - 0.045
     - 0.041
     - at most 0.3
   * - bypass on, code edge to 90%, falling (us)
     - 0.035
     - 0.034
     - 0.036
     - 0.033
     - at most 0.3
   * - gate after the rising kick (V)
     - 0.599
     - 0.623
     - 0.669
     - 0.599
     - below the window
   * - gate after the falling kick (V)
     - 1.252
     - 1.136
     - 1.056
     - 1.251
     - above the window
   * - 30 fF probe check in transient (fF)
     - 30.16
     - 30.16
     - 30.16
     - 30.16
     - within 2%

With the first plain-RC driver on the 30 fF unit the same bench gave 3.98 us
(rising) and 2.57 us (falling) from code edge to 90% at ss, and with the RC
shortened for ss, 0.90 and 0.94 us from 10 to 90% at ff.

Oscillator bench
================

The ``osc`` bench (``benches/osc.py``, a command bench) replaces the
``tuning`` bench in CI, and the tuning sweep stays a make target. It runs
bias, ringbias and the ring core loaded as in the loop: d2s on o3p and o3n,
div2 and cgate on ck, and 200 fF on clk_out. Band codes come from sources
through kit inverters, the fine array sits at mid code with ``fast`` low, and
vctrl is a source held at vl, vmid or vh (0.65, 0.90 and 1.15 V at
1.8 V, ratiometric to the supply as the bias block makes them).

Each band and level runs in its own deck from its own operating point: 96
decks for the 32 bands at vl, vmid and vh, and four for bands 31 and 0 at vmid
with the fine code at 0 and at 12. One operating point at band 16 and vmid,
found first, is given to every deck as a ``.nodeset``, so each deck's search
starts near its answer (about 13 s of CPU a deck at tt with it, 15 s
without). In that operating point the units switched off already sit where
their keepers hold them. The ring starts from a kick on o1p and o1n, and the
d2s pair outputs are held by ``.ic`` at their mean, so its coupling
capacitors start charged as in the running ring. The window starts three
estimated periods after the start, and at least 3.5 ns (clk_out's first edge
comes at 2.1 ns at tt and 2.6 ns at ff), and holds one whole period; the time
step is a twentieth of the estimated period. From the operating point the
ring is within 0.15% of its period after two periods. The former bench
stepped the bands within a run, and after a step the plates of the units
switched off rose for 15 ns and more (failures document).

The frequency of each point is taken from the rising zero crossings of
o3p - o3n over one whole period, and clk_out must give the same frequency
within 3% over the same window, so a buffer that drops or adds edges fails the
bench. A window that holds too few edges, or in which the period just before
it and the one in it differ by more than 1.5% (not settled), is run once more
with a window twice as long and a start three times as late; the bench fails
when that run fails too, or when any ngspice run or measurement fails. It
writes ``osc.csv`` (every point) and ``osc_bands.csv`` (each band's
frequencies, relative gain (f_vh - f_vl)/f_vmid/(vh - vl), gain in MHz/V, and
the fine step (f12/f0)^(1/12) - 1 at bands 0 and 31) in its run folder. It
prints the figures of architecture section 8 with the gain range, the fine
steps, the largest settling drift, the time points of all runs and its CPU
time. The figure code has known-answer tests in ``tests/test_osc.py``.

At a twentieth of a period the time step reads the frequency slightly low:
band 0 read 0.7% higher at 50 steps a cycle on the schematic core (scratch
run), so the highest frequency errs on the safe side.

The figures below are from the extracted ring core in the clean-clone CI run
of commit ffe1072 (the run of commit 77073c9 gave the same figures but cpu_s, 1131, 1132 and 2041 s). No point
needed its second run at any corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - osc.f_low_mhz (band 31 at vl)
     - 252.39
     - 192.86
     - 314.09
     - at most 400
   * - osc.f_high_mhz (band 0 at vh)
     - 1221.33
     - 961.06
     - 1533.81
     - at least 800
   * - osc.overlap_min_pct
     - 78.32
     - 74.52
     - 83.09
     - at least 10
   * - relative gain over the bands (/V)
     - 0.703 to 0.746
     - 0.670 to 0.696
     - 0.795 to 0.865
     - 0.6 planned
   * - fine step at band 0 and band 31 (%)
     - -2.319, -0.758
     - -2.489, -0.786
     - -2.113, -0.728
     - a third of the coarse step
   * - largest settling drift (%)
     - 0.192
     - 0.311
     - 0.229
     - under 1.5
   * - time points of all runs
     - 15,623
     - 16,146
     - 18,084
     -
   * - cpu_s (under the sign-off run's load)
     - 1042
     - 1043
     - 1866
     - aim 360, at most 480

The bench is over its CPU aim (``signoff/pending``, osc_cpu): most of each
deck's CPU is its operating point, and at ff each deck takes about twice the
CPU of tt. The former bench, with band steps within a run and its retries,
took 2425 to 3635 s a corner on the extracted core.

Supply rejection bench
======================

The ``psr`` bench (``benches/psr.py``, a command bench) runs bias, ringbias,
the ring core, d2s, cgate, div2 and divn as the analog top wires them, with
the top's wire loads, clk_out into 200 fF, and the pump's and comparator's
bias inputs into diodes of their own size. vctrl carries the loop filter
alone; the charge pump and the window comparator, which the analog top also
connects to vctrl, are left off, and their supply coupling is not in these
figures. It works in the steps below.

1. Band. One run at vmid steps the band code through bands 0, 4, 8, 12 and
   16 (12 ns each, so the slowest holds three ring periods at ss). The node
   load is linear in the code, so the period is interpolated and the band
   nearest 800 MHz is chosen.
2. Control voltage. One run of that band with vctrl at vl, vmid and vh (26 ns
   each, 18 ns to settle, because the Kvco pole sits near 17 MHz) gives the
   vctrl for 800 MHz by a quadratic fit. A band whose window misses 800 MHz
   moves the choice by one band.
3. Trim. One tone period of the ripple deck with a quiet supply, at 50 steps
   a cycle, moves vctrl by its frequency error over the fitted gain. The
   tuning runs read a few cycles after each vctrl step, and at ss they left
   the ripple deck about 1% fast.
4. Tone and quiet runs. The same deck twice, side by side in two ngspice
   processes: once with a 20 mV pp, 25 MHz sine on the supply of every block,
   and once with the sine at zero amplitude. vctrl comes from a quiet source
   through 10 Mohm and the loop filter itself (``lpf``, so vctrl sees the
   filter's impedance at the tone). Both run at 200 time steps a ring cycle
   (6.25 ps) for 25 ns of settling and four tone periods. The sine starts at
   its DC value, so both decks reach the same operating point and part only
   as the tone acts. The quiet run must lie within 1% of 800 MHz, and a first
   miss moves vctrl once and runs both again.

``tie_pp_ps`` is the added error of architecture section 8. The k-th clk_out
rising edge of the tone run (at half the instantaneous supply) less the k-th
of the quiet run, less the least-squares line of that difference, is taken
peak to peak over four tone periods from the end of the settling. The ring's
own drift and the buffer's alternation of successive edges (div2's load on
ck) are the same in both runs and cancel. ``ring_tie_pp_ps`` is the same
figure from the crossings of o3p and o3n, so the ring core is judged on its
own. The quiet run's own errors are printed beside them: its time-interval
error at clk_out and at the ring, its period jitter peak to peak, and the
alternation of successive periods. ``tone_tie_pp_ps`` is the tone run's own
error, which is what the figure meant before the quiet control was added. A
missing or extra edge in either run fails the bench. The timing code is
``scivane/psr.py`` (``added_error``, ``differential_edges``,
``period_jitter``), tested in ``tests/test_psr.py`` with two records that
share a drift and an alternation, one of them modulated by a cosine of known
amplitude, and with missing, extra, garbled and short inputs, which must
fail.

``PSR_TONE_MHZ`` sets another tone frequency for a sweep. ``python3
benches/psr.py --split`` (or ``PSR_SPLIT=1``) runs the tone once more on each
supply domain alone and prints each one's added error against the same quiet
run. Neither is run in CI.

The bench gave the figures below, each from ``signoff sim
signoff/scivane.toml psr --corner C`` on commit 66fa322 (schematic, split-tail
ring core).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - band
     - 7
     - 2
     - 12
   * - vctrl_v
     - 0.9326
     - 0.8464
     - 0.9332
   * - frequency_mhz (quiet run)
     - 800.75
     - 799.68
     - 800.72
   * - drift_mhz (quiet run, across the window)
     - -0.004
     - -0.082
     - -0.493
   * - tie_pp_ps (added, clk_out; limit 25, stretch 15)
     - 5.66
     - 8.41
     - 12.18
   * - ring_tie_pp_ps (added, o3p and o3n)
     - 12.86
     - 14.99
     - 16.61
   * - tone_tie_pp_ps (the tone run's own error)
     - 8.52
     - 13.47
     - 19.19
   * - quiet_tie_pp_ps
     - 3.35
     - 5.72
     - 14.18
   * - quiet_ring_tie_pp_ps
     - 0.43
     - 2.13
     - 12.23
   * - quiet_period_pp_ps
     - 5.91
     - 7.36
     - 5.76
   * - quiet_alternation_ps
     - 2.93
     - 3.59
     - 2.41
   * - swing_v (o3p pp)
     - 0.311
     - 0.256
     - 0.363
   * - vctrl_ripple_mv
     - 0.464
     - 0.397
     - 0.53
   * - vbp_ripple_mv (supply 20 mV pp)
     - 19.57
     - 19.55
     - 19.61
   * - ring_power_mw
     - 7.878
     - 5.771
     - 9.902
   * - cpu_s
     - 1202
     - 1138
     - 1336

The row supply_jitter is met at every corner on this bench, and its 15 ps
stretch too. The
ring's own part (o3p and o3n) is larger than clk_out's at every corner, so the
buffer's delay still moves against it at 25 MHz. The figures that follow in
this section, up to the attempts, are from the earlier ring core. With the tone at 50 MHz (``PSR_TONE_MHZ=50``, 100 steps a cycle, commit
4bad01d) the added error was 5.79 ps at clk_out and 5.63 ps at the ring at tt,
and 9.61 and 10.24 ps at ss. The ring's equivalent gain (an estimate from
pp times pi fm f0 over the tone amplitude) is about 67 MHz/V at 25 MHz and
71 MHz/V at 50 MHz at tt, and 28 and 129 MHz/V at ss. An extracted ring runs
slower with more node capacitance, so these figures must be run again on the
extracted core, on the ring's part as well as on clk_out's.

The tone-removed control also explains the figures of the earlier bench,
which took the tone run's own error: at ss 17.6 ps of its 22.8 ps was the
ring's own drift over the window (quiet run, drift -0.54 MHz), and at tt
about 2.9 ps was the buffer's edge alternation.

The split at tt (``PSR_SPLIT=1``, 100 steps a cycle, commit fec509c) gave the
added error below for the tone on one supply domain at a time, at clk_out and
at the ring. The ring bias alone and the ring core alone each read about
450 ps and nearly cancel, because the load gate follows the ring bias's
supply while the loads sit on the core's, so only their sum is physical.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Tone on
     - clk_out (ps pp)
     - ring (ps pp)
   * - bias
     - 3.22
     - 2.99
   * - ring bias alone
     - 457.83
     - 458.10
   * - ring core alone
     - 449.91
     - 449.88
   * - buffer (d2s, div2, divn, cgate)
     - 10.96
     - 0.02

The buffer alone gives about 69 MHz/V equivalent (estimate), over the
30 MHz/V that the supply budget gives it, and at tt its phase cancels most
of the ring's part at clk_out.

The attempts on supply rejection are listed below. Kvdd is the equivalent
supply sensitivity, from a fit of the edge times to a line and a 25 MHz sine.
Estimate rows come from experiment decks at 50 time steps a cycle over one
tone period, band 8 or 9 at tt, with the earlier arrays and buffer. Bench rows
come from ``signoff sim signoff/scivane.toml psr --corner tt``.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Attempt
     - Change
     - Result
   * - 0
     - none (first-cut design)
     - bench 75.29 ps at tt (68.92 ps with a 40 ns settling window);
       estimate: ring core alone 1,806 MHz/V, ring bias alone 1,458 MHz/V of
       opposite phase, buffer 65 MHz/V, bias 4 MHz/V
   * - 1
     - tails 0.6 um long, width doubled
     - estimate 371 MHz/V for ring core and bias together, no change from
       about 364
   * - 2
     - 2 pF from vbp to vdd, then also the amplifier sink 16/1 um
     - estimate 355 and 360 MHz/V: vbp still followed vdd only to 0.77, so
       the loop, not the decoupling, set it
   * - 3
     - V-to-I folded (no PMOS mirror), 2 pF on vref and on vbp, amplifier
       sink 16/1 um
     - estimate 211 MHz/V, vbn ripple 0.042 to 0.009 V/V, vbp following vdd
       to 0.95
   * - 4
     - attempt 3 with 0.6 um tails; with 3 pF on vbn
     - estimate 247 MHz/V (tail overlap into vbn doubled), 213 MHz/V
   * - 5
     - attempt 3, 4 pF on vref, every tail cascoded with a local gate bias
     - estimate 147.5 MHz/V (the same as with ideal tails); bench 26.62 ps
       at tt (band 9)
   * - 6
     - attempt 5 with a cascoded vref sink
     - AC: vbp followed vdd to 0.961 against 0.975, dropped
   * - 7
     - attempt 5, loads 1.8 um a finger, pair 120/0.5 um, sinks 80/1 um (for
       V3), with the arrays of 33.6 fF and the new d2s and cgate
     - bench 21.13 ps at tt, 23.35 at ss and 13.72 at ff

In the estimate split of attempt 5 (band 9, tt, Kvdd and phase of the edge
error) every block together gave 133.6 MHz/V at 86 degrees, bias, ring bias
and ring core together 132.2 at 58, the bias alone 11.0, the ring bias alone
1,587 at -104, the ring core alone 1,698 at 75 (the load path, which the two
cancel) and the buffer alone 71.8 at 160. With vbp held ideally on vdd the
ring part is 97 MHz/V, so vbp's remaining error (it follows vdd to 0.973) is
worth about 35 MHz/V. With vbp ideal and the ring core alone, 100 MHz/V
remain. Moving the arrays' keepers to a quiet supply turns that vector into
91 MHz/V at -32 degrees, a difference of about 126 MHz/V, so the off units'
keepers are a path of their own. The buffer's 71.8 MHz/V is over its 30 MHz/V
budget, and its phase (160 degrees) partly cancels the ring's (58 degrees) at
tt, which need not hold at other corners or after extraction. These shares
are estimates from those experiment decks. The ``--split`` run above takes
the added error against the quiet run.

Clock buffer and output gate
============================

Every figure in this section is from the schematic (junction areas and
estimated wire loads, nothing extracted). A corner is tt (1.8 V, 27 C), ss
(1.71 V, 125 C, resistors and capacitors high) or ff (1.89 V, -40 C,
resistors and capacitors low). CPU times were taken while other simulations
shared the machine, so they vary by up to a factor of 1.5 between runs of the
same deck.

Clock buffer (d2s)
------------------

1.1 Design
~~~~~~~~~~

The d2s block turns the ring's last node pair (o3p, o3n) into the CMOS clock
ck that feeds div2 and cgate. An NMOS pair (2/0.15 um) with 4.9 kohm poly
loads and a 100 uA tail, a 1:1 copy of ib_buf, amplifies the ring's swing.
Each output is coupled through a 53 fF MIM capacitor into an inverter that a
130 kohm feedback resistor (``res_xhigh_po``) holds at its own trip point, so
the pair's offset never reaches the duty. The two chains end in identical
second inverters joined by a weak cross-coupled pair. Chain b drives ck and
chain a drives an equal dummy, so both second inverters see the same load.

Two changes were made for the ring's real swing, which is 0.16 to 0.30 V at
400 and 800 MHz rather than the 0.55 V of the plan. The feedback resistor was
halved from 260 kohm, so the duty settles within 0.3% about 10 ns after the
ring starts (260 kohm took twice as long, and 65 kohm left the duty wandering
by 0.4%, in one-off decks of the ring core in band 10 at tt, with the earlier
ring bias and arrays). The first and second inverters were doubled in width (first
1.68/3.36 um, second 1.2/2.4 um, NMOS/PMOS), because each first inverter's
trip point sets its chain's duty and its mismatch was the largest term of the
duty spread.

.. code-block:: text

                 vdd                      vdd
                  |                        |
               4.9 kohm                 4.9 kohm
                  |                        |
        amp_n ----+                        +---- amp_p
                  |                        |
     inp ----| 2/0.15                  2/0.15 |---- inn
                  +-----------+------------+
                              |
     ib_buf --+-- diode       tail (100 uA, 1:1 copy)
              |               |
             vss             vss

     amp_p --||-- gate_a --[1.68/3.36]-- edge_a --[1.2/2.4]-- sharp_a --[driver]-- dummy
            53 fF    |______130 kohm______|                    |
                                                      cross-coupled pair
     amp_n --||-- gate_b --[1.68/3.36]-- edge_b --[1.2/2.4]-- sharp_b --[driver]-- ck
            53 fF    |______130 kohm______|

Inverters are given as NMOS/PMOS width in um, all at 0.15 um length.

1.2 Ports
~~~~~~~~~

The ports of d2s are listed below.

========  =========  ===============================================
Port      Direction  Function
========  =========  ===============================================
vdd       supply     1.8 V
vss       supply     ground
inp       input      ring node o3p
inn       input      ring node o3n, complement of inp
ib_buf    input      100 uA sourced into the pin by the bias block
ck        output     CMOS clock, high while inp is above inn
========  =========  ===============================================

1.3 Measured figures
~~~~~~~~~~~~~~~~~~~~

The d2s testbench runs bias, ringbias, the ring and the coarse array, with
the twelve fine units at mid code, into d2s, with div2 and an open cgate on
ck and 200 fF on clk_out as in the loop. It reads the ck duty at 800 and
400 MHz (bands as in the duty bench, but bands 15 and 31 at ff for the runs
below). The same deck drives a second d2s,
loaded by its own div2 and cgate, with sines of the ring's swing in band 0 at
vmid with pbot 0.05 (0.16 V pp at tt, 0.09 V at ss, 0.18 V at ff), centred
0.2 V below vdd behind 500 ohm and stepped every 4 ns from 1.6 to 3.4 GHz.
The toggle limit is the highest step up to which ck rises through 90% and
falls through 10% of vdd once for every input period. The runs are
``signoff sim signoff/scivane.toml d2s --corner tt|ss|ff``.

The d2s figures, from the design with the 33.6 fF array unit, on which the
ring ran 3 to 5% faster than with the 36.1 fF unit, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - ring frequency, high and low window (MHz)
     - 796.7, 399.7
     - 808.3, 396.6
     - 787.7, 416.2
   * - ring swing at o3p, high and low window (V pp)
     - 0.231, 0.304
     - 0.159, 0.225
     - 0.267, 0.303
   * - ck duty, smallest to largest period (%)
     - 49.27 to 50.53
     - 50.25 to 51.75
     - 48.57 to 49.09
   * - toggle limit (GHz)
     - 2.6
     - 1.8
     - 3.2
   * - required toggle, 1.2 times band 0 at vmid (GHz)
     - 2.20
     - 1.66
     - 2.92
   * - d2s supply power at 800 MHz (uW)
     - 474.7
     - 417.7
     - 611.2
   * - ib_buf power, vdd times 100 uA (uW)
     - 180
     - 171
     - 189
   * - input capacitance at 800 MHz, inputs at vdd - 0.2 V (fF)
     - 2.14
     - 2.07
     - 2.21
   * - CPU (s)
     - 82.4
     - 63.4
     - 92.9

The toggle limit is met at every corner against band 0 at vmid. Against
band 0 at vh (2.40, 1.75 and 3.24 GHz) it is met at tt and ss but not at ff,
where the next step (3.4 GHz) failed.

A one-off deck of bias, ringbias, the ring core at band 0 and pbot 0.05,
d2s, div2 and an open cgate (not kept in the project, vctrl at vmid for
14 ns and then at vh, with the 33.6 fF unit) gave the fastest ring
frequencies below. The
requirement is 1.2 times the frequency at vmid, where the band search holds
vctrl, and at least 1.6 GHz.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 24 20

   * - Corner
     - band 0 at vmid
     - band 0 at vh
     - o3p at vmid
     - required toggle
   * - tt
     - 1837 MHz
     - 2001 MHz
     - 1.511 to 1.677 V
     - 2.20 GHz
   * - ss
     - 1384 MHz
     - 1455 MHz
     - 1.462 to 1.552 V
     - 1.66 GHz
   * - ff
     - 2434 MHz
     - 2697 MHz
     - 1.590 to 1.775 V
     - 2.92 GHz

Output clock gate (cgate)
-------------------------

2.1 Design
~~~~~~~~~~

The cgate block holds clk_out low until the enable from the reference domain
is high, and it opens and closes only on whole ck pulses. The enable is
synchronised by two TSPC flip-flops that capture on the falling edge of ck
through a local inverted clock (ckb). Their output then passes a static latch
that is transparent while ck is low, and a NAND2 of the latch output and ck
drives a three-inverter taper into the 200 fF tile load. The synchronised
enable therefore changes just after ck falls, while the latch is open and the
NAND2 is held by ck low, and it is settled long before the latch closes at the
next rising edge. A low rst_n holds both flip-flop outputs at 0 through a PMOS
on the inverted output node and an NMOS in its pull-down stack. The latch takes
the 0 at the next low phase of ck, so a pulse that is already high when reset
arrives is completed and never cut short.

The output taper has a constant fanout of about 3.6 from the first inverter
to the 200 fF tile load (0.84/1.68, 3/6, then 10/20 um), and the NAND2
pull-ups are 1.5 um, so the NAND2's rise-to-fall skew matches that of the
inverters. With the earlier taper (last stage at a fanout of about 9) and
1.0 um pull-ups, clk_out ran 3.7% above ck at ss and 800 MHz. Now clk_out
lies within 0.4% of ck at tt, ss and ff (one-off decks of the ring core with
d2s and cgate, with the earlier ring bias and arrays).

.. code-block:: text

     en --->[TSPC]--->[TSPC]---> sqb --->[latch, open while ck low]---> gated --+
              ^  ^      ^  ^                  ^                                |
            ckb  rst_n ckb rst_n            ck, ckb                  ck --->[NAND2]
                                                                               |
     ck --->[0.6/1.2]---> ckb                         clk_out <---[10/20]<---[3/6]<---[0.84/1.68]

2.2 Ports
~~~~~~~~~

The ports of cgate are listed below.

========  =========  ===============================================
Port      Direction  Function
========  =========  ===============================================
vdd       supply     1.8 V
vss       supply     ground
rst_n     input      asynchronous reset of the synchroniser, active low
ck        input      CMOS clock from d2s
en        input      gate enable, asynchronous to ck
clk_out   output     gated clock, low while en or rst_n is low
========  =========  ===============================================

2.3 Measured figures
~~~~~~~~~~~~~~~~~~~~

The cgate testbench is unchanged. It drives d2s with 0.55 V trapezoids, and
d2s clocks cgate.
The enable comes from a kit inverter, and after one long open window it
toggles 16 times at edges spaced 9.37 periods apart, so the edges fall at
spread phases of ck. One rst_n pulse of 8.3 periods arrives while the gate is
open. The run ``signoff sim signoff/scivane.toml cgate --corner tt`` gave the
figures below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - clk_out duty at 800 and 400 MHz
     - 48.86 %, 49.23 %
   * - runt pulses
     - 0 (75 pulses at 800 MHz, 72 at 400 MHz)
   * - latency from rising en to the first clk_out edge
     - 1.58 to 2.49 ck periods
   * - low while in reset
     - 1
   * - supply power at 800 MHz, 200 fF load, open
     - 802 uW

A runt is any rise of clk_out through 10% of vdd that does not start a pulse
staying above vdd/2 for 40% of a period.

Duty bench
----------

The duty testbench (``benches/duty.sp``, post script
``benches/duty_measure.py``) runs bias, ringbias and the drawn ring core
(extracted in sign-off) into d2s, div2 and an open cgate, with 200 fF on
clk_out, at the bands of the table further below as moved for the extracted
core (800 MHz: band 0, 5 and 10 at ss, tt and ff; 400 MHz: band 15, 25 and
30). It makes two runs, 10 ns at 800 MHz and 18.5 ns at 400 MHz, each from
its own operating point (``alterparam`` and ``reset`` between them, which
keep the sample's mismatch). The operating point is the ring's balanced one,
where the d2s pair outputs sit at the mean at which the running ring holds
them, and a 40 fC pulse into o1p starts the ring; so the d2s coupling starts
settled and no band step falls in a run. The post script takes three clk_out
periods from the first rise after 4 ns (800 MHz) and 6 ns (400 MHz), or from
the window's start when that rise is over a ring period late (dropped
pulses), and judges each span as below. On the nominal sample the windows
read within 0.12% of windows started up to 14 and 20 ns later (scratch runs
of 20 and 30 ns). The former single run with the band step at 15 ns took
about 20% more CPU and read its 400 MHz window in the creep of the plates
switched off (failures document).

The figures over 20 fixed-seed mismatch samples a corner, on the extracted
core in the clean-clone CI run of commit ffe1072 (the run of commit 77073c9
gave the same figures), are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - duty.duty_min_pct, smallest of 20 samples (%)
     - 47.84
     - 49.49
     - 47.10
   * - duty.duty_max_pct, largest of 20 samples (%)
     - 50.51
     - 51.88
     - 50.21
   * - duty_min_pct over the samples (%)
     - 47.84 to 49.81
     - 49.49 to 51.09
     - 47.10 to 49.17
   * - duty_max_pct over the samples (%)
     - 48.70 to 50.51
     - 50.21 to 51.88
     - 48.21 to 50.21

Both duty rows are met at every corner. The nominal samples took 42.8, 36.8
and 45.7 s of CPU at tt, ss and ff (single runs side by side), and in the CI
run of ffe1072 31 to 45 s a sample under load. The fault ``fault_d2s_duty`` on a
copy (nominal samples, ``signoff sim ... duty --samples 0``) reads 20.99,
0 and 29.17% at tt, ss and ff.

Earlier figures. The figures below, down to the next section, are from the
schematic design with the 36.1 fF array unit and the follower keeper, and
the former single-run deck. The duty testbench (``benches/duty.sp``, post script
``benches/duty_measure.py``) runs bias, ringbias, the ring and the coarse
array into d2s, div2 and an open cgate with 200 fF on clk_out. The twelve
fine units are instanced with their gates at the levels that their drivers
settle to (units 0 to 5 on), because the drivers hold those gates over
microseconds and doubled the time of every Newton iteration. At tt with the
bands of the time, the whole ring core gave 48.81 to 49.70% at 758.5 and
365.5 MHz, and the settled units 48.75 to 49.72% at 758.4 and 365.4 MHz. One
transient runs the high band from the operating point and switches the band
code and control voltage to the low band at 15 ns. The post script takes,
for three ring periods from 10 ns and three from 20 ns, the share of each
span between clk_out rises that clk_out spends above vdd/2, and fails the
run when a window's ring frequency is more than 20% from 800 or 400 MHz. A
runt or dropped pulse reads as a span of two periods with one pulse, and a
clock that stops rising is judged from its last rise over the periods left,
so a stuck output reads as 0 or 100% and fails the rows. Mismatch in the bias block's reference moves the
ring by up to 10% between samples.

A plain deck sees its corner only through the supply, so the bands are
chosen by it. They were read from the model bench's tuning runs of the
follower-keeper ring at each corner and are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - 800 MHz window
     - 400 MHz window
   * - tt (1.8 V)
     - band 4, vctrl 0.87 V
     - band 22, vmid
   * - ss (1.71 V)
     - band 0, vmid
     - band 12, vmid
   * - ff (1.89 V)
     - band 11, vmid
     - band 27, vl

The figures over 20 fixed-seed mismatch samples, from one run
``signoff sim -j 3 signoff/scivane.toml duty --corner ss,ff,tt`` on the
merged design (schematic), are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - duty.duty_min_pct, smallest of 20 samples (%)
     - 47.32
     - 46.11
     - 46.51
   * - duty.duty_max_pct, largest of 20 samples (%)
     - 51.06
     - 52.10
     - 50.25
   * - duty_min_pct over the samples (%)
     - 47.32 to 49.77
     - 46.11 to 51.21
     - 46.51 to 49.32
   * - duty_max_pct over the samples (%)
     - 47.99 to 51.06
     - 49.24 to 52.10
     - 47.63 to 50.25
   * - ring frequency, 800 MHz window (MHz)
     - 718.2 to 868.9
     - 728.4 to 864.0
     - 710.0 to 882.2
   * - ring frequency, 400 MHz window (MHz)
     - 350.6 to 431.5
     - 366.3 to 437.4
     - 345.2 to 466.8
   * - d2s power at 800 MHz (uW)
     - 438.3 to 491.1
     - 377.8 to 421.4
     - 572.0 to 639.7
   * - cgate power at 800 MHz (uW)
     - 724.1 to 873.5
     - 668.7 to 794.5
     - 783.6 to 975.1
   * - CPU a sample (s)
     - 8.95 to 11.01
     - 8.75 to 9.76
     - 9.71 to 12.57

Both duty rows are met at every corner. The CPU times were taken with a load
average of 4 to 9 on the eight cores, against the 10 s a sample aimed for
and the 20 s ceiling. With the PMOS keeper and the earlier bands the same
bench took 17 to 37 s a sample under load.

The figures with no mismatch below come from the PMOS-keeper design and
were not rerun.

With no mismatch the deck gives 48.91 to 49.86% at tt (787.8 and 395.5 MHz),
50.57 to 51.73% at ss (800.5 and 391.4 MHz) and 48.23 to 48.92% at ff
(798.5 and 413.5 MHz), in the runs
``signoff sim signoff/scivane.toml duty --corner tt|ss|ff --samples 0``.

The budget of d2s and cgate at 800 MHz and tt is 1.5 mW. The nominal tt run
gives 479.6 uW for d2s and 796.2 uW for cgate at 787.8 MHz, and the bias
block spends 180 uW on ib_buf, so the two blocks take 1.46 mW.

The fault ``fault_d2s_duty`` (``tests/faults/d2s_driver_width.patch``) puts
the ck driver PMOS of d2s at 0.42 um in place of 2.4 um. Applied to a copy of
the project, ``signoff sim signoff/scivane.toml duty --corner tt --samples 0``
there, with the 33.6 fF arrays, gave 20.77 to 37.30%, so duty_low catches
it.

Feedback dividers (div2, divn)
==============================

Design
------

The feedback path divides the CMOS clock from d2s by N = 2M. The div2 block
halves the clock, and the divn block divides the result by M, from 4 to 8. The
fb output of divn drives the fb input of the PFD and the logic's edge counter.

The div2 block is a nine-transistor true single-phase clock (TSPC) flip-flop
whose inverting output is fed back to its input, followed by an inverter that
drives divn. The input stage follows the feedback while ck is low, the
precharged stage evaluates when ck rises and the output stage then sets the
new state. Only the inverter sees divn's load, so no dynamic node carries it. The NMOS devices of the flip-flop are
low-threshold (sky130_fd_pr__nfet_01v8_lvt), because the slow corner needs the
speed at 1.2 times the fastest band. The output inverter uses the standard
NMOS.

The divn block is a programmable counter of six TSPC flip-flops (the
nine-transistor flip-flop of div2, with standard-threshold NMOS) and static
gates, as the specification asks. It counts M, M-1 and so on down to 1 and
loads m3..m0 (m0 the LSB) in state 1. Each flip-flop inverts, so the gate
that forms the next state gives the flip-flop's input and the flip-flop's
output is the true state bit. Because s - 1 is 0 in state 1, the next state
is s - 1 with m added in the terminal state, one AOI222 level after the
borrow. The terminal count is registered from state 2 in its own flip-flop,
so it is ready at the start of state 1. A second flip-flop on the same input
is the retimed output and drives fb through two inverters, so fb's load never
slows the count. The ratio word is read only in state 1, so a change of M
takes effect at the end of a count. The states 0 and 9 to 15 count down into
the sequence, so from any state the counter reaches state 1 within 15 input
cycles, and no preset is needed.

The circuits are shown below.

::

   div2 (TSPC toggle flip-flop)

         vdd            vdd                 vdd
          |              |                   |
   qb --o| 1.26      ck -o| 0.84       b --o| 1.26
          |              |                   |
   ck --o| 1.26          +---- b             +---- qb ---> inverter ---> q
          |              |                   |              (1.68/0.84)
          +---- a   a --| 0.84 lvt     ck --| 0.84 lvt
          |              |                   |
   qb --| 0.42 lvt  ck --| 0.84 lvt     b --| 0.84 lvt
          |              |                   |
         vss            vss                 vss

   divn (TSPC down counter with load, registered terminal count, retimed output)

   ck --> clock buffer (two inverters) --> all flip-flops

   s3..s0 --+--> s - 1 (NOR2, NOR3) --+
            |                         v
            |      m3..m0 ------> AOI222 (s - 1, plus m in state 1) --> TSPC x4 --> s3..s0
            |
            +--> state = 2 ? --+--> TSPC (terminal count) --> load select in state 1
                               |
                               +--> TSPC (retimed output) --> inv --> inv --> fb

Ports
-----

The ports of div2 are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - ck
     - input
     - CMOS clock from d2s, 400 MHz to 1.3 GHz in use
   * - q
     - output
     - ck divided by 2, CMOS, drives divn's ck

The ports of divn are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - ck
     - input
     - q of div2, CMOS
   * - m0 .. m3
     - input
     - M = N/2 in binary, 4 to 8, m0 the LSB, static CMOS levels
   * - fb
     - output
     - one pulse of one input cycle every M input cycles, rising edge timed
       from ck, drives about 10 fF

Device sizes
------------

All devices have L = 0.15 um. The sizes and their reasons are given in the
following table (W in um).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Devices
     - W
     - Reason
   * - div2 input PMOS pair
     - 1.26
     - two in series charge the input node in half a cycle
   * - div2 input NMOS (lvt)
     - 0.42
     - smallest low-threshold device with a model
   * - div2 precharge PMOS
     - 0.84
     - precharges one node and one gate
   * - div2 evaluating and output NMOS (lvt)
     - 0.84
     - stacks of two, fast at 2.8 GHz
   * - div2 output-stage PMOS
     - 1.26
     - drives the feedback gates and the output inverter
   * - div2 output inverter
     - 1.68 / 0.84
     - drives divn's clock buffer and the wire
   * - divn TSPC input PMOS pair, input NMOS
     - 1.26, 0.42
     - two in series charge the input node; one device
   * - divn TSPC precharge PMOS, evaluating NMOS
     - 0.84
     - stacks of two
   * - divn TSPC output stage
     - 1.68 P, 1.26 N
     - drives a state line into five gates
   * - divn AOI222
     - 2.52 P, 0.84 N
     - three PMOS groups in series
   * - divn NOR2, NOR3
     - 1.68 / 2.52 P, 0.42 N
     - series PMOS widened
   * - divn clock buffer
     - 0.84/1.68, then 1.68/3.36
     - 24 clock gates
   * - divn fb inverters
     - 0.42/0.84, then 0.84/1.68
     - about 10 fF on fb

Every device carries junction areas for 0.29 um of diffusion, and every
internal net carries an estimated wire load of 0.1 to 3 fF.

Measured performance
--------------------

The figures below are from the schematic. The divn testbench drives nine
copies through two kit inverters with 10 fF on fb: M = 4 to 8 from the
operating point, a change of M from 8 to 4 after 36 input cycles, and starts
in the unused states 0 (M = 8) and 15 (M = 4) and in state 9 with both
terminal flip-flops set (M = 6). Each input frequency gets one run, and the
ratio is taken from 18 input cycles on as input edges between the first and
last fb edge, with every period equal. The runs stop at the first frequency
where a case does not divide exactly. The runs
``signoff sim signoff/scivane.toml divn --corner tt|ss|ff`` gave the figures
below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - every case exact up to (GHz at divn's input)
     - 2.8, the highest tested
     - 2.0 (a case failed at 2.4)
     - 2.8, the highest tested
   * - required, half of 1.2 times band 0 at vmid (GHz)
     - 1.10
     - 0.83
     - 1.46
   * - ratios M = 4 to 8, change of M, unused start states
     - exact
     - exact
     - exact
   * - fb delay from divn's ck edge (ps)
     - 320
     - 430
     - 243
   * - divn power, 400 MHz input, M = 8 (uW)
     - 152.7
     - 142.7
     - 166.1
   * - CPU (s)
     - 516
     - 359
     - 667

The div2 testbench steps to 3.6 GHz, with divn at M = 8 as its load. The
runs ``signoff sim signoff/scivane.toml div2 --corner tt|ss|ff`` gave the
figures below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - div2_toggle_ghz
     - 3.6, the highest tested
     - 3.6
     - 3.6
   * - required, 1.2 times band 0 at vmid (GHz)
     - 2.20
     - 1.66
     - 2.92
   * - starts with ck high, and at 250 MHz
     - 1, 1
     - 1, 1
     - 1, 1
   * - div2 power at 800 MHz (uW)
     - 31.7
     - 29.5
     - 33.4
   * - CPU (s)
     - 23.6
     - 23.8
     - 25.8

Both dividers toggle above the requirement at every corner. The dividers'
budget at 800 MHz and tt is 1.2 mW, and div2 and divn take 184 uW (31.7 +
152.7).

Limitations
-----------

A ratio word that changes within a setup time of the loading edge has not
been simulated. The logic changes m only under the hold, after the gate has
closed.

Window comparator (wcomp)
=========================

Design
------

The window comparator tells the logic when the control voltage has left the
window between vl (0.65 V) and vh (1.15 V). It holds two clocked comparators.
Output hi is 1 when vctrl is above vh, and lo is 1 when vctrl is below vl. Both
compare on the falling edge of ref and hold their result until the next falling
edge, so hi and lo are stable at the rising edge where the logic samples them.

Each comparator is a continuous-time preamplifier, a StrongARM latch, an
inverter on each latch output and a set-reset latch. The preamplifiers isolate
vctrl from the latches, because the kickback lands on the loop filter once a
reference cycle and adds to the reference spur. Each input pair is cascoded, so
its drains do not move when the latch fires and the gate-drain overlap carries
no charge to vctrl. The high side uses an NMOS pair, which has headroom at
1.15 V, and the low side uses a PMOS pair, which has headroom at 0.65 V. The
PMOS inputs are short (L = 0.15 um) with the well tied to their sources, which
lowers their gate drive to 0.62 V and leaves 0.44 V across the tail at vl.
Both preamplifiers are biased from ib_comp, taken into a diode NMOS and
mirrored to 10 uA for each tail. Each drives 40 kohm res_high_po loads, which
set the latch input common mode (1.6 V for the NMOS latch of the high side,
0.2 V for the PMOS latch of the low side).

The NMOS latch evaluates while ref is low and is precharged high while ref is
high. The PMOS latch is its complement. The inverters after the latches load
both latch outputs alike in either held state. Without them the set-reset gate
loaded the two sides by the previous decision and gave 11 mV of hysteresis.

The circuit is shown below.

::

                 vdd                                  vdd
                  |                                    |
            40k  [R]  [R]  40k                  ref -o| ck_h
                  |    |                               |
           ah1 ---+    +--- ah2 --> NMOS StrongARM --> inv --> NOR SR --> inv --> hi
                  |    |            (eval ref low)
        vdd -----||    ||----- vdd   cascodes
                  |    |
      vctrl -----||    ||----- vh    NMOS pair, 4/0.5
                  +--+-+
                     |
                   10 uA  (mirror of ib_comp)

                   10 uA  (PMOS mirror)
                     |
                  +--+-+
      vctrl -----||    ||----- vl    PMOS pair, 8/0.15, well on source
                  |    |
        vss -----||    ||----- vss   cascodes
                  |    |
           al1 ---+    +--- al2 --> PMOS StrongARM --> inv --> NAND SR --> inv --> lo
                  |    |            (eval ref low)
            40k  [R]  [R]  40k
                  |    |
                 vss  vss

Ports
-----

The ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - ref
     - input
     - 50 MHz reference, CMOS levels, compared on its falling edge
   * - vctrl
     - input
     - control voltage (loop filter node)
   * - vl, vh
     - input
     - window references from the bias block (0.65 V, 1.15 V)
   * - ib_comp
     - input
     - 20 uA bias current sourced into the pin
   * - hi
     - output
     - 1 when vctrl > vh at the last falling edge of ref
   * - lo
     - output
     - 1 when vctrl < vl at the last falling edge of ref

Devices
-------

The main device sizes are given below. The latches, buffers and set-reset
gates use devices of 0.42 to 2 um width at L = 0.15 um, because the
preamplifier gain divides their offset.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Device
     - Size (W/L, um)
     - Reason
   * - bias diode on ib_comp
     - 8/1, 4 fingers
     - 20 uA, mirror reference
   * - high-side tail
     - 4/1, 2 fingers
     - 10 uA
   * - high-side input pair
     - 4/0.5, 2 fingers
     - near weak inversion at 5 uA
   * - high-side cascodes, gate on vdd
     - 2/0.15
     - hold the input drains at 0.99 V
   * - low-side tail
     - 8/1 PMOS, 2 fingers
     - 10 uA from a 5 uA PMOS diode
   * - low-side input pair
     - 8/0.15 PMOS, 2 fingers
     - 0.62 V gate drive at 5 uA
   * - low-side cascodes, gate on vss
     - 4/0.15 PMOS
     - hold the input drains at 0.87 V
   * - preamplifier loads
     - res_high_po 0.35/39.5
     - 40 kohm, gain 3.5 (high side) and 2.5 (low side)

Performance
-----------

The figures below come from the schematic, with estimated wire loads, at the
typical corner (tt, 1.8 V, 27 C). Every figure in the table, and the gains and
operating points in section 3, were made by one run of the wcomp testbench
(``signoff sim signoff/scivane.toml wcomp --corner tt``) with vctrl through
24 kohm, as the filter now has. Through the earlier 16 kohm the same bench
read trips 0.16 to 0.17 mV off the window voltages, a net kickback of
0.0074 fC and a decision delay of 0.54 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Condition
   * - high-side trip, vctrl rising
     - 1.15036 V
     - vh = 1.15000 V at the pin
   * - high-side trip, vctrl falling
     - 1.14964 V
     - vh = 1.15000 V at the pin
   * - low-side trip, vctrl falling
     - 0.64964 V
     - vl = 0.65000 V at the pin
   * - low-side trip, vctrl rising
     - 0.65037 V
     - vl = 0.65000 V at the pin
   * - preamplifier gain, high side
     - 3.53
     - differential, vctrl at vh
   * - preamplifier gain, low side
     - 2.53
     - differential, vctrl at vl
   * - tail voltage, high side
     - 0.40 V
     - vctrl at vh
   * - tail voltage to vdd, low side
     - 0.44 V
     - vctrl at vl
   * - trip error, worst of four (offset)
     - 0.37 mV
     - ramp step 0.5 mV a cycle
   * - decision delay after ref falls
     - 0.5 ns
     - 0.2 mV overdrive, high side
   * - kickback into vctrl, peak in a cycle
     - 0.031 fC
     - worst of six holds, limit 0.5 fC
   * - kickback into vctrl, net in a cycle
     - 0.030 fC
     - includes the node's settling
   * - kickback known answer (0.18 fC expected)
     - 0.184 fC
     - 0.1 fF driven by the logic clock
   * - hold
     - pass
     - no change outside 3 ns after a falling edge
   * - outputs at vctrl 1.35 V and 0.45 V
     - correct
     - hi and lo
   * - power, block supply
     - 52.8 uW
     - vctrl at 0.9 V
   * - power, with the 20 uA bias branch
     - 88.5 uW
     - bias current counted at vdd
   * - testbench CPU time
     - 94 s
     - one ngspice thread

Testbench
---------

The testbench drives ref from a 50 MHz pulse through a sky130_fd_sc_hd__inv_1,
vl and vh from sources through 10 kohm, and ib_comp from a PMOS mirror. The
control voltage comes from a source through 24 kohm with 1.5 pF on the node. It
holds 3 mV either side of each threshold and on it, then ramps through vh and
vl in both directions at 0.5 mV a reference cycle. Each output loads a
sky130_fd_sc_hd__dfxtp_1 clocked on the rising reference edge, as in the logic.

The trip is vctrl at the output edge, and the trip error is taken against the
reference at the pin. The kickback is the charge through a 0 V source in series
with the vctrl pin, integrated over one reference cycle from 1 ns before the
falling edge, at the end of each 200 ns hold. The peak is the largest excursion
of that charge within the cycle. The hold check accepts a change of hi or lo
only in the 3 ns after a falling reference edge, and it must catch the
flip-flop output, which changes on rising edges.

Not run
-------

Only the typical corner has been simulated. The slow and fast corners, supply
and temperature, and mismatch samples have not been run, so the offset above is
the systematic offset of the schematic and does not include device mismatch.
The decision delay near metastability at the slow corner is also not yet known.


Ring core layout
================

The ring core (ring, both capacitor arrays and the fine drivers) is the one
drawn block. ``make layout`` draws it in Magic from the scripts in
``layout/``, which place the kit's own device generators (MOSFETs, MIM
capacitors and xhigh poly) and wire them by hand. No GDS is committed, and
``doc/ringcore_layout.png`` is written from the built GDS by
``layout/plot_layout.py`` (``make plots``).

.. image:: ringcore_layout.png
   :width: 45%

The three delay cells sit in a row at the bottom, 90.2 um apart, inside a
p-tap ring tied to vss. Each stage holds its tails in one row over the vss
rail, the cascodes and the two pairs mirrored about the stage's centre line
above them, the loads with their merged n-wells under the vdd rail, and its
cascode-gate generator (xhigh poly snake, 16 um MIM, diode and PMOS) at the
left. The ring nodes climb on metal 4 from a channel above the stages, where
each pair's two wires are kept the same length by the heights of their
tracks. Each node pair's array column stands directly over its own stage, so
each node rises straight into a metal-5 trunk that runs over the column's top
plates. A column holds the pair's 31 coarse units and 4 fine units, with the
rows ordered 4, 3, 2, 1, 0, 1, 2, 3, 4 by bit so that every bit's centroid is
at the column's centre, and the fine units at both ends. The five bit drivers
and the code inputs are at the lower left, and each row's enable lines cross
all three columns on metal 2. The twelve fine drivers stand above the array
in two rows of six, each with its four xhigh snakes under its two kick
capacitors, and their gate lines cross a channel of metal-2 tracks into the
columns. Two metal-3 straps up the right side join every block's rails.

The table below gives the layout's checks and size, from ``signoff run
signoff/ringcore.toml`` (SIGNOFF PASS, with the core rows at tt, ss and ff
and the layout fault caught, in the clean-clone CI run of commit ffe1072, as
in those of c2335c0 and 77073c9).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - DRC, kit KLayout deck and Magic full rules
     - no violation (density and antenna rules not run)
   * - LVS (Magic and netgen against ``analog/ringcore.spice``)
     - 904 devices and 29 ports match
   * - Extraction
     - capacitance only, 1324 devices and 3247 capacitors
   * - Size
     - 314.8 by 860.2 um, 0.27 mm2 (ringcore.area_um2 2.7074e5)
   * - Layout fault ``fault_layout`` (the return from the third stage drawn uncrossed)
     - caught by LVS

The extracted capacitance on each ring node, besides its devices and MIM
units, is 167 to 182 fF (``signoff extract signoff/ringcore.toml``, summed
from the extracted netlist). Of that about 68 fF is coupling from the top
plates and trunks to the units' bottom plates, 35 to 38 fF to vss, 20 to
24 fF between the two nodes of a pair and 10 fF to vdd. The schematic had
estimated 20 fF a node. The coupling within a pair counts twice in the
differential mode, so it is the first thing to cut in a later layout (wider
trunk spacing).

The core's reach, ``core.f_high_mhz`` (fastest band at vh, fine array at mid
code, biased by ``bias`` and ``ringbias`` and loaded by ``d2s``, ``div2`` and
``cgate`` as in the loop), is given below from the ``core`` bench in the same CI run of ffe1072 (the
same figures as ``signoff sim`` runs on the layout of commit 8723766), against the
``osc`` bench's f_high on the schematic with estimated wire loads (commit
25168b1).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - core.f_high_mhz, extracted (row core_reach, at least 800 MHz)
     - 1229.6
     - 967.8
     - 1538.7
   * - osc.f_high_mhz, schematic with estimated wire loads
     - 1346.5
     - 1052.1
     - 1693.5
   * - extracted against schematic
     - 0.913
     - 0.920
     - 0.909

Extraction slowed the top band by about 9%, less than the 20% that the
schematic was centred for, because the drawn bottom plates carry less than
the 0.2 of a unit that the schematic assumed (section SKY130 adaptation),
which offsets most of the added node wiring.

The loop's values were checked against the extracted core's measured gain.
The table below compares band 8 at tt (``ring`` and ``kvco_step`` benches,
commit 9d59f16's tree, against the schematic figures of commit 66fa322).

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure (band 8, tt)
     - extracted
     - schematic
   * - ring_f_vl_mhz / vmid / vh
     - 536.7 / 663.6 / 777.8
     - 602.2 / 744.8 / 873.6
   * - ring_kvco_rel_per_v (Kvco over f)
     - 0.727
     - 0.729
   * - kvco_pole_mhz at vmid / vl
     - 25.6 / 24.1
     - 24.74 at vl
   * - replica loop phase margin at vmid / vl (degrees)
     - 88.9 / 83.1
     - 89.1 / 83.4
   * - ring_share_vmid_mw / vh
     - 8.28 / 9.89
     - 8.28 / 9.88

The extracted core runs about 11% slower in every band, but its gain
relative to its frequency, which with the pump current sets the loop's
bandwidth at a given N, is within 0.3% of the schematic's, and the Kvco pole
stays above 20 MHz. The model bench, which measures every block on the
extracted core at each corner, then gives bandwidths within 2% of the
schematic's at tt (1.888 to 2.515 MHz against 1.917 to 2.541), so the pump
current, R and C1 are kept. Each N lands in a lower band than on the
schematic, which the band search finds by itself.

Supply sweep on the extracted core
----------------------------------

``make supply-sweep`` (``benches/supply_sweep.py``, outside CI) puts tones of
20 mV pp on every supply of the open-loop oscillator and buffer, set up as in
the ``psr`` bench at 800 MHz, and a 50 mV supply step, and gives the error
each adds at clk_out against a quiet run from the same start. The table
below is its run at tt on the extracted core (commit 12b8b64, band 4,
800.70 MHz, 4765 s of CPU). The 2 MHz tone, which needs about 105 minutes
of CPU a deck, and the ss and ff corners were not run.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Disturbance
     - at clk_out
     - at the ring
   * - none (quiet run's own TIE, 25 MHz window)
     - 7.51 ps pp
     -
   * - 10 MHz, 20 mV pp
     - 20.90 ps pp
     - 21.78 ps pp
   * - 25 MHz, 20 mV pp (the psr row)
     - 7.92 ps pp
     - 9.64 ps pp
   * - 50 MHz, 20 mV pp
     - 4.00 ps pp
     - 6.75 ps pp
   * - 50 mV step in 1 ns, error about its trend 50 to 250 ns after
     - 56.32 ps pp
     -
   * - 50 mV step, peak error and frequency shift
     - -393.1 ps, +1424 ppm
     -

The open-loop error falls with the tone's frequency, as the phase
integrates a frequency modulation. The step's frequency shift is not settled
in the window: over 25 ns slices it falls from 2837 to 1053 ppm, while vbp
follows the supply and vctrl's kick has decayed, so the slow part lies in
the bias or the ring bias. In the closed loop the 2 to 4 MHz bandwidth
removes most of these open-loop errors below 10 MHz.

SKY130 adaptation
=================

The kit shaped the design in three places: the array switch, the MIM
capacitor's bottom plate and the choice of low-threshold devices.

The switch is a 3/0.15 um nfet_01v8 in two fingers with a shared drain. Its
on-resistance sets an on unit's Q, and its drain junction, with the keeper,
sets the share j of an off unit that remains, the trade-off of section
Digitally Varied Capacitances of "Lecture 130: Voltage-Controlled
Oscillators". The table below gives the unit's figures from the ``finecap``
bench (schematic unit with no bottom-plate parasitic, at 1.3 GHz, near the
top of the highest band at tt; commit 406600d), and the series resistance
that the Q implies, R = 1 / (2 pi f C Q).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - unit on (fF)
     - 35.98
     - 41.56
     - 30.69
   * - unit off (fF)
     - 1.69
     - 1.87
     - 1.55
   * - off share with no bottom plate, j / (1 + j)
     - 0.047
     - 0.045
     - 0.051
   * - Q of the on unit at 1.3 GHz
     - 12.9
     - 7.1
     - 21.9
   * - series resistance of the on unit (ohm)
     - 264
     - 413
     - 182

A 4 um switch lifted the Q at ss above 10 but raised j at every corner
(earlier runs, section Capacitor arrays), and the off share, not the
on-resistance, limits the band ratio, so the 3 um standard-threshold switch
was kept. The keeper is an NMOS follower gated by ``enb`` rather than a PMOS
on ``en``, because a PMOS keeper's 60 kohm sits near the worst value against
the plate's capacitance and pulls an off unit's Q down to 1 to 6.

The kit's MIM model is a bare capacitor with no bottom-plate parasitic. The
schematic carried an estimate of 0.2 of the unit (the top of the 0.05 to 0.2
that "Lecture 130: Voltage-Controlled Oscillators", section Capacitor
Errors, Parasitics, gives) and held the range at 0.05 as well. As drawn, each
4.1 um unit's bottom plate, its metal-3 plate and the short drop to its
switch, carries 4.0 fF to other nets in the extraction (1.9 fF to vss, 0.4 fF
to vdd and 1.7 fF to the enable lines and neighbours), 0.11 of the 36.1 fF
unit, and a further 2.2 fF of fringe from the top plate and trunk, which adds
to the unit itself (``signoff extract signoff/ringcore.toml``, averaged over
the 210 bottom plates). With j of about 0.05 at tt an off unit then keeps
q = (p + j) / (1 + p + j) = 0.14 of its capacitance, against 0.21 at the
schematic's 0.2. The 33 off units a node carries in the highest band add 33q
units, so the top band gains about 83 fF of headroom a node, which offsets
most of the 150 fF of node wiring that the schematic had not counted
(section Ring core layout).

The kit's xhigh poly shows no temperature dependence in ngspice. An operating
point at ss (125 C) gave exactly 1.15 times the tt resistance and at ff
(-40 C) 0.85 times, although the model card lists a tc1 near -2.5e-3/K, so a
design that counted on that coefficient would be wrong in simulation. The
fine driver therefore takes up its corner spread with diodes and a PMOS hold
capacitor instead.

Low-threshold NMOS is used only where the slow corner needs the speed: the
ring's input and cross-coupled pairs, the V-to-I pair, div2 and the pump's
hold switch. The switches, keepers, tails and cascodes are standard
threshold, which keeps their leakage and junctions at the kit's nominal.

Sign-off status
===============

``signoff run signoff/scivane.toml`` judges every row of the specification at
tt, ss and ff, and section Results at every corner gives each row's figures.
Every row, bench, cell and fault not yet met or built is listed with its best
figure and its reason in ``signoff/pending``, and only ``SIGNOFF PASS`` is
signed off. The ring core is drawn, and the osc, psr, duty, model and loop
benches simulate its extracted netlist at every corner; the other blocks are
schematics with estimated wire loads. Section Results at every corner says
which figure comes from which.
