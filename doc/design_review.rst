======================================
Scivane clock generator: design review
======================================

.. sectnum::

Findings on the plan
====================

The plan was reviewed before any circuit was designed, by working concrete
cases through it at the worst corner and recomputing its budgets. Each finding
below was fixed in the plan, and no requirement was eased. The table gives the
failing case, its severity, the fix and the test or run that covers it. Where
the covering part is not built, not yet run on the design as it stands, or
unmet, the table says so with the best figure, and the item stands in
``signoff/pending``.

Every bench figure in the tables of this document is from the schematic
(junction areas and estimated wire loads, nothing extracted), made by
``signoff sim signoff/scivane.toml BENCH --corner CORNER`` as named. Figures
of the logic bench come from the event-driven loop model with the tt
parameters of ``tests/cases/params_tt.json``, and figures marked model come
from the phase-domain model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Locked at N = 16, the fb-domain count is sampled on the reference edge
       it lines up with, so a 1 ns step or a fine step moves one window to
       W + 1 and the next to W - 1, and an exact-count rule drops lock.
     - critical
     - Capture the Gray count on the falling reference edge, match a window
       within one count, and raise loss of lock only on an error of two or
       two mismatched windows in a row.
     - ``logic`` bench case dr1_reference_step: fb skewed -1 to +3 ns, a
       1 ns reference step each way and one fine unit raise no loss of lock,
       with the count captured 7.0 ns from any change of it, and a slip of
       several cycles raises it. The transistor loop with the logic through
       d_cosim (``make loop-logic``) ran to the end at tt on commit 55806f9,
       locked with the logic's lock and the gate held through the 1 ns step.
       It runs outside sign-off, and ss and ff are pending.
   * - DR2
     - Drift tracking steps on every flagged compare while the fine switch
       gate is still below threshold, so the code runs away and the loop
       slips.
     - critical
     - Act on a flag only when present on several consecutive compares, then
       ignore wcomp for 4 us; shape the fine drivers so that the capacitance
       takes at least 1 us from 10 to 90%.
     - ``logic`` bench cases dr2_drift_n16, dr2_drift_n8 and
       dr2_drift_n16_cooling: a flag on 2 compares moves nothing, and a
       9.5% drift over 150 us is followed one unit at a time, at least 4 us
       apart, in both directions, with no loss of lock. ``finecap``: the
       capacitance takes 1.09 us rising and 1.07 us falling from 10 to 90%
       at ff on the final cell, and 1.58 and 1.48 us at tt and 2.32 and
       2.18 us at ss on the 33.6 fF cell, so a step takes at least 1 us at
       every corner run. No model run of the period shortening has been
       made.
   * - DR3
     - With the poly temperature coefficient the RC spread is +33% / -27%,
       and at a bottom-plate fraction of 0.2 the 3 mW ring cannot reach
       800 MHz at ss nor 400 MHz at ff.
     - major
     - Window of +-15%, array sized from C_top and C_bot at p = 0.2
       (Cu about half of Cf), I0 about 0.9 mA a stage.
     - ``osc`` on the final cell (36.1 fF unit): the lowest band at vl is
       362.3 MHz at ff (9% under 400 MHz), the highest band at vh 999.5 MHz
       at ss, and the smallest overlap 61.1% at ff and 55.8% at ss. At tt the
       33.6 fF unit on the first ring gave 256.9 to 1313.7 MHz and 58.0%,
       and the final cell has not been run there. The ``osc`` bench at ff
       gave 408.3 MHz for the lowest band on the first ring with a 30 fF
       unit, and 388.2 MHz with the 33.6 fF unit on the merged ring, too
       close to the row, so the unit went to 36.1 fF, which lowers the lowest
       band more than the highest. The extracted ring core is not built.
   * - DR4
     - The search holds vctrl at vmid, so at ss an end band that reaches
       800 MHz only at vh reads too slow and the search fails.
     - major
     - Keep an end band when the target is within the window's reach and
       start acquisition with the fine code toward the target.
     - ``logic`` bench cases dr4_end_band_slow and dr4_end_band_fast (5%
       short: lock in the end band with the fine code moved toward the
       target) and no_band (out of reach: search failure, clk_out held low).
       The review's 20% case (dr4_end_band_slow_20) now locks in band 0 at
       fine code 0, because the fine preset of L3 adds about 14% of reach.
   * - DR5
     - At power-on the search runs on a silent ring and acquisition has no
       exit.
     - major
     - Wait for the bias and two equal nonzero counts, time acquisition out
       after 5 us, rerun once, then flag search failure.
     - ``logic`` bench cases reset (cold start locks 15.46 us after reset),
       ring_never_starts, ring_starts_late, divider_unused_state and
       override_codes (a wrong band ends in a flagged failure). Only one
       divider start state is modelled. The ``divn`` bench starts divn in the
       unused states 0, 15 and 9 at tt, ss and ff and divides exactly. Bias
       start-up 2.48, 3.39 and 1.80 us at tt, ss and ff (``model`` runs, bias
       deck).
   * - DR6
     - The fine array is still slewing when the search starts after a write
       of N, so the search ends two bands off.
     - major
     - Return the fine code to mid under the hold with the fast drive before
       the search (L4); step the fine array toward the centre when a rail
       stays flagged with matching counts.
     - ``logic`` bench: the 40 changes of N from fine codes 0 and 12, and
       rail_in_acquisition. ``model.relock_us`` from both end codes: 9.188,
       9.220 and 9.188 us at tt, ss and ff.
   * - DR7
     - Five decisions in 3 us leave 22-cycle windows and a kept band up to
       10% off, so vctrl settles past vh.
     - major
     - Windows of at least 24 cycles; relock budget restated.
     - Windows of 28 cycles in the RTL. No logic bench case puts the target
       10.5% from the nearest band, because at tt the largest band step is
       6.4% and no target lies that far. ``model.relock_us`` 9.188, 9.220 and
       9.188 us at tt, ss and ff.
   * - DR8
     - The replica loop is a pole of Kvco(s) inside the PLL loop; below
       20 MHz it adds 2 to 2.5 dB of peaking.
     - major
     - Replica loop bandwidth at least 20 MHz with 60 degrees of margin;
       Kvco(s) from a vctrl step bench.
     - The ``model`` bench measures the Kvco pole at each corner and carries
       it into the model: 20.1, 14.1 and 27.7 MHz at tt, ss and ff on the
       design as merged at 02:34 UTC, so at ss the pole is under the 20 MHz
       of the plan (unmet). ``model.peaking_max_db`` with vctrl at vl and vh,
       with the measured pole, is 0.873, 0.746 and 1.031 dB at tt, ss and ff.
       The ``kvco_step`` bench gives a replica loop of 43 to 61 MHz with 81
       to 89 degrees over the corners run.
   * - DR9
     - The bandwidth targets left out C2 and the sampling delay.
     - minor
     - Targets restated with both; C2 is C1/40.
     - The ``model`` bench's linear loop includes C2, the half-period delay
       with the divider's delay, and the measured Kvco pole, over every N. On
       the design as merged at 02:34 UTC it gives 2.422 to 3.118 MHz at tt,
       2.501 to 2.824 MHz at ss and 2.556 to 4.290 MHz at ff, with peaking
       at most 0.873, 0.746 and 1.031 dB (model). The widest loop, N = 8 on
       band 31 at vl at ff, misses the 4 MHz row. It gave 4.52 MHz with the
       first ring bias and 3.983 MHz with the blocks of 01:47 UTC.
   * - DR10
     - The osc and loop benches' CPU time was under-estimated.
     - major
     - One start-up per band group, each bench simulates only what its
       figures need, the loop run uses the two-run form and starts in lock,
       and every bench prints its CPU time.
     - ``logic`` 22.0 s; ``divn`` 516, 359 and 667 s, ``div2`` 23.6, 23.8
       and 25.8 s, and ``d2s`` 82.4, 63.4 and 92.9 s at tt, ss and ff;
       ``model`` 522, 813 and 479 s at tt, ss and ff, over the 300 s planned, on a
       machine with a load of 4 to 11. ``psr`` took 698 s at tt with a load
       near 5, over its 6 minutes. The ``tuning`` bench (1499 s at tt) is now
       a make target, replaced in CI by ``osc``. ``duty`` took 17.2 to 37.1 s
       a sample over the corners under load, against 10 s aimed for and a
       20 s ceiling, and 13.1 to 18.7 s with no mismatch on a quieter
       machine. The CPU times of
       ``loop`` took 1,883 s at tt under load (time-out raised to 100
       minutes). The CPU times of ``osc`` and of ``loop`` at ss and ff are
       pending.

Findings of the second review
=============================

A second reading of the plan and the specification, with no simulation,
found the cases below. Each was checked against the design and fixed in the
plan, and the logic keeps each rule (datasheet, section Control sequence).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 600 MHz a disturbance makes one count differ by two. Acquisition
       times out and the search reruns with the gate open, so the tile runs
       up to 27% fast in a trial band for a whole count window.
     - major
     - Loss of lock clears lock and closes the gate before the hold or any
       code change; the gate reopens only after relock.
     - ``logic`` bench cases r1_loss_gate (gate_en clears with every code and
       the hold unchanged, and opens only with lock) and dr1_reference_step.
   * - R2
     - The search waits a fixed 1.2 us for a fine slew with no upper bound.
       A driver meeting the 1 us minimum can need about 3 us, so the search
       counts with the old capacitance and picks a band past the window.
     - major
     - Bound the time from a code change to settled capacitance at every
       corner, and move the fine code before a search only under the hold,
       with the shaping bypassed.
     - The logic moves the fine code to mid under the hold and starts the
       search 0.5 us after the write, with no wait for a slow slew. The
       ``model`` bench's fine deck (blocks of 01:47 UTC), from code edge to 90%, gives 2.55 us
       shaped and 0.009 us bypassed at tt, 2.77 and 0.014 us at ss, and 2.34
       and 0.007 us at ff, within the 3 us and 0.3 us bounds. ``finecap``
       gives at most 2.63 us from code edge to 90% with the bypass off (ss,
       33.6 fF cell) and at most 0.045 us with it on. With the earlier fine array,
       which had no working bypass, it gave 4.00 us shaped at ss.
       ``finecap`` at each corner is pending.
   * - R3
     - With the fine array used up and vctrl at a rail the output settles 2%
       fast. Counts of 24 and 25 in a 24-cycle window never differ by two
       and never mismatch twice in a row, so loss of lock is never raised.
     - major
     - While locked, keep a running difference of fb and reference edges
       across windows and raise loss of lock when it has moved by two.
     - ``logic`` bench case r3_frequency_error: a lasting 2% error caught by
       the running total in 1.6 us, with no window off by two.
   * - R4
     - The relock figure ends when the gate opens, which can come while
       2.5 ns of phase error remain, 2.7 us before the error is within
       100 ps.
     - major
     - End relock at the later of the first clk_out edge and the error's
       last entry into 100 ps, and declare lock only after that entry.
     - ``logic`` bench case r4_l1_settling_wait and every relock case (the
       gate opens after the phase error's last entry into 100 ps). The
       relock is measured by this definition (``scivane.plant.relock_time``,
       used by ``scivane.cosim.relock_times`` for ``model.relock_us``): 9.188,
       9.220 and 9.188 us at tt, ss and ff.

Review of the revised logic
===========================

The logic of the plan was revised for R1 to R4 and reviewed again against
the measured first build (fine slew 2.28 us from code edge to 90% at tt,
bands 286.6 to 1415 MHz, gain 0.50 to 0.66 /V, bandwidth 2.1 to 3.2 MHz), by
arithmetic and a small loop script. The cases below were found and the plan
was fixed. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - tt, N from 8 to 16. The settling wait of 3.9 to 4.4 us and two
       28-cycle lock windows after it put lock 5.1 to 5.6 us after the
       release, past the 5 us acquisition time-out, so every write of N ends
       in search failure.
     - critical
     - The acquisition time-out starts when the settling wait ends.
     - ``logic`` bench case r4_l1_settling_wait: with a slip late in the
       wait, lock comes 5.54 us after the release with no search rerun. The
       40 changes of N relock in 9.183 to 9.188 us (model, tt parameters).
   * - L2
     - The relock budget did not close: search 3.72 us, settling 4.4 us,
       lock detection 1.18 us, and hold settling of C1 (2.5 us at tt) not
       allocated.
     - major
     - Lock windows counted in the last 56 cycles of the settling wait; the
       hold brings vctrl within 10 mV of vmid in at most 0.5 us at every
       corner; budget 0.5 + 3.7 + 4.4 us with 1.4 us of margin.
     - The RTL waits 0.5 us under the hold and counts the lock windows in the
       last 56 cycles of the wait; relock 9.188 us at most (model, tt, with a
       hold settling of 2.5 us in the plant). With the pump's hold follower
       ``cp`` brings both filter nodes within 10 mV of vmid in 0.207, 0.295
       and 0.155 us at tt, ss and ff and 0.337 us at ss, 1.71 V and -40 C,
       and the ``model`` bench's hold deck (blocks of 01:47 UTC) gives 0.207, 0.330 and 0.132 us,
       against 2.5 us (``cp``, tt) with the earlier hold.
   * - L3
     - ss, top band kept as an end band. Fine 6 to 0 after the hold release
       puts the target 12.5% below vmid, vctrl settles at vl after 7.1 us,
       and from fine 12 relock takes about 18 us.
     - major
     - While the hold is asserted the fine drivers bypass their shaping; at
       an end band the fine code moves by the units that the count at vmid
       calls for, under the hold, before release.
     - The fine preset under the hold in the RTL, and ``logic`` bench cases
       dr4_end_band_slow, dr4_end_band_fast and dr4_end_band_slow_20 (lock in
       the end band at fine 4, 10 and 0). The ring core's ``fast`` port is
       tied to hold in the analog top. The ``model`` bench's fine deck (blocks of 01:47 UTC) gives
       0.009 us bypassed against 2.55 us shaped at tt, 0.014 against 2.77 us
       at ss, and 0.007 against 2.34 us at ff. ``finecap`` gives at most
       0.045 us with the bypass on against at most 2.63 us off, over the
       corners run.
   * - L4
     - ss, N alternating between 8 and 16 while the tile drifts by 3% walks
       the kept fine code to 12, the top band then cannot reach 800 MHz, and
       every later write of 16 fails until reset.
     - critical
     - After every write of N the fine code returns to mid under the hold,
       with the fast drive.
     - ``logic`` bench case l4_alternate_drift (N alternating 16 and 8 eight
       times with 22% of drift, each relock from mid code, fine at lock 8,
       6, 6, 6, 6, 6, 6, 3) and the 40 changes of N from both end codes.

Review of the first transistor loop
===================================

The first transistor loop, locked at tt, was reviewed against its own runs
at every corner. The cases below were found. Each gets the shortest run that
shows its repair.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The loop run was preset from oscillator-alone runs (the whole top
       settles 2.5 to 5 mV higher), ran 0.94 us against a 0.84 us slow pole,
       judged lock and settling against a drifting window and took the
       carrier from a 2.5 MHz FFT bin. At ss the 102 ps read as a static
       offset was unfinished acquisition.
     - critical
     - vctrl is preset from the whole top's own counted frequency, repeated
       until within 0.02%. Lock needs the last 20 errors within 100 ps and
       their fitted drift within 10 ps. The carrier comes from clk_out edge
       counts and the spur from the exact sideband frequencies. Settling
       comes from the specification's two-run form, because the drift bound
       needs about 1.9 us after the step (model) and the whole top costs 0.6
       to 1.5 s of CPU a ns. The filter zero was not moved, because a higher
       zero gives a shorter but larger tail and no shorter run (datasheet,
       section Closed transistor loop).
     - ``loop`` at tt: start frequency error -0.0144%, drift of the last 20
       errors -3.42 ps, static offset -0.32 ps, carrier 800.011 MHz from edge
       counts, settling run drift -1.26 ps, locked 1. ss and ff not run.
   * - V2
     - Supply rejection about 2.5 times its limit: 62 ps pp at tt, a Kvdd of
       about 394 MHz/V. The ring core alone gave 286 ps pp and the ring bias
       alone 231 ps pp of nearly opposite phase, so the replica tracked the
       supply at 25 MHz to about 80% where the row needs about 95%.
     - critical
     - vbp held to the supply (replica and tails cascoded, vbp and vref
       decoupled to vdd, long amplifier sink), and the V-to-I folded so that
       no vdd-referenced node carries the control current. Seven attempts
       are recorded in the datasheet (section Supply rejection bench).
     - ``psr`` at tt, ss and ff: 21.13, 23.35 and 13.72 ps pp, met at every
       corner (75.29 ps at tt for the first design), with 3.9 and 1.65 ps of
       margin for extraction at tt and ss. The stretch row of 15 ps is met at
       ff only. ``python3 benches/psr.py --split`` has not been run at 200
       steps a cycle, and the shares by supply domain are estimates.
   * - V3
     - At ss, 1.71 V and -40 C the V-to-I sink sat at the edge of triode at
       vl, the tail current's relative gain was 1.38 /V below vmid and
       0.96 /V above, and vbp sat at the load amplifier's floor at vh.
     - major
     - Sinks in weak inversion (80/1 um), a wider pair (120/0.5 um), a
       folded V-to-I with no PMOS diode in the control path, loads of 1.8 um
       a finger, and an amplifier sink of 16/1 um. The ``ring`` bench prints
       the gain below and above vmid.
     - ``signoff sim signoff/scivane.toml ring --corner ss --at temp=-40``:
       the tail current's relative gain is 0.78 /V below vmid and 0.80 /V
       above, and the frequency gain 0.50 and 0.47 /V. vbp sits at 292, 219
       and 148 mV at vl, vmid and vh there (operating point), with the
       replica 15 mV from its reference. ``kvco_step`` at tt, ss, ff and that
       crossing: replica loop 43.0 to 61.4 MHz with 81.4 to 89.3 degrees
       (earlier 30 fF arrays).
   * - V4
     - The fine change took 3.98 us rising and 2.57 us falling at ss, an on
       unit's Q at 1.3 GHz was 8.6 at ss, and the hold took 2.5 us (tt) to
       3.2 us (ss, -40 C) to bring vzero within 10 mV of vmid.
     - major
     - Hold: a follower of vmid, biased only while hold is asserted, drives
       both filter nodes through wide, short switches (low-threshold nfet,
       because both devices sit near threshold at vmid at ss and -40 C).
       Fine drivers: bypass switches from the kick nodes onto the gate while
       fast is high, and diode paths and a PMOS hold capacitor for the slow
       drive. The unit's Q is now given as measured (near 7.5 at ss, 14 at
       tt and 22 at ff); a 4 um switch would reach 10.5 at ss but raises the
       off share.
     - ``cp`` (hold from vl and vh, both nodes): 0.207, 0.295 and 0.155 us
       at tt, ss and ff, and 0.337 us at ss, 1.71 V and -40 C outside CI. ``finecap`` with the bypass off
       and on: code edge to 90% at most 2.63 us (ss, 33.6 fF cell) and
       2.26 us (ff, final cell) with the bypass off, at most 0.045 us with it
       on, and the final cell at ss pending. The ``model`` bench's decks (blocks of 01:47 UTC) give a
       hold of 0.207, 0.330 and 0.132 us and a fine slew of 2.55, 2.77 and
       2.34 us shaped and 0.009, 0.014 and 0.007 us bypassed at tt, ss and
       ff.
   * - V5
     - The buffer was judged with 0.55 V trapezoids while the ring swings
       0.16 to 0.30 V at 400 and 800 MHz and 0.09 V in band 0 at ss. On the
       ring's own swing clk_out reached 54.9% at ss with no mismatch, and
       54.23% in one of 20 mismatch samples.
     - major
     - The d2s and duty benches run the ring itself. d2s's feedback resistor
       was halved and its inverters doubled, and cgate's taper was set to a
       constant fanout with matched NAND2 pull-ups, so the duty holds at the
       swing there is. The swing was not restored, because the replica holds
       the DC swing and at speed the nodes settle only part of the way.
     - ``duty`` at tt, ss and ff with 20 samples: 47.52 to 51.92%, 48.78 to
       53.68% and 46.70 to 50.39%, both rows met. ``d2s`` at tt, ss and ff:
       ck duty 49.27 to 50.53%, 50.25 to 51.75% and 48.57 to 49.09% on the
       ring's own swing (0.159 to 0.304 V pp). ``psr`` measures the supply
       rejection at the swing there is (``swing_v`` 0.222, 0.138 and
       0.278 V pp at tt, ss and ff).
   * - V6
     - divn was built of static flip-flops, not the TSPC counter of the
       specification, and its ``.ic`` preset was lost at once, so the first
       fb edge of the alignment run was a matter of chance.
     - major
     - divn is a TSPC counter with the terminal count registered from state
       2 and a retimed output, and every unused state counts into the
       sequence. The loop bench presets nothing inside the dividers, and
       finds each preset's own fb edges by runs that differ only in the
       reference's edge times. The detector starts reset and not armed.
     - ``divn`` at tt, ss and ff: M = 4 to 8 exact, the change of M, and
       starts in states 0, 15 and 9, exact up to 2.8, 2.0 and 2.8 GHz
       against 1.10, 0.83 and 1.46 GHz required. ``div2`` toggles at
       3.6 GHz, the highest tested, at every corner. The loop bench's
       alignment at tt reached -0.0144% in 2 presets and 4 whole-top runs,
       with ss and ff not run.
   * - V7
     - ref and fb reached the detector with 58 and 99 ps edges; the pump put
       +0.70 fC a cycle into the filter at zero offset (tt); the dummy node
       sat 0.30 to 0.47 V below vctrl with up on at vh; the pfd bench could
       start stuck at ss and -40 C.
     - minor
     - Equal two-inverter input buffers inside pfd; make-before-break drive
       of both switch pairs (both switches of a pair were off for 35 to
       55 ps on each edge); dummy buffer followers at two units; the pfd
       bench starts every detector reset by ``.ic`` on its set nodes.
     - ``cp`` at tt, ss, ff and ss at -40 C: net charge at zero offset
       within -0.291 to +0.338 fC over vl to vh, dummy node 78 to 250 mV
       below vctrl with up on. ``pfd`` at tt and ss at -40 C: reset overlap
       193.5 and 296.0 ps, the bench starting reset. ``loop`` at tt: static
       offset -0.32 ps. pfd at ss and ff and the loop at ss and ff not run.
   * - V8
     - The loop bench used up to 2,068 s of CPU against a 2,400 s time-out,
       and on a busy machine the loop at ff passed its time-out.
     - major
     - The two-run form; a shorter band search (four oscillator runs); the
       transistor run holds 31 reference cycles after its start-up; every
       bench prints its CPU time.
     - ``loop`` ``cpu_s`` 1,883 s at tt under a load of 4 to 9, over the
       10 minutes aimed for. The time-out was raised to 100 minutes to keep
       the CPU under a third of it. ss and ff not run.

Review of the design at three corners
=====================================

The design was read against its own runs at tt, ss and ff: its netlists, the
loop, model, psr and osc benches, the pending list, and operating points of
the ring bias and ring at the crossings. The cases below are those that the
benches' judgement answers. W1 to W3 and W6 change the ring core and its
bias, and are given in the next section. Each
covering run is ``signoff sim signoff/scivane.toml BENCH --corner C`` on the
commit named (schematic).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W4
     - The loop bench at ff read locked = 0 (drift 29.7 ps over its last 20
       cycles), yet printed spur_dbc -75.39 dBc, which the README and
       datasheet listed as met.
     - major
     - A run judged unlocked prints no ``spur_dbc``, ``power_mw`` or
       ``carrier_mhz``, so those rows fail as not measured. The documents
       give the figures of locked runs only.
     - ``loop`` at ss on commit 2a7a52c, judged unlocked, printed neither,
       and sign-off read ref_spur and power as not measured. ``loop`` at tt,
       ss and ff on 738e1ed: locked at every corner, spur -55.26, -55.64 and
       -55.29 dBc.
   * - W5
     - Lock was judged on 20 cycles after 5 lead cycles with a 10 ps drift
       bound, while R C1 is 0.96 us (48 reference cycles) at tt, so a loop
       30 ps from its static error passed. The ff run started 21 ps from its
       own static error.
     - major
     - The last 20 errors are fitted to a level plus one exponential with
       the corner's measured R C1, and the movement still to come must be
       within 10 ps (``measure.slow_tail``). Run 1 restarts from a warm
       closed-loop run at the loop's own rest error and filter voltage, and
       run 2 lasts 3.6 us. Run 2's static error was not used, because at ff
       the whole top rests at 66.6 ps against run 2's 24.4 ps.
     - ``tests/test_measure.py``: records 30 ps off decaying with R C1
       (either sign) and with 0.85 R C1 read 0, a settled record reads 1.
       ``loop`` on 738e1ed: remaining movement -0.63, 8.41 and -3.18 ps at
       tt, ss and ff, locked at every corner. The ss run on 2a7a52c,
       started cold at the detector's static error, read 39.80 ps (unlocked).
   * - W7
     - The psr bench with the tone removed read 17.58 ps at ss and 6.05 ps
       at tt. At ss the ring was still drifting across the window, and at tt
       about 2.9 ps was the alternation of successive clk_out edges. At tt
       the ring's response and the buffer's delay nearly cancelled at 25 MHz
       (5.56 ps), and at 50 MHz the bench read 8.88 ps.
     - major
     - ``psr.tie_pp_ps`` is the added error: the tone run's clk_out edges
       less those of the same deck with a quiet supply from the same start,
       less their line. The ring's part, from o3p and o3n, is printed beside
       it, with the quiet run's own error, period jitter and alternation.
       The drift and the alternation are common to both runs and cancel.
     - ``tests/test_psr.py`` (a known modulation under a shared drift and
       alternation, a missing or extra edge must fail). ``psr`` on 6d86c9c:
       1.32, 9.36 and 12.49 ps at clk_out, 10.64, 4.42 and 15.00 ps at the
       ring, at tt, ss and ff. At 50 MHz (commit 4bad01d, 100 steps a cycle)
       5.79 ps at tt and 9.61 ps at ss. The tt figure is still a
       cancellation, which the ring's part shows.
   * - W8
     - A loop-bench deck at ss (band 12, vctrl preset 0.836 V) failed gmin
       and source stepping and ran 32 CPU-minutes in the transient operating
       point with no output, while the bench waited for a one-hour time-out
       and kept no log.
     - minor
     - One operating-point search a corner, in a start deck bounded at
       480 s of CPU. Every other whole-top deck sets every node to a saved
       state by ``.ic`` and runs on KLU. Each deck writes its log as it runs
       and is stopped at four times its expected CPU.
     - ``loop`` at tt, ss and ff on 738e1ed: the start deck converged in
       true gmin stepping at every corner, and no other deck searched.

Review of the ring core before drawing
======================================

W1 to W3 and W6 of the review at three corners change the ring core and its
bias, which the drawing issue lays out. They were repaired together, as the
ring bias and delay cell sections of the datasheet describe: tails split into
a fixed part on a filtered gate vbf and a control part on vbn, every standing
current on vbf, a filtered fold current, a replica of a third of a stage at
the ring's own lengths, wider loads and more current. Each covering run is
``signoff sim signoff/scivane.toml BENCH --corner C`` (schematic) on the
commit named, with ``--at temp=-40 --at vdd=1.71`` for the slow crossing.
The attempts that failed are in the failure notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The osc bench gave 927 MHz for the highest band at vh at ss, and the
       psr and loop benches found 800 MHz in band 0 itself there, so an
       extraction that slows the top band by 14% would leave no band at
       800 MHz at ss.
     - critical
     - 24 tail units a stage (about 1.24 mA at vmid at tt) with a quarter on
       the cross pair, Vsw near 0.67 V at tt, and a V-to-I that stays linear
       to vh at ss. The arrays are unchanged.
     - ``osc`` on 25168b1 (netlists as 66fa322 but for the amplifier's input pair and the start-up bypasses): highest band 1052.1 MHz at vh at ss, lowest band 357.14 MHz at vl at ff, overlap 61.11 to 72.37%. ``psr`` on 66fa322: swing 0.311, 0.256 and 0.363 V at
       800 MHz at tt, ss and ff; 800 MHz is band 2 at ss.
   * - W2
     - Jitter estimate 88.4, 97.3 and 83.3 ps at tt, ss and ff against 14,
       82.7 to 96.3 ps of it from the ring bias.
     - critical
     - Fixed tails on vbf (100 kohm into about 24 pF, native bypass at
       power-up); swing sink and V-to-I sinks on vbf; ib_ring from a
       filtered mirror gate in bias; control path a 7.5/3 um diode at
       150 uA and 3.75/1.5 um control units; replica a third of a stage.
     - ``model`` on 66fa322: 13.21, 16.65 and 11.92 ps (estimate) at tt, ss and ff; the row misses at ss and stands in ``signoff/pending``, where the replica's tails and load set half of the ring bias's part. ``kvco_step`` on 66fa322: Kvco pole
       at vl 24.74, 21.43, 24.93 and 28.60 MHz at tt, ss, ff and ss cold.
   * - W3
     - At ss, 1.71 V, -40 C, vbp sat at 27 mV at vh with the amplifier's
       sink in triode and the replica 118 mV under its reference; the V-to-I
       sink was 7 mV above saturation at vl.
     - critical
     - 2.8 um load fingers, native V-to-I inputs, every sink on vbf at the
       fixed unit's length. The ``replica`` bench runs each corner with its
       crossing, and three rows of the project's configuration hold it.
     - ``replica`` on 66fa322: vbp 0.471, 0.279 and 0.467 V, replica error
       2.24, 4.90 and 2.51 mV, sink margin 125.6, 89.6 and 58.5 mV at tt, ss
       and ff, each with its crossing.
   * - W6
     - res_xhigh_po of 0.35 by 131 um is 0.97 Mohm at tt, where the comments
       said 0.35 Mohm; the claim that 1.8 um load fingers kept vbp above the
       amplifier's floor at ss, 1.71 V, -40 C was untrue.
     - minor
     - Comments corrected in delaycell and ringbias. The ``resistors`` bench
       gives the poly values by operating point. The kit's xhigh poly has no
       temperature coefficient in ngspice.
     - ``resistors`` at tt: res_xhigh_po 0.35 by 131 um 966.0 kohm, res_high_po 0.35 by 100 um 100.5 kohm (commit 25168b1). ``bias`` at ss with the
       crossing on 66fa322: the cascode gates started from 0 V reach 90% in
       0.57 us and come within 5 mV in 14.9 us.

Review of the logic's sequences
===============================

Sequences that the logic bench did not cover were run on a copy of it around
the same model: a reference that stops for 1 us in lock, a reference 3% off
for 2 us, a write of N during a loss of lock, override entered and left, the
sticky status bit against the read edge, a rewrite of the current N, a
one-cycle reset and ten writes 3 us apart. The cases below were found, and
section 5 of the plan was made explicit where it was silent. Each covering
run is ``signoff sim signoff/scivane.toml logic`` on commit 96f4fff (model
plant, tt parameters).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L5
     - Locked at N = 12, the reference stopped for 1 us: loss of lock was
       raised with the gate closed, but the sequencer went straight to
       acquisition and reopened the gate 1.22 us after the loss, at 3.9 to
       6.0 ns of phase error.
     - major
     - After a loss of lock the count windows go on until one matches, and
       the full settling wait (220 cycles, lock windows in its last 56)
       starts there. No match within 5 us, or an acquisition time-out,
       reruns the search. A wait started at the loss itself was tried first
       and reopened the gate at 101.8 to 112.5 ps for stops 21 to 25 cycles
       into the window.
     - ``logic`` cases l5_reference_stop_0 to _27 (the stop at every cycle
       of the window): the gate reopens 4.96 to 5.52 us after the loss at
       27.5 to 54.3 ps. l5_loss_persists_125 and _160: the search reruns and
       the loop relocks in another band. On the logic before the fix every
       stop case missed.
   * - L6
     - The r1 and r3 cases took the cycle before the loss as
       ``cycles[index - 1]``, which after the harness's reset is the loss
       cycle itself, so their code checks could never fail.
     - major
     - Records are found by their own cycle number
       (``tests/logic/checks.py``), and r1 and r3 use that.
     - ``tests/test_logic_checks.py``: planted records in which a code
       moves must fail, and do. r1_loss_gate and r3_frequency_error pass.
   * - L7
     - After the reference stopped, the fine code stepped 6 to 7 with lock
       still 1 and the gate open, six cycles before the window ended and
       raised the loss.
     - minor
     - A drift step is made only at the end of a count window that matched.
     - The l5_reference_stop cases check that no code moves between the
       stop and the loss (all 28 missed before the fix). The dr2 drift cases
       give the same fine moves as before.
   * - L8
     - Codes written in override, then N, then override left: the loop
       waited 18.8 us for the acquisition time-out and the search rerun, or
       stayed in search failure until N was written again.
     - minor
     - Leaving override restarts the relock with a search, as a write of N
       does (register 1).
     - ``logic`` cases l8_leave_override and
       l8_leave_override_after_failure: relock in 8.605 and 9.185 us.

Review of the documents
=======================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Bandwidth said corner-independent; vl and vh bandwidths read as
       locked loops'; psr vctrl read as the top's.
     - minor
     - Gain 1/(Itail Rdeg); edge Kvco is the band's slope; psr leaves pump
       and comparator off vctrl.
     - CI run of ffe1072.
