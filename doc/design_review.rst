=====================================
Scivane clock generator: design review
=====================================

1. Findings on the plan
=======================

The plan was reviewed before any circuit was designed, by working concrete
cases through it at the worst corner and recomputing its budgets. Each finding
below was fixed in the plan, and no requirement was eased. The table gives the
failing case, its severity, the fix and the test or run that covers it. Where
the covering part is not built yet, the table says so, and the item stands in
``signoff/pending``.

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
     - Not built yet: the logic and its bench (pending ``logic``). The loop
       run at tt shows the transistor loop with no logic.
   * - DR2
     - Drift tracking steps on every flagged compare while the fine switch
       gate is still below threshold, so the code runs away and the loop
       slips.
     - critical
     - Act on a flag only when present on several consecutive compares, then
       ignore wcomp for 4 us; shape the fine drivers so that the capacitance
       takes at least 1 us from 10 to 90%.
     - ``finecap`` bench at tt (unit capacitance against time, section 5 of
       the datasheet). The logic case and the model run are not built yet.
   * - DR3
     - With the poly temperature coefficient the RC spread is +33% / -27%,
       and at a bottom-plate fraction of 0.2 the 3 mW ring cannot reach
       800 MHz at ss nor 400 MHz at ff.
     - major
     - Window of +-15%, array sized from C_top and C_bot at p = 0.2
       (Cu about half of Cf), I0 about 0.9 mA a stage.
     - ``tuning`` bench at tt, all 32 bands at p = 0.2 and the four highest
       at 0.05. The osc bench at every corner is not built yet (pending
       ``osc``).
   * - DR4
     - The search holds vctrl at vmid, so at ss an end band that reaches
       800 MHz only at vh reads too slow and the search fails.
     - major
     - Keep an end band when the target is within the window's reach and
       start acquisition with the fine code at its end.
     - Not built yet: logic bench cases (pending ``logic``).
   * - DR5
     - At power-on the search runs on a silent ring and acquisition has no
       exit.
     - major
     - Wait for the bias and two equal nonzero counts, time acquisition out
       after 5 us, rerun once, then flag search failure.
     - Bias start-up time from the ``bias`` bench at tt. The logic cases and
       the model cold start are not built yet.
   * - DR6
     - The fine array is still slewing when the search starts after a write
       of N, so the search ends two bands off.
     - major
     - Wait for the fine slew before the first count (1.2 us in the relock
       budget); step the fine array toward the centre when a rail stays
       flagged with matching counts.
     - Not built yet: logic cases and model.relock_us from both end codes.
   * - DR7
     - Five decisions in 3 us leave 22-cycle windows and a kept band up to
       10% off, so vctrl settles past vh.
     - major
     - Windows of at least 24 cycles; relock budget restated.
     - Not built yet: logic case and model.relock_us.
   * - DR8
     - The replica loop is a pole of Kvco(s) inside the PLL loop; below
       20 MHz it adds 2 to 2.5 dB of peaking.
     - major
     - Replica loop bandwidth at least 20 MHz with 60 degrees of margin;
       Kvco(s) from a vctrl step bench.
     - ``kvco_step`` bench at tt. The model's peaking at vl and vh is not
       built yet.
   * - DR9
     - The bandwidth targets left out C2 and the sampling delay.
     - minor
     - Targets restated with both; C2 is C1/40.
     - Behavioural AC deck and ``scivane.linear`` with C2, the half-period
       delay and the replica pole.
   * - DR10
     - The osc and loop benches' CPU time was under-estimated.
     - major
     - One start-up per band, each bench simulates only what its figures
       need, the loop run starts in lock, and every bench prints its CPU
       time.
     - ``loop.cpu_s`` printed by the loop bench at tt. The bench at ss is
       run by sign-off but is not yet timed within the limit.
