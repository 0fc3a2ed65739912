======================================
Scivane clock generator: design review
======================================

1. Findings on the plan
=======================

The plan was reviewed before any circuit was designed, by working concrete
cases through it at the worst corner and recomputing its budgets. Each finding
below was fixed in the plan, and no requirement was eased. The table gives the
failing case, its severity, the fix and the test or run that covers it. Where
the covering part is not built yet, the table says so, and the item stands in
``signoff/pending``. Every bench figure in the tables is from the schematic
(junction areas and estimated wire loads, nothing extracted), made by
``signoff sim signoff/scivane.toml BENCH --corner tt`` or by the sign-off run,
and figures marked model come from ``python3 benches/behave.py``.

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
     - ``finecap`` bench at tt: the capacitance takes 1.16 us (rise) and
       1.20 us (fall) from 10 to 90%. The logic case and the model run are
       not built yet.
   * - DR3
     - With the poly temperature coefficient the RC spread is +33% / -27%,
       and at a bottom-plate fraction of 0.2 the 3 mW ring cannot reach
       800 MHz at ss nor 400 MHz at ff.
     - major
     - Window of +-15%, array sized from C_top and C_bot at p = 0.2
       (Cu about half of Cf), I0 about 0.9 mA a stage.
     - ``tuning`` bench at tt, all 32 bands at p = 0.2 and the four highest
       at 0.05: 286.6 MHz to 1415 MHz, smallest overlap 60.8%. The arrays'
       band capacitance ratio at p = 0.2 is 2.84, short of 3.4, so ss and ff
       are expected to miss. The osc bench at every corner is not built yet
       (pending ``osc``).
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
     - ``kvco_step`` bench at tt: replica loop 126 MHz with 70 degrees of
       margin, Kvco pole 80 MHz (also run at ss and ff, 104 and 122 MHz).
       The model's peaking at vl and vh is not built yet.
   * - DR9
     - The bandwidth targets left out C2 and the sampling delay.
     - minor
     - Targets restated with both; C2 is C1/40.
     - Behavioural AC deck and ``scivane.linear`` with C2, the half-period
       delay and the replica pole: 2.09 to 3.18 MHz and at most 1.08 dB
       with Kvco +-15% (model).
   * - DR10
     - The osc and loop benches' CPU time was under-estimated.
     - major
     - One start-up per band, each bench simulates only what its figures
       need, the loop run starts in lock, and every bench prints its CPU
       time.
     - ``loop.cpu_s`` from the sign-off run: 578 s at tt, 559 s at ss and
       1033 s at ff, inside the 25 minutes at tt. The ``tuning`` bench took
       1499 s at tt, over the 8 minutes planned for the osc bench (pending
       ``tuning_cpu``).

2. Findings of the second review
================================

A second reading of the plan and the specification, with no simulation,
found the cases below. Each was checked against the design as it stands. The
logic and the model are not built yet, so each case that bears on them is
written into the rules that the logic must keep (datasheet, section Control
logic) and stands in ``signoff/pending`` until its bench case exists.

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
     - Not built yet: a logic bench case of clk_out after loss of lock
       (pending ``logic_loss_of_lock_gate``).
   * - R2
     - The search waits a fixed 1.2 us for a fine slew with no upper bound.
       A driver meeting the 1 us minimum can need about 3 us, so the search
       counts with the old capacitance and picks a band past the window.
     - major
     - Bound the time from a code change to settled capacitance at every
       corner, measure it, and use the measured value in the model and in
       the logic's wait.
     - ``finecap`` bench at tt: 1.16 and 1.20 us from 10 to 90%, and
       2.28 us from the code edge to 90% of the change, over the planned
       1.2 us. Other corners, the model and the logic's wait are not built
       yet (pending ``fine_slew_bound``).
   * - R3
     - With the fine array used up and vctrl at a rail the output settles 2%
       fast. Counts of 24 and 25 in a 24-cycle window never differ by two
       and never mismatch twice in a row, so loss of lock is never raised.
     - major
     - While locked, keep a running difference of fb and reference edges
       across windows and raise loss of lock when it has moved by two.
     - Not built yet: a logic bench case with a lasting 2% error (pending
       ``logic_frequency_error``).
   * - R4
     - The relock figure ends when the gate opens, which can come while
       2.5 ns of phase error remain, 2.7 us before the error is within
       100 ps.
     - major
     - End relock at the later of the first clk_out edge and the error's
       last entry into 100 ps, and declare lock only after that entry.
     - Not built yet: the model's relock run (pending
       ``model_relock_end``).
