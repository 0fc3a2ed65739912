===========================================
Scivane clock generator: design failures
===========================================

.. sectnum::

Each failure met while the blocks and benches were designed is kept below with
its cause and its fix. Every run was on the schematic at tt unless a note says
otherwise.


Closed-loop bench failures
==========================

The failures met while the ``loop`` bench was built are listed below, each
found in ``signoff sim signoff/scivane.toml loop --corner tt``.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - The band search stopped with a failed measure in band 15.
     - The bench measured 20 periods in a 24 ns window, which holds only 19
       at 800 MHz.
     - The edges of ck are taken from the waveform and every edge in the
       window is counted, with at least six required.
   * - In the alignment run fb rose at 1.1 ns and then stayed low for 45 ns,
       while vctrl fell by 0.25 V.
     - The DC operating point left the divider's retiming flip-flop set and
       its counter in an unused state. The early fb edge set the detector's
       down output, which stayed on until the first reference edge.
     - The bench presets the phase detector to reset and the divider to
       state 8 with ``.ic`` on their nets, so fb's first edge comes at
       44 ns, after the ring has started.
   * - The bench had not finished after 30 minutes.
     - A run of 2.9 us at a 20 ps time step, on about 1,000 transistors at
       about 1 s of CPU a simulated nanosecond. Loosened tolerances, the KLU
       solver, gear and device bypass did not cut the Newton iterations
       (about five a time point).
     - A 40 ps time step (0.25% on frequency against 20 ps, half the CPU)
       and a run of 0.5 us after the step plus 22 reference cycles, which the
       behavioural loop showed to be enough for a settling read at this run
       length.
   * - The first locked run showed a step of 953 ps, not 1 ns.
     - The bench allowed a fixed 80 ps for the two reference buffers, which
       take about 125 ps at tt with the source's edge.
     - The alignment run measures the delay of a copy of the buffers at the
       corner, and the bench prints it (``ref_delay_ps``) and the step it
       saw (``step_ps``).
   * - At ss the loop held 800 MHz but the last 20 edge errors averaged
       102 to 109 ps over two runs, over the 100 ps of the lock figure.
     - Unfinished acquisition, not a static offset. The closed loop settles
       about 5 mV above the oscillator-alone preset at ss, so the run also
       answered a small frequency step, and the last 20 errors still fell by
       2.45 ps a cycle when the 0.94 us run ended.
     - The bench presets vctrl from the whole top's own counted frequency,
       judges lock with a bound of 10 ps on the drift of the last 20 errors,
       and takes settling from the specification's two-run form (design
       review, V1).
   * - Two whole-top alignment decks that differed only in the vctrl preset
       started the dividers in different states (first fb edge from ck edge
       29 in one, an extra fb edge at 1.1 ns in the other), so fb edges taken
       from one run did not hold in the next.
     - Any change of the deck can change the state that the operating point
       leaves in the dividers.
     - Every preset gets its own runs, which differ only in the reference's
       edge times.
   * - In an alignment run the ring slowed from 829 to 659 MHz in 40 ns
       while the detector should have been idle, and a preset read -10.9%.
     - With fb high at the operating point the down flip-flop's precharge
       node was left high, and the first moment set dn.
     - The detector starts reset and not armed (``.ic`` on its set and
       precharge nodes), and the bench fails when the counted frequency
       moves by more than 0.1% across the count.
   * - Short counts of the whole top's frequency read up to 0.2% off.
     - The ring reaches its frequency only about 20 ns after the kick (0.3%
       high at 11 ns), and the dividers load ck in a pattern that repeats
       every 16 ck edges.
     - Count one whole fb period, starting at least 20 ns after the start.
   * - Started at zero phase error, the first corrected loop drifted by
       -24.6 ps over its 20 locked cycles.
     - The pump's static offset: +0.68 fC a cycle is about -35 ps at 20 uA.
     - The pump's net charge was cut (section Phase detector, charge pump and
       loop filter design failures).
   * - The loop bench's one start at ss failed in the band step (``bands: ck
       gave 5 edges in segment 1``).
     - Band 16, one of the two probe bands, runs near 400 MHz at ss, too slow
       for the 14 ns count.
     - The probes are at codes 2 and 12, both above 500 MHz at ss. The band
       step alone then gave band 2 at ss.


Behavioural loop failures
=========================

The failures met while building the behavioural loop are listed below with their cause and fix.

Clock nodes loaded by the delay lines
-------------------------------------

The first transient held ref and fb at 86 mV instead of 1.8 V, and the detector never saw an edge. The 50 ohm lines
that delay each clock for the latch set pulse hung directly on the clock nodes, which sit behind 1 kohm. A unity
voltage buffer now drives each line.

Edge error too coarse at the default tolerance
----------------------------------------------

At the default ``reltol`` of 1e-3 the first edge error read 991.7 ps for a 1 ns step, and the settling read 848.9 ns
against 924.4 ns. The error is the simulator's own at that tolerance, because the same deck at 1e-4 and at 1e-5
agrees within 1.2 ns. The deck now sets ``reltol=1e-4``.

No pi in parameter expressions
------------------------------

ngspice refused ``2*pi`` in ``.param`` and element expressions (undefined parameter pi). Both decks now define
``pi`` as a parameter.

A failed transient exits cleanly
--------------------------------

With n = 0 the transient's operating point failed, but ngspice still ended with exit status 0 and wrote no waveform.
A waveform left by an earlier run would then have been read as this run's. The driver now deletes the waveform before
each run and fails when it is missing.

Half-period delay and the step response
---------------------------------------

This is a disagreement, not a fixed fault. The linear model with the half-period sampling delay puts the peak error
9 to 44% above the transient, while the settling agrees within 0.6%. The delay-free model matches the peak error
within 0.7%. The sampling delay has been kept in the AC deck and in the linear model's defaults, because the
architecture's loop targets include it, and the difference is reported beside the figures.


Bias design failures
====================

The failures met while the bias block was designed are listed below with
their cause and fix. Each was found in the run
``signoff sim signoff/scivane.toml bias --corner tt`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - ib_ring changed by 0.074 /V of 25 MHz supply ripple, against the
       0.04 /V budget.
     - The cascode gate was a diode with a resistor to vss, so at 25 MHz it
       sat 6.5% of the ripple off vdd and the mirror drains moved with it.
     - The diode is fed by an NMOS sink. The figure stayed at 0.076 /V, and
       the gate was still 4% off vdd, because the sink copies the op-amp
       tail resistor's current, which follows vdd.
   * - ib_ring still changed by 0.076 /V at 25 MHz.
     - Cascode units of W/L 10/0.5 gave ib_ring about 60 fF of drain junction
       and overlap to vdd. Their displacement current at 25 MHz is about 10%
       of 100 uA per volt of ripple.
     - Cascode unit W/L 1/0.5, which brought the figure to 0.058 /V.
   * - ib_ring changed by 0.058 /V, and the mirror drains sat only 0.2 V
       under vdd (compliance error 0.6% at 0.4 V).
     - A narrow cascode needs 1.36 V of gate-source voltage at 10 uA. The
       master's own displacement current moved vrref, and the fast op-amp
       (W/L 4/1 pair, about 70 uS) fed it back as 3 mV/V of gate-source
       ripple on every mirror. The cascode gate was still 3.5% off vdd.
     - Cascode length 0.15 um (about 1.0 V gate-source), an op-amp pair of
       long devices (about 20 uS), 1 pF on the sink's gate node to vss and
       2 pF from the cascode gate to vdd. The figure fell to 0.018 /V.
   * - Start-up took 6.9 us after the op-amp gm was lowered.
     - At power-up the 8 pF gate capacitor holds the mirror gate at vdd,
       and the op-amp tail slews it down by 1.27 V. With a W/L 1/4 pair the
       tail sat at 0.09 V, deep in triode, which cut its current further.
     - Input pair W/L 4/4, and a start-up device that pulls the gate down
       while vrref is low and is held off by a sense device once the master
       conducts.
   * - The first start-up device (W/L 1/1) drove ib_ring to 345 uA, 3.5
       times its value, for about 0.5 us.
     - It pulled the gate down at an estimated 40 V/us, faster than its own
       release, so the gate overshot and the op-amp had to slew it back.
     - Kick device W/L 0.42/8 (about 1 V/us). Start-up takes 2.48 us after
       the ramp, and ib_ring never exceeds 100.03 uA.

One weakness remains. The op-amp tail sits near the edge of saturation
(0.19 V on its drain), because the input pair needs about 0.71 V of
gate-source voltage at a 0.9 V input. It works at tt, and the slow corner
has not been run.


Phase detector, charge pump and loop filter design failures
===========================================================

The failures met while the pfd, cp and lpf blocks were designed are listed
below with their cause and fix. Each was found on the schematic at tt, in the
run ``signoff sim signoff/scivane.toml pfd --corner tt`` or
``signoff sim signoff/scivane.toml cp --corner tt`` as named.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - pfd: up and dn were both high for 884 ps at zero offset, against
       about 250 ps (pfd run).
     - The reset was an AND of the two states followed by three inverters
       0.5 um long, and the state nodes themselves were slow.
     - Minimum-length delay inverters, which gave 561 ps.
   * - pfd: 561 ps of overlap (pfd run).
     - The state inverter output took 120 ps because it drove a keeper 1 um
       long, the reset gate and a 3 um output driver. The recharge of ub took
       140 ps against the keeper and the ref stack that was still on.
     - State inverter 2/1 um, ub pull-up 2 um, keeper 0.5 um long,
       transmission gate 1 um, and two of the three delay inverters removed.
       With a weaker cross-coupled output pair (0.3 um long) the overlap was
       297 ps.
   * - pfd: 297 ps of overlap (pfd run).
     - The reset waited for the state inverter, an AND gate and its
       inverter.
     - Reset taken as a NOR of the set nodes ub and db, which gave 235 ps
       (237.5 ps with the final pump load) and 5 ps of output skew.
   * - cp: with up held on at vl, the dummy node sat 609 mV under vctrl, at
       about 0.04 V, and the sink's drain collapsed (cp run).
     - The only follower had an nfet input pair. At 0.65 V its tail had about
       0.1 V and could not supply the 20 uA that the sink draws from the
       dummy node.
     - A pfet-input follower in parallel on the same output, each tail one
       unit of 20 uA. The dummy node then sat 181 mV under vctrl, and the
       sink stays saturated.
   * - cp: net charge of 1.06 fC a cycle at zero offset (cp run).
     - The nfet steering switches were half the width of the pfet switches,
       so the charge injected at turn-off did not cancel.
     - nfet switches 2/0.15 um like the pfet switches, which gave 0.85 fC,
       and 0.70 fC after the mirror change below. The remainder is listed as
       open in the datasheet section (35 ps of static phase offset).
   * - cp: up current 1.7% low at vmid, and a worst mismatch of 2.7% from vl
       to vh with the wider nfet switches (cp run).
     - The pfet diode sits at 1.21 V source-gate, the source at about
       0.7 V source-drain, and the nfet that feeds the pfet diode at 0.59 V
       against 0.76 V in the ib diode. Devices 2 um long turned these
       differences into current.
     - Every mirror device 4 um long with twice the width, which gave a
       worst mismatch of 1.66% from vl to vh.
   * - cp: hold took 3.0 us to bring vzero within 10 mV of vmid (cp run).
     - The transmission gates (2/0.5 and 4/0.5 um) added about 5 kohm (estimated from the
       settling time) to the 10 kohm vmid source.
     - Gates of 4/0.5 and 8/0.5 um, which gave 2.5 us. The rest is the
       10 kohm source and the 61.5 pF filter.
   * - cp: net charge of +0.28 to +0.92 fC a cycle at zero offset over vl
       to vh (loop and cp runs at tt).
     - Both switches of each steering pair were off for 35 to 55 ps on every
       edge, because their gates cross near threshold, and the charge stored
       on the current sources meanwhile went into the filter.
     - Make-before-break drive of each switch pair.
   * - cp: the hold still took 2.5 us (cp run at tt).
     - The hold switches passed vmid's 10 kohm divider straight to C1, and
       at 4/0.5 and 8/0.5 um both switches sat near threshold at vmid (11
       and 1 uA with 0.18 V across at tt).
     - A follower of vmid, biased only while hold is asserted, and
       16/0.15 um low-threshold nfet and 32/0.15 um pfet switches.


Ring oscillator and its bias: design failures
=============================================

Each failure met while the ring, its bias and their benches were designed is
listed below with its cause and its fix. All runs were on the schematic, at
tt unless a note names another corner. Figures marked design-time or
estimate come from exploratory runs that no bench keeps.

Stage gain short of 3
---------------------

An input pair with triode loads alone gained 1.3 to 2.9 at the balanced point
for pair widths of 8 to 32 um (design-time DC sweeps, 0.9 mA tail). The gain of
such a pair is about (gm/Id)(Vsw/2), so 3 needs gm/Id near 11, and the 32 um
pair already loaded each node with 80 fF. A cross-coupled NMOS pair on its own
tail (4 of the 18 tail units) now adds a negative conductance of about half
the loads'. The stage gains 3.68 with the pair at 16 um (``ring`` bench). With
the cross pair removed, the ring core did not oscillate in band 0
(design-time).

Double-length loads cost range
------------------------------

Loads of 0.3 um length needed 24 to 32 um of width, and the fixed node load
rose from 58 to 81-93 fF (design-time, lumped ring). The ratio of the
frequencies at 258 and 1002 fF of load fell from 3.36 to 3.12, below the 3.39
that the span targets need. The loads stay at 0.15 um, and only the tails use
twice the minimum length.

Relative gain below target and compressed at vh
-----------------------------------------------

With Rdeg + 2/gm = 1.667 V / I0 (Rdeg 64 kohm) an earlier ``ring`` bench, with
a lumped band 8 load, read 0.476 /V, and the upper half of the window gave only
0.42 /V. The tail current rose 0.67 /V below vmid and 0.59 /V above
(design-time DC sweep). The ring's frequency
rises only about 0.75 times as fast as its tail current, because over the
ring's partial swing the triode loads' resistance falls more slowly than 1/I.
Rdeg was cut to 42.2 kohm, set from the measured frequency, which gives
0.60 /V averaged over the bands at ``pbot`` 0.2 (``tuning`` bench).

The relative gain depends on the band (open)
--------------------------------------------

The ``tuning`` bench reads 0.656 /V in band 31 and 0.525 /V in band 0 at
``pbot`` 0.2, and 0.501 /V in band 0 at 0.05. A light node load makes the
frequency less sensitive to the tail current, so the gain is the same in every
band only to within +-13%. It is not fixed. Loads deeper in triode (narrower,
with vbp nearer VSS) should flatten it, at the cost of headroom at ss.

Offset and current error in the V-to-I
--------------------------------------

The halves of the degenerated pair differed by 10 mV at vctrl = vmid, because
M4's drain sat at VDD and M3's at 0.8 V (DIBL). A dummy diode now loads M4 like
M3. The 4:1 split of ib_ring gave 23.5 uA instead of 25 uA at L = 0.5 um,
because the copies see half the diode's Vds. At L = 1 um it gives 24.2 uA
(design-time operating points).

Replica loop slewed
-------------------

The first load amplifier ran 10 uA a side into 1 pF. Its small-signal loop was
fine (50 MHz, 79 degrees, design-time), but a 0.25 V vctrl step moved vbp at
only 9 mV/ns. After the step the frequency first fell 4% and took about 15 ns
to settle within 0.1% (design-time). The amplifier now runs 25 uA a side with its input pair near
strong inversion, into 0.5 pF: 126 MHz and 70 degrees (``kvco_step`` bench),
and the frequency is within 0.1% 10 ns after a 0.25 V step (design-time).

Bench windows past their segment
--------------------------------

The first ``ring`` run read eight periods at vl from 19 ns and ran past the
step at 32 ns, so the run was voided by the bench's own check. The segments
are now 36, 28 and 28 ns long.

Loop-gain normalisation divided by zero
---------------------------------------

In ``kvco_step`` the closed-loop response normalised to its own first point
gave G = 1 there, and T = G/(1-G) divided by zero. The normalisation now takes
the loop gain at 1 kHz as 1e6.

Tuning bench too slow (open)
----------------------------

The first ``tuning`` version took 130 s a band, because it saved every node
and its run lengths used a loose frequency estimate. It now saves only o3p
and o3n, takes its run lengths from a fit of earlier runs and measures three
periods a segment. The whole bench still takes 1499 s of CPU at tt, against
the 10 minutes of DR10. The arrays' 500 transistors set the cost of a time
step, and the 10 ns after each vctrl step set most of the simulated time. A
copy of only the ``d2s`` input stage gave the same frequencies within 0.01%
and saved no measurable time (design-time), so the whole ``d2s`` stays. The
``tuning`` bench is now a make target outside CI, and the ``osc`` bench,
with one start-up for each group of bands, replaces it in CI.

Node swing at speed (open)
--------------------------

The replica holds the DC low level at VDD - 0.55 V, but the ring's nodes
settle only part of the way at speed, and swing 0.22 V peak to peak in band 8
(``ring`` bench). Moving cross-pair current from 4 to 6 of 18 units raised the
swing from 0.31 to 0.37 V but cut the frequency by 23% (design-time, lumped
load), which the highest band cannot spare. The swing was not restored. The
buffer, duty and supply-rejection benches now run from the ring itself, so
their figures hold at the swing there is.

Supply rejection about 2.5 times its limit
------------------------------------------

The first design gave 75.29 ps pp at tt in the ``psr`` bench, against 25 ps.
vbp followed vdd only to 0.776 at 25 MHz, so the loads' Vsg carried 24% of
the ripple, and the ring core and ring bias paths of 1,806 and 1,458 MHz/V
cancelled only to about 400 MHz/V (estimates). Longer tails and more
decoupling on vbp changed little, because the replica loop, not the
decoupling, set vbp. The fix folded the V-to-I, cascoded every tail, and
decoupled vref and vbp to vdd (datasheet, section Supply rejection bench,
attempts 1 to 7). The bench gave 26.62 ps at tt after attempt 5.

psr band scan with too few edges
--------------------------------

The first psr run scanned bands up to 31 in 9 ns segments, and band 31
(about 350 MHz) gave two edges after the 3 ns settling, so the run failed.
The scan stops at band 24 and takes the period from as few as two edges.

psr ripple run 0.9% fast
------------------------

The vctrl runs of the first psr bench drove vctrl through 1 kohm into the
loop filter, whose R-C1 branch pulled vctrl by about 15 mV for a microsecond
after each step. The vctrl fitted for 800 MHz was off, and the ripple run ran
at 807 MHz. The vctrl runs now drive vctrl through 10 ohm with no filter, and
the filter is in the ripple run only.

Cascode gate held at zero
-------------------------

With the cascode gate fed from a PMOS on vbp alone, the operating point
settled with vbp at 1.70 V and every cascode gate at 0 V. With the tails off
the replica's low level sits at vdd, so the amplifier drives vbp high, which
keeps the PMOS off. A 0.35 Mohm ``res_xhigh_po`` from vdd now starts each
cascode gate.

psr tuning run not settled after the replica loop slowed
--------------------------------------------------------

With 2 pF on vbp the Kvco pole fell from about 80 to 17 MHz, and the 5 ns
settling of the vctrl run left band 9 reading 758.6 MHz at vmid against
808.2 MHz in the scan. The ripple run then ran at 853.6 MHz, the one
correction overshot to 789.3 MHz, and the bench failed. The vctrl run now
holds each level 26 ns and settles 18 ns.

Ring bench window at ss
-----------------------

With 40 ns levels the eight-period window from 27 ns overran the vl level at
125 C (about 560 MHz), and the ``ring`` run failed on its own overrun check.
It now takes six periods.

vbp at the amplifier's floor at the cold slow crossing
------------------------------------------------------

After the supply-rejection fix, ``ring`` at ss, 1.71 V and -40 C still put
vbp at 35 mV at vh, with the replica's low level 67 mV above its reference,
so the frequency rose only 0.27 /V above vmid against 0.43 /V below. The
loads were 1.4 um a finger and needed more Vsg than 1.71 V gives at that
corner. They are now 1.8 um a finger, and vbp sits at 148 mV at vh there
(operating point).


Capacitor arrays: design failures
=================================

Each failure met while the arrays were designed is listed below with its cause
and its fix. All runs were at tt on the schematic.

Keeper capacitance on the off plate
-----------------------------------

With a 4 um switch, a keeper of 0.42/4 um left an off unit with 9.7 fF at
1.3 GHz (q = 0.32 at pbot 0.2, j = 0.27). The keeper's inverted channel, gated by the grounded
enable, hangs on the off bottom plate. At 1 GHz it is a long distributed RC, so
its loss hardly depends on L while its capacitance grows with L. The keeper
was shortened to L = 1, which gives j = 0.135 with the 3 um switch. A keeper
of L = 0.15 is no better (j = 0.27 with the 4 um switch), because its low
resistance grounds the plate.

Off capacitance read at 100 MHz
-------------------------------

A first measurement at 100 MHz read an off unit as 19.5 fF, against 7.5 fF at
1 GHz. The keeper's channel resistance, tens of kilohms, is comparable to the
bottom plate's reactance at 100 MHz and shunts it toward VDD. The bench now
measures at 1 GHz, within the ring's range.

Slow driver too slow to reach the window
----------------------------------------

A plain RC cannot give a 1 us capacitance change within 3 us, because the
window (0.70 to 0.90 V) is narrow and far from the rails. A single kick
capacitor from a buffered code node then gave 10-90% times of 1.01 and 1.06 us
but 2.65 us from the code edge to 90% on the falling side, since the falling
kick landed at 1.25 V, well above the window. A capacitor across each of the
two split resistors now kicks the gate on its own edge only, to 0.52 V rising
and 1.03 V falling. The 10-90% times are 1.16 and 1.20 us and the worst delay
is 2.28 us.

Bench too slow with two whole arrays
------------------------------------

The first ``finecap`` deck simulated two whole fine arrays and four static
units at a 20 ps step for 6 us. It had used more than 10 minutes of CPU
without finishing and was stopped. The deck now simulates one unit and driver
for each direction, wired as in ``finearray``, and takes the settled values
from the small-signal admittance (89 s of CPU).

Range ratio short at pbot 0.2
-----------------------------

With q = 0.251 at pbot 0.2 the 30 fF unit gave an array node capacitance of
317 fF in the highest band and 1010 fF in the lowest, a ratio of 2.84 with a
60 fF fixed load, short of the 3.4 that the range plan needs. The first
``osc`` run at ff (30 fF unit, first ring) then gave 408.3 MHz for the lowest
band at vl, over the 400 MHz of the range row, while tt gave 286.5 MHz. The
lowest band at ff runs 1.42 times its tt frequency, more than the 1.31 that
band 8 showed in the ring bench, and the unit had been sized with no room at
ff. The highest band at vh was 1083 MHz at ss (a partial run, from its first
deck). The unit was enlarged to 33.6 fF, which lowered the lowest band by 10%
and the highest by 7% at tt (257.2 and 1317.2 MHz). After the revised ring
loads and V-to-I were merged, the lowest band at ff read 388.2 MHz (3% under
the row) and the highest at ff 1789.9 MHz, so the unit went to 36.1 fF.

Fine slew over 3 us at ss and under 1 us at ff
----------------------------------------------

With a plain RC after the kick, the ``finecap`` bench gave 3.98 us from code
edge to 90% rising at ss and, once the RC was shortened for ss, 0.90 us
(rise) and 0.94 us (fall) from 10 to 90% at ff. The xhigh poly and the MIM
both follow the corner (ngspice showed the poly 15% high at ss and 15% low at
ff, with no temperature change), so the RC is 1.7 times slower at ss, while
the unit's gate window is 0.30 V wide at ss and 0.15 V at ff. A diode in each
path (slower when cold) and a PMOS hold capacitor (less charge when hot) were
added, and the kicks re-sized.

Osc bench band steps read unsettled
-----------------------------------

The first ``osc`` runs stopped with "period moved 3.7% within its window" at
tt (band 7 to 8) and 1.9% at ss (band 15 to 16). A band step that switches
units off leaves their bottom plates at 0 V, and the keepers take several
nanoseconds (more when hot) to lift them, so the frequency creeps for up to
20 ns at ss. The wait after a band step now grows by 2.5 ns for each doubling
of the units switched off, scaled by the corner's speed, plus 1.2 periods for
the ring's own recovery.

Osc bench over its CPU aim
--------------------------

The first ``osc`` version took 406 s of CPU at tt and 895 s at ff, and with
the new fine drivers 958 s at tt, against the 6 minutes aimed at. Most of the
time is waiting after steps, at a time step set by the fastest band of a
deck. Windows of one period, judged against the period before, a time step of
a twentieth of the fastest period, shorter fixed waits and a two-transistor
bypass in place of a four-transistor tristate cut the time points. The CPU
per time point moved between 10 and 28 ms with the load of the machine, so
the bench prints its time points beside its CPU time.


Clock buffer and output gate design failures
============================================

Each failure below was seen in a tt run of the block's testbench on the
schematic.

d2s stopped toggling at 2.4 GHz
-------------------------------

With minimum self-biased inverters (0.42/0.84 um) ck toggled up to 2.0 GHz only.
At 2.4 GHz the first inverter's output swing fell to 0.7 V, the second
inverters no longer crossed over, and the weak cross-coupled pair held sharp_b
low, so ck stayed high. A longer cross-coupled pair (0.3 um) changed nothing.
Doubling the first inverters to 0.84/1.68 um raised the limit to 2.4 GHz for
19 uW more at 800 MHz, and the longer cross-coupled pair was dropped.

clk_out duty below that of ck
-----------------------------

The first cgate gave 48.2% at 800 MHz from a ck of 50.8%, because the rising
edge of clk_out came about 33 ps late through the NAND2's stacked NMOS and the
8 um output PMOS. Widening the NAND2 NMOS to 1.4 um and the output PMOS to
11 um overshot to 53.0%. With the output PMOS at 9.6 um the duty is 51.4% at
800 MHz and 50.6% at 400 MHz.

Testbench measurements
----------------------

The first toggle search in the d2s testbench used ``meas`` crossings, which
fail at a frequency where ck no longer toggles, and the sign-off run reports
every failed ``meas`` as a missing figure. The search now counts threshold crossings of the
stored waveform, which gives 0 at such a frequency. In the cgate testbench the
figures computed before ``linearize`` were lost with the transient plot, so
they are now held in control variables before the runt count.

Duty at ss near its limit
-------------------------

On the ring's own swing, clk_out reached 54.9% at ss and 800 MHz with no
mismatch (duty bench). cgate's last stage drove 200 fF at a fanout of about
9, and its NAND2 pull-ups were weaker than the inverters', so across cgate ss
added 3.7% where tt added 1.0%. The taper now has a constant fanout and the
NAND2 pull-ups are 1.5 um, which put clk_out within 0.4% of ck at every
corner.

Duty spread over mismatch
-------------------------

With 0.84/1.68 um first inverters the 20 samples of the duty bench had a
standard deviation of 1.1% at tt and 1.3% at ss, and the largest at ss was
54.23%. In the two extreme samples at tt the first inverters' outputs were
2.2% apart, because each first inverter's trip point sets its chain's duty
through the feedback resistor. Doubling the first and second inverters
brought the ss samples to 49.26 to 52.70% (standard deviation 0.84%), before
the revised ring bias and arrays were merged.

Duty too slow to settle in a short run
--------------------------------------

With the 260 kohm feedback resistor and the 53 fF coupling capacitor the duty
crept from 23% at the ring's first cycles to 50% over about 20 ns. At
130 kohm it is within 0.3% after about 10 ns.

Toggle sweep counted across window edges
----------------------------------------

The first swept d2s copy counted ck edges in a fixed window, which gave one
edge more or fewer than input periods where ck did toggle. The count now runs
from the first to the last input crossing in the window.

Duty bench CPU after the merge of the fine drivers
--------------------------------------------------

The merged fine drivers doubled the time of each Newton iteration of the duty
deck (24.3 s of matrix load against 11.9 s for the same 6400 iterations), and
the operating point took about 1900 iterations against 670. The fine units
are now instanced with their gates at the levels that their drivers settle
to.


Feedback dividers: design failures
==================================

Each entry gives what failed, its cause and its fix. All runs are of the
schematic with the div2 and divn testbenches. Every failure so far was in a
testbench.

divn testbench too slow to finish
---------------------------------

The first divn testbench ran eleven copies of divn (five ratios at 400 MHz,
five at 800 MHz and the change of M) side by side in one 260 ns transient with
a 25 ps step limit, and kept every node. It used 2.3 GB and had not finished
after 14 minutes of CPU time, so it was stopped. The step limit that the
800 MHz copies need was applied to the 400 MHz copies as well, and every
internal node was stored. The testbench now saves only the clocks, fb, the
supplies and the measured current, and runs six copies twice, at 400 MHz for
220 ns with a 50 ps limit and at 800 MHz for 120 ns with a 25 ps limit
(alterparam on the clock period). The div2 testbench was changed the same way,
from six copies side by side (313 s of CPU time) to one copy run once a
frequency with a step limit of 1/50 of its own period (30 s for the six
cases of that version).

Edge loop ended by a failing measurement
----------------------------------------

The loops that collect the fb and q edge times stopped at the first ``meas``
that found no edge. The run then reported that measure as failed, with every
figure resting on it. The edges after the start time are now counted on the
sampled waveform first, and the loop takes one edge fewer than that count, so
an edge that straddles the start time cannot make the last ``meas`` fail.

Exact ratios reported as inexact
--------------------------------

With every ratio at 4 to 8 exact, divn_ok_0g4 read 0, and with every
frequency passing, div2_toggle_ghz read 0. The edge counts were formed as the
mean of a 0/1 vector times its length, which is not an exact integer, so the
equality tests failed. The counts are now rounded to the nearest integer
before they are compared.

Too few q periods at 800 MHz
----------------------------

After the loop change of entry 2, the 800 MHz case of div2 had 7 whole q
periods in the 26 ns transient, one fewer than the 16 ck cycles the figure
requires, and it failed although every period was correct. Each case now runs
for 24 clock cycles after the start time, which gives 10 whole q periods.

TSPC divn bench too long
------------------------

Nine copies of the TSPC divn over 64 input cycles at 40 steps a cycle and nine
frequencies took 825 s of CPU at tt. The runs now stop at the first failing
frequency and use 20 steps a cycle and 58 cycles. A window of 44 cycles left
M = 8 only one whole period and read as a failure at 0.8 GHz, so 58 is the
shortest kept.


Window comparator: design failures
==================================

Each entry gives what failed, its cause and its fix. All runs are of the
schematic at tt with the wcomp testbench.

Hysteresis in the high-side comparator
--------------------------------------

The first full run put the high-side trip at 1.1557 V on the rising ramp and
1.1443 V on the falling one, a hysteresis of 11.3 mV about vh, while the
low-side comparator showed none. The StrongARM outputs drove the NAND
set-reset latch directly. The input capacitance of a NAND gate depends on the
state it holds, because the series NMOS below the input is either conducting
or not, so the previous decision loaded one latch output more than the other.
An inverter now buffers each StrongARM output. Its load is the same on both
sides in every held state. The set-reset latch types were swapped (NOR on the
high side, NAND on the low side) to keep the polarities. The next run put all
four trips within 0.17 mV of the references, inside the 0.5 mV ramp step.

Voltage kick on the control node not resolvable
-----------------------------------------------

The kickback was first also taken as the voltage step on the 1.5 pF node. The
expected step is about 20 nV, while the node still settles by about 0.1 mV
from the preceding hold step, so the figure measured the settling and not the
kick. It was dropped. The kickback is taken as the charge through a 0 V source
in series with the vctrl pin, and a 0.1 fF capacitor driven by the 1.8 V
logic clock into a copy of the node checks that measurement (0.18 fC expected).

Hold check read zero for every signal
-------------------------------------

The hold check differentiates the digital value of hi and lo and looks for a
change outside the 3 ns after each falling reference edge. Its known-answer
case, the logic flip-flop output that changes on rising edges, was not caught.
An ngspice comparison (gt) returns a vector with no time scale, and deriv of
such a vector is zero. The digital vectors are now given the time scale with
setscale, and the known answer is caught.

Bench parameters not visible in the control section
---------------------------------------------------

The decision-delay and hold measures used the netlist parameter for the
reference period, and the preamplifier sweeps used the threshold parameters.
The control section cannot read netlist parameters, so those measures failed
and the run was void. The control section now uses the period as a number and
takes the sweep limits from the reference source nodes after an operating
point.

Trip moved with the charge tolerance
------------------------------------

A run with ngspice's default charge tolerance (chgtol 1e-14) gave a trip error
of 0.67 mV, against 0.17 mV with chgtol 1e-16 (abstol at its default or at
1e-13), so one trip moved by a whole 0.5 mV ramp step. The decision rests on a
latch input of about 1 mV, which the looser tolerance does not resolve. The
testbench keeps chgtol at 1e-16, which costs about three times the CPU time.


Control logic and event-driven loop: design failures
====================================================

The failures met while the logic, its bench and its d_cosim wrapper were
built are listed below, each found in ``signoff sim signoff/scivane.toml
logic`` or in ``python3 -m scivane.cosim check``.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - In the d_cosim check deck the logic lost lock at once with fb exactly
       on the reference grid.
     - The adc_bridge outputs unknown between in_low and in_high, and Icarus
       counts 0 to x and x to 1 as two rising edges, so every fb pulse
       counted twice.
     - The wrapper takes only a known 1 as high.
   * - With the preset in lock the first count window read W - 1 and the
       running total started at -1.
     - The window's base was loaded before the capture pipeline held whole
       reference cycles.
     - The preset restarts the window through the sequencer on the fourth
       reference edge.
   * - The logic bench's CPU time grew with every case, to 2 minutes for 58
       cases.
     - Each case's plant started at time 0 and integrated up to the case's
       first edge in 0.5 ns steps.
     - The plant starts at the case's first edge. The bench with 65 cases
       and the synthesis takes 22.0 s of CPU.
   * - A frequency excursion of 20% for 0.3 us in lock raised no loss of
       lock.
     - With the pump on, the proportional path (20 uA through 16 kohm, about
       18% of frequency) cancels most of it, so fb never slipped.
     - The bench's forced slip opens the loop (pump off) while the ring runs
       25% fast.
   * - The first R4 and L1 case locked 4.42 us after the release and did not
       exercise the start of the time-out.
     - A 5% step late in the wait was pulled in within the lock windows.
     - A slip late in the wait. Lock then comes 5.54 us after the release,
       after the wait.


Phase-domain model bench: design failures
=========================================

The failures met while the model bench was built are listed below, each found
in ``signoff sim signoff/scivane.toml model`` at the corner named. Every
jitter figure here is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - The first noise estimate of the ring bias was wrong in kind.
     - It referred the ring bias through the stage's common-mode output
       current with both outputs held. That current is the tail current
       less the load current, two paths that move the frequency the same way
       but enter with opposite signs.
     - The stage gets its own supply, and the noise of its load current
       alone is referred to vctrl.
   * - The ring alone gave a jitter estimate of 19.4 ps at tt.
     - The whole noise spectrum of the stage was converted through the mean
       of h^2, as if every source were white. A slow source is summed over
       the cycle before it moves the phase.
     - The white floor goes through mean(h^2 S) and the rest through
       mean(h sqrt(S))^2, which gave 8.6 ps at tt for the ring alone.
   * - At ss the ring's frequency still rose by 0.47% between the halves of
       a window that started 5 ns after the start (band 0 at vl).
     - The run was too short for the ring to settle at ss.
     - The frequency is the mean of the last four periods, which must agree
       within 0.2% between their halves, and the run is 6 ns plus 5.5
       periods long.
   * - At ss the edges drifted by 2.3 ps between the last two edges before
       the next kick, over 5% of the kicks' shifts.
     - The kicks were read three periods apart while the amplitude took
       longer to recover.
     - Kicks five periods apart (0.75 ps of drift at ss, 2.5% of the
       shifts). The bench still fails over 5%.
   * - On the latest ring bias the ss run failed its own kick check again
       (edge drift 4.235 ps, over 5% of the shifts).
     - After each kick the period's deviation fell by only about a third a
       period, with the slow pole of the ring bias, so five periods did not
       settle it.
     - The bench kicks again ten periods apart when five fail (edge drift
       0.75 ps at ss then). The second kick run took about 190 s of CPU.
   * - The deck check failed good runs.
     - It matched the ngspice echo of a deck title that contained the word
       "error", and at ff the divider's operating point reported a failed
       dynamic gmin stepping that the true gmin stepping then completed.
     - The title echo is skipped and only that warning is let through. Any
       later failure still fails the deck.
   * - The dividers' and detector's edge noise read 0.54 ps an edge.
     - A kit inverter's output noise at its held trip point was integrated
       down to 1 MHz, where the held node's high gain counts noise that an
       edge crossing in tens of ps never sees.
     - Only noise above half the inverse of the edge time counts (0.04 ps an
       edge).
   * - The bench took 350 s at ff, over the 300 s planned.
     - Six bands, two fine runs and tight time steps.
     - Five bands, one fine run, 36 steps a period at the highest level,
       four measured periods and a coarser pump sweep. The CPU time moves
       with the machine's load: the same tt run took 221 s with a load near
       5 and 444 s with a load near 11 on the 8 cores.

Sign-off run of the merged design: failures
===========================================

The failures below were found in the clean-clone sign-off run of commit
93b8fd2 (schematic and model) and in one ``signoff sim`` run after it. The
table gives each failure, its cause and its fix or its state.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ``loop.locked`` read 0 at tt and ss, while every lock-run error lay
       within 100 ps.
     - The last 20 errors drifted -11.7 ps (tt) and -12.0 ps (ss) against
       the 10 ps drift bound. The revised ring bias moved the Kvco pole from
       about 84 to 20 MHz (14 MHz at ss), and the loop is still pulling in
       after its preset.
     - Open, listed in ``signoff/pending``. A longer lock run or a preset
       from the settled transistor loop is the next attempt.
   * - The osc bench stopped at ss on band 24 at vl (period moved 1.6% in
       its window).
     - The band-step wait was too short for the off units' bottom plates at
       ss, where the keepers are weak.
     - A deck that is unsettled or short is run once more with three times
       the start-up and band-step waits. That rerun then stopped on band 0
       at a bottom-plate fraction of 0.05, which gave no ring edge at vl
       within 30 ns, so the range rows at ss stay open.
   * - The pump-ratio fault was refused by sign-off.
     - Its entry named bandwidth_high, which already misses at ff on the
       clean design, so no item could go from pass to fail.
     - The entry names the peaking row, which passes clean at every corner
       and read 3.18 dB with the fault at tt.
   * - The buffer fault was not counted as caught.
     - With the slip, clk_out drops edges at some ss samples, and the duty
       post script stops on a period with no falling edge instead of
       reporting a low duty.
     - Each span between clk_out rises is now judged by the time it spends
       above half the supply, and a clock that stops rising is judged from
       its last rise over the ring periods left, so a runt, a dropped pulse
       or a stuck output reads as a duty (0% for a stuck-low output). The
       spans start at the first clk_out rise after the window opens, because
       at ss one clean sample's ring was still starting at 10 ns and a span
       from the window's start read 28.16%. Read again from the runs'
       own data, the fault at ss gives a lowest duty of 1.13%, and the clean
       bench gives 47.52 to 51.92% at tt, 48.78 to 53.68% at ss and 46.70 to
       50.39% at ff, as in the sign-off run.

Second round on the merged design: failures and attempts
========================================================

The runs below are ``signoff sim`` runs of single benches at one corner on
the design of commit 41e450a (schematic, nothing extracted), with the change
named in each row. Jitter figures are model estimates. The table gives each
failure or attempt, its cause and its state.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure or attempt
     - Cause
     - Fix or state
   * - Lock run drift over 10 ps at tt and ss.
     - The lock run started at zero phase error, while the detector and
       pump settle at a static error of their own (-0.02 ps at tt, -4.61 ps
       at ss), and a 2e-4 frequency preset alone is worth up to about 10 ps
       of drift in the window (linear model).
     - The lock run starts at the static error from a detector and pump
       deck, with five lead cycles and a 1e-4 preset. Drift -2.00 ps at tt
       and -5.85 ps at ss, locked 1 at both. Presetting from the settling
       run's final mean was dropped, because that run is still moving at
       2.4 us.
   * - Model settling 35 to 54% from the settling run, peak 17 to 28%.
     - Three causes. The settling run at reltol 1e-3 wandered 10 to 20 ps
       (settling 1242 ns at 1e-3, 697 ns at 1e-5, 700 ns at 1e-6 at tt).
       The pump's charge on short pulses rises 23.1 uA a second of error
       at tt and 19.2 at ss, against the static 19.9 and 15.9 uA. The
       charge arrives as a pulse at the reference edge, so the half-period
       delay over-stated the peak (899 against 788 ps at cycle 2).
     - Settling run at reltol 1e-5, the model takes the detector gain from
       the pump deck and the divider delay alone. 2.29 and 0.48% at tt,
       4.66 and 6.32% at ss. The tolerance fix alone left 20.9 and 20.4%,
       and the detector gain with the half-period delay 27 to 36% on the
       peak. The model bench still uses the static pump current and the
       half-period delay.
   * - osc bench at ss: band 0 at pbot 0.05 does not start at vl.
     - The off units' keepers load the ring. Band 0 has every unit off and
       a light plate swings most. The operating point is sound (stage
       current 0.59 mA, dc stage gain 3.19), and the ring decays under
       1 mV within 20 ns. With the keepers as 1 Gohm it swings 0.47 V pp.
     - Attempts: 100 kohm and then 50 kohm of xhigh poly (w 0.35, l 18)
       between each keeper and its plate. With 50 kohm the osc rows are met
       at ss (185.38 MHz, 977.63 MHz, 59.83%) and tt (262.13 MHz, 1278.9 MHz,
       61.14%), the psr bench reads 16.54 ps at ss, the ring gain rises
       about 8% and the plates rise more slowly after a band step. The kit's
       poly model made every run with the ring about 2.5 times slower (ring
       bench at tt 193 s of CPU against 77 s, and 76 s with a plain 48 kohm
       resistor), so it was not taken. No keeper at all (scratch start-up
       deck, band 0 at pbot 0.05, ss): the ring starts (976 MHz at vl), but
       the off plates rest at -0.26 to -0.05 V, where the switch junction
       forward-biases, so it was dropped. PMOS keeper replaced by an NMOS
       follower from vdd gated by the enable's complement (cb, and fb in the
       fine drivers, 0.42/1 um there): osc met at ss (184.55 MHz, 925.98 MHz,
       61.32%, cpu_s 440) and tt (260.98 MHz, 1218.5 MHz, 62.98%, cpu_s 478).
       Gated by fb, though, the fine follower sourced 60 to 180 uA into the
       fading switch for the whole slow ramp and moved the window's foot up
       by 50 to 90 mV (AC deck of one unit).

       Fix: the same follower, 0.42/0.15 um in every unit, and each fine
       driver takes the keeper gate from an inverter on the switch gate
       (NMOS 0.84/0.15, PMOS 0.42/4) that flips at 0.56 to 0.62 V, below the
       window. The off unit's Q at 1.3 GHz rises from 1 to 6 to over 3000
       (AC deck of the unit alone). On the design of commit 8285665, osc at
       ss gives 184.62 MHz, 926.9 MHz and 61.18% (cpu_s 513, 30,395 time
       points) and at tt 261.01 MHz, 1219.3 MHz and 62.97% (cpu_s 543,
       31,697 time points), with the largest settling drift 0.98% and 1.07%.
       The ring bench reads a stage gain of 3.085 at ss and 3.239 at tt, as
       before, since its gain stage carries no array. Every band runs about 12% slower (ring
       bench, band 8 at vmid and tt, 669.7 MHz against 763.6 MHz), because
       the keepers' loss no longer narrows the swing, so the ring bench's vl
       window opens at 24 ns. The highest band at vh and pbot 0.2 reaches
       1219.3 MHz at tt, under the 1.33 GHz of the typical schematic span in
       the architecture's ring targets, so the margin for extraction at the
       top of the range is smaller; that target is open. The ring deck takes
       the same 6021 time points as before at tt and ss (18193 against 18159
       iterations at tt, 19209 against 19418 at ss). Its CPU time follows
       the machine's load more than the design: side by side, 46.5 s against
       48.2 s for the previous design at tt (load near 4.5), 86.7 s against
       85.6 s at tt and 91.5 s against 81.1 s at ss (load 7 to 9). osc at ff
       and the psr, finecap, duty, d2s, loop and model benches were not run
       on it.

       Open: a large step that switches units off is rougher than before.
       In a scratch deck at ss (pbot 0.2, vmid, band 31 to band 0) the ring
       stops for 5 to 10 ns while the plates pass through 0 to 0.8 V, where
       the off switch still conducts on the plate's low points, and then
       restarts. Its frequency is 844 MHz 20 ns after the step and 806 MHz
       55 ns after it, still creeping as the plates rise. The PMOS keepers
       dipped to 0.14 V pp there without stopping and settled to 923 MHz
       within 30 ns. The osc bench's one-band steps settle (largest drift
       1.07%). A slower lift, with each bit's keeper gate from an inverter
       on the enable (PMOS 0.42/1), stopped the ring for 20 ns in the same
       deck and was dropped. In a deck of the coarse array alone at ss, bit 4
       switching off draws 6.4 mA peak from vdd (0.73 mA with the PMOS
       keepers) for 7.7 pC (8.8 pC), because cb leads en by one inverter.
   * - Jitter estimate 64 to 76 ps against 14.
     - A device breakdown from 10 kHz to 3 MHz gives the vbn diode 51%,
       the replica tail 26%, the ib_swing diode 10% and the V-to-I sink 5%
       of the ring bias's share.
     - Seven attempts at tt (scratch noise deck that reproduces the bench's
       ring-bias share): replica doubled 63.4 ps; replica tail as stacks of
       four 3/0.3 units 59.3 ps (ratio drifts 0.84 to 0.94 with corner);
       replica tail 12/0.6 dropped (current ratio 1.29 to 1.56); every tail
       unit 6/0.6 52.0 ps; an RC filter on the ib_swing mirror 56 to 84 ps
       (the resistor's noise dominates); tails, vbn diode and replica tail
       at L 0.9 44.2 ps with the Kvco pole down 21%, rejected; the same at
       L 0.6 50.7 ps at tt, 61.97 ps at ss in the model bench with the pole
       at 14.21 MHz. The last was not confirmed on psr or at ff, so it is
       not in the design.
   * - bandwidth_high 4.29 MHz at ff.
     - The loop gain is highest at N = 8 on band 31 at vl, and Icp with R
       set a crossover that varies 1.8 times over corners and N.
     - Four attempts (model): R lowered at 20 uA pushed peaking over 2 dB
       (3.1 dB at 8 kohm, 40 pF); 10 uA with 23 kohm gave 1.67 to 2.90 MHz
       and 1.41 dB; 10 uA, 24 kohm, 45 pF lengthened the slow tail; 10 uA,
       24 kohm, 40 pF gave 1.768 to 2.238 MHz at tt and 1.883 to 3.050 MHz
       at ff in the model bench, with the pump fault still caught (2.58 dB
       at tt). It raises the jitter estimate to 85 ps at tt and needs a
       longer settling run in the loop bench.
       Fifth attempt, the same values taken into the design (ib_cp one unit,
       R strip 103.0 um, C1 plates 24.84 um) with every bench and parameter
       file that states them (commit 5e11c45). The model bench gave 1.768 to
       2.238 MHz and 1.137 dB at tt, 1.803 to 2.030 MHz and 0.963 dB at ss,
       and 1.883 to 3.050 MHz and 1.332 dB at ff, so bandwidth_high is met.
       The pump fault still fails the peaking row (2.584 dB and 4.294 MHz
       at tt). The jitter estimate rises to 84.98, 94.49 and 80.51 ps
       (model), and at ss four changes of N relock with the gate open
       before the phase error settles (longest 9.480 us). The loop bench
       has not been run on it, and its settling run would need about
       2.8 us (model, drift of the last 20 errors 3.9 ps).
   * - Crossing runs.
     - Listed in the crossings table in this folder. The ring loses gain at
       ff, 1.71 V, 125 C and at ss devices with low passives, d2s stops
       toggling at ss, -40 C, and the ring bias's swing control fails at ff
       devices with high passives.
     - Open, listed in ``signoff/pending``. A d2s mend (two tail copies,
       low-threshold first inverters, an extra ck pull-up) toggled at
       2.2 GHz at ss, -40 C but raised the buffer's power by about 220 uW
       and was not run over mismatch, so it is not in the design.

Simulation time
===============

The whole CI run of the last landed design took 7121 s against its
120-minute ceiling. Sign-off starts the rows' runs in the order of the
specification, so the three loop runs, the longest by far, start only once
the osc, psr, model and duty runs have been handed out, and the planted
faults run after every other check, two cores each, with the pump fault
rerunning the model bench at three corners. The runs below are ``signoff
sim`` runs at tt unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure or attempt
     - Cause
     - Fix or state
   * - Loop bench 1539 s of CPU at tt (3400 to 3700 s a corner under the
       sign-off run's load).
     - Alignment 554 s (six whole-top runs of 72 to 98 ns, each simulated
       to its full length though only the part before the first unanswered
       fb edge is read), run 1 717 s for 786 ns, run 2 101 s after it,
       band search 130 s.
     - KLU for every loop deck (the 72 ns alignment deck went from 76 to
       55 s, same load, same ck edges, the dividers starting in another
       state), five cycles after the step in place of ten, the block runs
       and run 2 beside run 1 in a second process, and each alignment run
       ended by ngspice's ``stop when`` on its first unanswered fb edge.
   * - Whole-top alignment run at ss hung for over 11 minutes (follower
       keeper, KLU).
     - Under KLU the operating point failed dynamic and true gmin stepping
       and source stepping (singular matrix at the d2s feedback node), and
       ngspice fell back to a transient operating point that had not
       finished. With Sparse the same deck converged in true gmin stepping
       and ran in 44 s.
     - The whole-top decks run on Sparse again; the oscillator, gain and
       settling decks keep KLU. On Sparse the third preset at ss (0.85485 V)
       hung the same way (singular at the d2s first inverter's gate in
       source stepping). Increasing the Newton limit, gmin 1e-10 or a short
       transient operating point did not help; a 1 Gohm or 1 Tohm shunt on
       every node (``rshunt``) let dynamic gmin stepping converge, and the
       whole-top decks take 1 Tohm (1.8 pA at most a node).
   * - Lock run not locked at tt and ss after the shunts were added (start
       errors of 250 ps and one fb period).
     - The lock deck lacked the alignment decks' stop circuit, and with the
       shunts its operating point left the dividers in another state, so
       the reference grid from the alignment runs missed its fb edges.
     - Every whole-top deck holds the stop circuit; the lock run sets its
       stop time at the run's end.
   * - A new preset's first alignment run placed on the last preset's fb
       edges (saving one run a preset).
     - The edges had moved by 25 to 55 ps. The pump's charge for that error
       lands on C2 first, and its ripple moved the count by 0.03% (799.828
       against 800.084 MHz at the same preset), three times the 0.01%
       preset tolerance.
     - Dropped. Each preset's edges are found from a silent reference.
   * - The alignment stop ended runs on fb's falling edge (tt, twice).
     - fb is a 2.4 ns pulse. The stop first tested fb over half the supply
       with a rising ddt(), then within the middle third of the supply; fb
       ends its pulse with a bump and a fall, and the trapezoidal derivative
       rings to a positive value on the falling step.
     - The stop tests fb over half the supply while a 1 ns low-pass copy of
       fb is under a quarter of it, which only a rise after fb's long low
       phase passes.
   * - Larger time step (TMAX 100 ps in place of 40 ps) and device bypass.
     - 100 ps cut the alignment deck's CPU by 14% but moved the ck frequency
       by 0.6% and the dividers' start. With ``bypass=1`` the ring did not
       start.
     - Not taken.
   * - Model bench 301, 548 and 357 s at tt, ss and ff.
     - Each ring deck's operating point failed ngspice's first method before
       the second converged (about 1,800 wasted Newton iterations a deck),
       and at ss every band ran its short run, failed the drift check and
       ran again, as did the kick run.
     - Source stepping and KLU for the ring, Kvco and kick decks, and the
       long run at once after one band has needed it: 232, 306 and 265 s,
       every figure within 0.03%.
   * - 50 kohm of xhigh poly between each keeper and its plate (the first
       fix of band 0 at ss).
     - The kit's poly resistor is a nonlinear behavioural resistor, and
       258 of them in the ring cost 2.5 times the CPU (ring bench 193 s
       against 77 s); a linear 48 kohm resistor in its place cost 76 s.
     - Not taken; the follower keeper (second-round table) starts band 0
       at ss with no CPU cost.
   * - psr bench at ss failed in its band scan on the follower keeper ("ck
       gave 1 edges in segment 5").
     - The keeper made every band about 12% slower, and band 24 at ss
       (268 MHz at vmid) held under two periods in the 6 ns counted of its
       9 ns segment.
     - The scan visits bands 0, 4, 8, 12 and 16 (800 MHz lies in bands 0 to
       11 over the corners) in 12 ns segments.


Benches and logic after the corner review: failures and attempts
================================================================

The failures below were met while the loop and psr benches were made to
judge what their rows say and the logic was repaired after a loss of lock.
Each names the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - After a loss of lock the settling wait started at the loss (commit
       1404ce9). The logic bench's reference stops 21 to 25 cycles into the
       count window reopened the gate at 101.8 to 112.5 ps of phase error;
       stops at cycles 0, 9, 18 and 27 passed at 58.5 to 94.4 ps.
     - Those stops raise the loss only 5 to 9 cycles after the reference
       stops. A 1 us stop pulls vctrl down for the whole microsecond, and
       the 220-cycle wait is sized for the search's largest error, not for
       that.
     - The windows go on after the loss and the wait starts at the end of
       the first window that matches (commit 96f4fff). The case runs at all
       28 stop points, worst 54.3 ps.
   * - The new sequencer with the earlier drift module reopened the gate at
       114 to 172 ps in the reference-stop cases.
     - Drift tracking stepped the fine code on a rail flag raised by the
       stopped reference, before the loss, so the loop relocked from a
       moved code.
     - A drift step is made only at the end of a window that matched.
   * - Loop bench at ff (commit 2a7a52c): "align0b: ck moved from 798.10 to
       799.05 MHz while the detector should be idle".
     - The two halves of one fb period hold different parts of the
       dividers' load pattern on ck (ck periods of 793 to 804 MHz around the
       fb edges), so comparing them read a steady ring as moving.
     - The count over a whole fb period is checked against the whole fb
       period half a period earlier (commit 396536f).
   * - Loop bench at ss (commit 2a7a52c): locked 0, movement still to come
       39.80 ps. Run 1 started at the detector's static error (2.5 ps) and
       its error reached 71 ps.
     - Started from the operating point, the ring bias settles for over
       200 ns (the replica's cascode gate rose 1.5 mV in 240 ns), and the
       loop took that for a frequency error.
     - A warm closed-loop run comes first, and run 1 restarts from its end.
   * - Loop bench at ff, started cold (commit 396536f): locked, but the
       whole top rested at 66.6 ps against run 2's static error of 24.4 ps.
     - Run 2's behavioural ring and dividers do not give the whole top's
       own rest error.
     - Run 1 is placed at the warm run's own rest error, not run 2's.
   * - Loop bench at ss with the warm run's filter held (commit a9c6d12):
       locked 0, 42.19 ps still to come.
     - The held ring ran about 1e-4 off the free loop's frequency, so the
       released loop pulled in during the judged window.
     - The warm run closes the loop (commit 09a2799).
   * - Loop bench at ss and ff (commit 09a2799): "warm.raw: no such raw
       file".
     - A variable name clash in the bench left the warm run's state unsaved.
     - The warm run writes its node voltages to a print file of its own
       (commit 5153cca).
   * - Loop bench at tt (commit 5153cca): warm errors from -4989 ps, run 1
       at -142 ps, unlocked.
     - The warm deck's 2 ns output step moved the dividers' first fb edge
       5 ns earlier than in the alignment decks.
     - Every whole-top deck uses the same output step (commit 738e1ed).
   * - psr bench at ss (commit 0d1bdc3): 807.82 MHz, and 808.02 MHz in a
       rerun at 200 steps a cycle, at the edge of the 1% tolerance.
     - The tuning runs read a few cycles after each vctrl step.
     - A one-tone-period quiet run of the ripple deck trims vctrl first
       (commit 185385f): 800.39 MHz at ss.
   * - psr split at tt (commit 185385f): "pairs lie apart by more than a
       quarter period".
     - The tone on the ring bias alone moves clk_out by up to 445 ps, more
       than the 312 ps bound on a pair of edges.
     - The bound is half a period (commit fec509c). The index and count
       checks still catch a lost edge.
   * - psr bench with the quiet control at 200 steps a cycle (commit
       3936de7): 971 s of CPU at tt, with about twice that projected at ss.
     - The quiet run doubles the simulation.
     - The two decks run side by side, and at 100 steps a cycle the added
       error moved by 0.06 ps at tt and 0.03 ps at ss. The bench was kept at
       200 steps, the count used for jitter, at 653 to 698 s a corner with
       the corners run three at a time (commit 6d86c9c).

The ring core made ready to draw: failures and attempts
========================================================

The review of the design at three corners found the ring core not ready to
be drawn (design review, W1 to W3 and W6). Its tails, bias and replica were
rebuilt as the ring bias and delay cell sections of the datasheet describe.
The runs below are schematic runs, ``signoff sim`` of one bench at one
corner on the commit named, or scratch decks of the bias block, ring bias
and ring core at one band and vctrl (band 0 at vh at ss for the highest
band, band 31 at vl at ff for the lowest, 40 ns from the operating point)
that the project does not keep. Jitter figures are model estimates.

Earlier ring core and bias
--------------------------

Each stage tail was 18 units of 3/0.3 um at 50 uA, all on vbn. vbn came
from one 3/0.3 um diode carrying ib_ring (100 uA) less the V-to-I's current,
a 50 uA difference of two larger currents. The V-to-I used low-threshold
NMOS (120/0.5 um) on 80/1 um weak-inversion sinks mirrored from the ib_swing
diode, with Rdeg of 16.3 kohm and a diode-connected dummy drain load on the
vctrl side. The swing reference was ib_swing mirrored 1:1 into 11 kohm. The
replica was a ninth of a stage: one 1.8 um load finger, 20/9 um of on device
and a 6/0.3 um tail. The loads were nine 1.8 um fingers, the cross pair took
4 of the 18 units, and vbp had 2 pF to vdd. On that design the osc bench
gave 927 MHz for the highest band at vh at ss, the model bench a jitter
estimate of 88.4, 97.3 and 83.3 ps at tt, ss and ff, and an operating point
at ss, 1.71 V and -40 C put vbp at 27 mV at vh.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure or attempt
     - Cause
     - Fix or state
   * - First split-tail design (commit dc54d90): band 8 at vmid ran at
       566 MHz at tt in the ring bench, and the replica sat 72 mV under its
       reference once the swing resistor was cut for 0.55 V.
     - The swing sink (80/8 um on vbf) carried 60.6 uA against the 50 uA of
       its 20/2 um diode, so Vsw was 0.67 V. The amplifier's 8/2 um PMOS
       loads sat at a threshold of 1.03 V and put its input pair in triode.
       The control tails sat 2 mV under saturation, with vbc near 1.2 V.
     - Every sink on vbf is built from the fixed unit's own devices (in
       series where it must be longer), so their currents track the tails
       over corners (41.5 to 44.2 uA over the corners against 50 uA). The
       amplifier's loads went back to 8/0.5 um, and the cascode-gate diodes
       became 0.42/8 um.
   * - A fixed share of 70% (12 of 18 units).
     - The frequency follows the tail current only as about I^0.7 (tail
       current gain 0.89 /V against 0.6 /V of frequency at tt), so the
       control part must carry about 28% of the stage current over the
       window, and at vl it would fall to about 7% of its own value at vmid.
     - The fixed part is 15 of 24 units, about 60% of the current at vmid,
       and the control part still holds about 40% of its value at vl.
   * - Speed and swing at ss (scratch decks). Attempts: 20 units with a 25%
       cross pair, 932 MHz at the top and 0.247 V; a 50% fixed share with
       the V-to-I at 150 uA, 1013 MHz and 0.201 V; a 35% cross pair,
       803 MHz and 0.270 V; Vsw 0.6 V, 971 MHz and 0.231 V; 23 units with a
       27% cross pair and Vsw 0.65 V, 1027 MHz and 0.255 V.
     - The swing at speed at ss hardly depends on the band (0.244 V at
       688 MHz in band 3 and 0.247 V at 932 MHz in band 0), so only the
       stage's own switching (cross pair, Vsw) raises it, and each costs
       speed that current must buy back. Wider load fingers, which vbp's
       range needs, cut the swing too, because a triode load at a smaller
       overdrive bends more over the swing.
     - 24 units with a 25% cross pair, 2.8 um load fingers and Vsw near
       0.67 V at tt (osc and psr figures in the datasheet).
   * - vbp 0.236 V at ss, 1.71 V, -40 C at vh (replica bench, commit
       3233288), with 1.8 um load fingers.
     - PMOS loads too weak for the largest current at the cold slow
       crossing.
     - 2.8 um fingers: vbp 0.279 V at least at ss and its crossing (replica
       bench, commit b4d873e).
   * - Replica loop phase margin 4 to 32 degrees, crossover 106 to 144 MHz
       (kvco_step at tt, ss, ff and ss at 1.71 V and -40 C, commit 9474cd7).
     - The replica three times larger tripled the loop gain into the same
       2 pF, and the amplifier's 40/1 um input pair put a second pole at
       vrep.
     - 5 pF on vbp and a 30/1 um input pair: 56 to 71 degrees at 49 to
       75 MHz. An input pair of 20/1 um with 6 pF gave 64 degrees at ss cold
       but a Kvco pole of 12.8 to 15.8 MHz.
   * - vbf came within 1 mV of its final value 9 to 13 us after the supply
       ramp (bias bench, commit 05af5f8), beyond the 5 us bias wait.
     - The ordinary NMOS bypass conducted only while por stood a threshold
       above vbf, and turned off before the bias current arrived.
     - A native bypass with 1.9 pF on por: 1.9 to 3.7 us on a scratch copy
       at every corner and crossing.
   * - Ring bias part of the jitter estimate 23.6 ps at tt (model bench,
       commit dc54d90), 17.2 ps of it from the bias block.
     - ib_ring, the fold current that feeds the vbn diode, came straight
       from the bias block's mirror with no filter, so the master's noise
       reached the control path.
     - ib_ring's mirror takes a filtered copy of the mirror gate (0.97 Mohm,
       1.6 pF to vdd, native bypass at power-up): the bias block's part fell
       under 1 ps.
   * - Ring bias part 12.3 to 12.5 ps at tt after the filter (noise-split,
       commits 9474cd7 and 27d9314). Attempts: fixed units at 4 um, the vbf
       devices at a larger Vdsat (thermal noise goes as (gm/I)/I), the vbn
       diode at 3 um and 150 uA, 8 pF on the vmid filter.
     - The replica's tails and load (xm14c, xm14, xm12) set about half of
       it: a noise on the replica's current moves vbp and so the load of
       every stage alike, and the replica keeps the ring's device lengths.
     - Open. A replica of half a stage would take about 0.2 mA more for
       about 0.6 ps at ss (estimate); it was not built.
   * - bandwidth_low 0.53 MHz at ss (model bench, commit 27d9314), with the
       gain at vh a quarter of that at vl.
     - The V-to-I's vctrl side drained into a diode from vdd, which put it
       in triode at vh at ss and halved the V-to-I's gain there.
     - The vctrl side drains into vdd (commit 3363af0): 1.89 to 2.19 MHz
       at ss.
   * - bandwidth_high 4.036 MHz at ff (model bench, commit 3363af0), N = 8,
       band 31 at vl.
     - The native V-to-I's gain rises from ss to ff more than the
       resistor ratio alone would give.
     - The loop filter resistor at 23 kohm (commit b4d873e).
   * - Model bench at ff (commit 3363af0): kick run edge drift 1.204 ps,
       over 5% of the largest shift (22.57 ps).
     - Not the filtered gates: with 1 nF added on vbf or on vbc the drift
       read 1.398 and 1.205 ps (scratch copies of the kick deck).
     - The bench kicks 20 periods apart when 10 is not enough (commit
       b4d873e).
   * - Bias bench (commit 23e37a8 less its last changes): vbn and vbp came
       within 1 mV of their final values only 8 to 14.5 us after the supply
       ramp, and vbf 6.9 us after it at ss, 1.71 V, -40 C, against the
       5 us bias wait.
     - The vmid filter (215 kohm, 8 pF, 1.7 us) had no bypass, and the
       power-on node let the native bypasses go before the bias current had
       settled at the cold slow crossing.
     - A native bypass on the vmid filter and a power-on time constant of
       15 us (commit 23e37a8, 8 Mohm and 1.9 pF). 8 Mohm of xhigh poly left the
       loop bench's ss operating point with a singular-matrix warning at the
       power-on node, so the same time constant is 4 Mohm and 3.9 pF. The
       settling times are in the datasheet.
   * - Duty bench at ss (commit 25168b1): 2 of 20 samples failed, the ring
       running at 485.5 MHz in the window for 400 MHz.
     - The bench's bands were those of the earlier ring core.
     - Bands and control voltages from this round's model and psr runs
       (commit 23e37a8).
   * - replica_sink_margin 46.2 mV at ff, 1.71 V, 125 C (replica bench,
       commit 23e37a8), on the amplifier's tail.
     - The 24/1 um input pair, chosen for the replica loop's margin, needs
       more gate voltage and leaves the tail less room.
     - A 36/1 um pair: 68.3 mV there, and with the zero the loop keeps 60.9
       degrees at vl at ss, 1.71 V, -40 C (commit 66fa322).
   * - Loop bench at ss judged unlocked (commit 25168b1, remaining movement
       15.26 ps against 10).
     - Run 1's last 20 errors wander between -17.0 and -22.0 ps after a
       restart at -19.18 ps, and the fit with R C1 extrapolates the
       wander. Not found: a copy with the ring bias's slow filters cut to
       about 1 us (40 kohm on vbf, 4 pF on vmid, 0.55 Mohm on the mirror
       gate) read 14.06 ps, and 1 nF added on vbf, vbc, the vmid filter or
       the mirror gate did not change the ring's own early period creep in
       the model's kick run at ff.
     - Open, in ``signoff/pending``.


The ring core drawn: failures and fixes
=======================================

The failures below were met while the ring core was drawn in Magic, checked
with ``signoff run`` (drc and lvs) on each block, and put back into the
benches on its extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - LVS of the ring stage: the cascode-gate resistor extracted at
       133.37 um against 131 um, over the 1% that LVS allows.
     - The snake's segments were drawn N x L to the schematic's length, and
       the extraction adds each bend's length.
     - Segments of 12.86 um (ten of them), which extract at 131 um. 12.863 um,
       off the 0.01 um grid, gave poly-resistor DRC errors. The fine driver's
       resistors were set the same way (132 um had read 133.33 um).
   * - Magic DRC of the array: 636 errors "MiM cap contact width < 0.32um"
       (KLayout found none).
     - Each trunk's via4 sat on the trunk's centre, off the top plate
       contact's centre, and left a sliver of contact beside it.
     - Each via4 moved 0.2 um towards its plate's centre, a strip of 0.52 um.
   * - osc bench at tt on the schematic with the wire loads and bottom
       plates removed: clk_out stopped at band 0, and no figure was printed.
     - With no bottom-plate parasitic an off unit keeps only 0.047 of its
       capacitance, and the top band ran near 3.0 GHz at vh, past the
       buffer's 2.6 GHz toggle rate.
     - None needed: the schematic without its estimates is no longer
       simulated, and the extracted core reaches 1229.6 MHz at tt.
   * - osc bench on the extracted core (tt): band 0 at vl held one edge in
       its window, and its longer retry failed too.
     - The windows were sized from a period fit of the schematic with no
       wire loads, 2.5 times faster than the extracted core in band 0.
     - A period estimate at the extracted core's band-0 speed with the
       earlier schematic's slope, which overestimates the lower bands'
       periods (longer windows, never too few edges).
   * - replica bench on the extracted core: "subcircuit delaycell is not in
       the netlist".
     - The bench finds the stage tails by their schematic names, which the
       flat extracted netlist renumbers.
     - The deck adds the ring's schematic beside the extracted core and reads
       the tails there. Operating points carry no capacitance, so the
       schematic ring sits at the drawn ring's bias.
   * - Loop bench on the extracted core: ngspice stopped with "Mismatch: 0
       formal but 1 actual params".
     - The analog top still passed the bottom-plate fraction to the ring
       core, which no longer takes it.
     - The parameter removed from ``analog/scivane.spice``.
   * - Duty bench on the extracted core: the ring ran at 542.9 MHz in the
       window for 800 MHz at tt; then, with new bands, at 343 MHz with the
       duty moving from 41.6 to 52.6% over three periods in the 400 MHz
       window at ff (band 30 at 0.412 vdd).
     - The first bands were those of the schematic with no wire loads. At ff
       the ring near vl had not settled 5 ns after a twenty-unit band step.
     - Bands of the earlier schematic moved down two at 800 MHz and one at
       400 MHz, and 400 MHz at ff taken at vmid: 446.4 MHz, duty 48.05 to
       50.22% on the nominal sample (commit 9d59f16's deck).
   * - Duty bench in the clean-clone CI run of 9d59f16 at tt: duty down to
       38.4% over the mismatch samples, all in the 400 MHz window.
     - After the twenty-unit band step the extracted core runs erratically
       for about 15 ns (periods of 0.9 to 3.6 ns on the nominal sample), and
       the window started 5 ns after the step. Settled, the period holds
       within 0.1% and the duty is 49.4%.
     - The 400 MHz window starts 20 ns after the step: 49.05 to 49.46% at tt
       and 48.05 to 49.03% at ff on the nominal sample. The CI run was
       stopped and started again.
   * - Band steps on the extracted core: for about 15 ns after a
       twenty-unit step the ring ran erratically (duty deck at tt, band 5
       to 25: periods of 1.0 to 3.0 ns); the psr bench's band scan read
       the bands out of order; the osc bench retried its band steps (2488 s
       of CPU at tt); at ss the loop bench's presets read the whole top
       17.3% below 800 MHz.
     - The code drivers' first stage (0.42 um NMOS, 0.84 um PMOS) was sized
       for the schematic's cb load of about 50 fF. As drawn, bit 4's cb line
       carries 856 fF and its en line 774 fF (407 and 334 fF to vss, 369 fF
       between the two lines, which run side by side across every row). cb4
       fell in about 8 ns and en4 followed it, 5 ns late, so the units sat
       half switched and starved the ring.
     - The first stage of bits 2, 3 and 4 widened to 0.84/1.68, 1/2 and
       2/4 um (commit 0f34d62). In the same deck en4 then rose between 16.3
       and 18.5 ns after a step at 15 ns, and the period was within 0.3% of
       its settled value 11 ns after the step (2.726 ns against 2.725 ns).
       But at ss, after a step from band 31 to band 0 (osc bench, fine code
       0), the followers lifted the plates of all 31 units within about a
       nanosecond, the ring stopped for 10 ns and clk_out for 19 ns. The
       PMOS went back to 0.84 um (commit c416473): cb falls fast, so the
       units switched on are on within about 2 ns, and cb rises over several
       ns, so the plates of the units switched off rise at that pace; the
       same ss step now runs through 3.69, 2.62, 2.13 and 1.57 ns periods to
       0.82 ns.
   * - Loop bench at ss on the extracted core, after the driver fix: the
       presets went 819.8, 770.0, 844.5, 732.7 and 895.4 MHz, each further
       from 800 MHz.
     - The block runs' tuning fit gave 215.7 MHz/V at the preset, and the
       whole top ran at 542 MHz/V there, outside the factor of 2 within
       which the bench took its own secant; each step on the block gain
       overshot 1.5 times further.
     - The secant through the last two presets is taken within a factor of
       4 of the block gain, and once presets lie on both sides of 800 MHz
       the next one stays inside the nearest bracketing pair
       (``next_preset``, with tests in ``tests/test_loop_align.py``).


Sign-off time on the drawn core: failures and attempts
======================================================

The clean-clone CI run of commit c2335c0 took 106 minutes on 8 cores, and
the landing CI run after it was stopped at its 7200 s. On the extracted ring
core the osc, psr, duty and loop benches took about twice the CPU of the
schematic. The runs below are ``signoff sim`` runs of one bench at one
corner, several side by side on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure or attempt
     - Cause
     - Fix or state
   * - osc bench 2425 to 3635 s of CPU a corner (c2335c0, 0f34d62).
     - The bench stepped the bands within a run. After a step the plates
       of the units switched off rise for 15 ns and more (band 8 at vl
       crept 10% over 15 ns at tt), so windows read unsettled and their
       groups ran again with doubled windows and tripled waits.
     - Each band and level runs from its own operating point, found from a
       ``.nodeset`` of the operating point at band 16 (commit 23fb784).
       From there the ring is within 0.15% of its period after two periods.
   * - That bench at tt stopped at its first point: "clk_out at 881.3 MHz
       does not follow the ring at 853.3 MHz" (band 0 at vl).
     - In the kicked operating point the d2s pair is switched to one side,
       a full swing from the mean at which the running ring holds its
       outputs, and its coupling capacitors then settled over about 10 ns:
       clk_out's periods were 1105 to 1150 ps against the ring's 1172.
     - The pair's outputs are held at their mean (from the seed operating
       point) by ``.ic``, so the capacitors start charged as in the running
       ring: 1157 to 1185 ps from the first period (scratch runs side by
       side).
   * - At ff the same bench ran every fast band twice: "no edge before
       2.52 ns to judge settling by".
     - clk_out's first edge comes 2.6 ns after the start at ff (2.1 ns at
       tt), after a window start of 3 periods but at least 2 ns.
     - Windows start at 3 periods but at least 3.5 ns.
   * - Duty bench 74 s of CPU a sample in the CI run of c2335c0, 120
       samples with the fault run; the 400 MHz window in the creep after
       the band step.
     - One 39 ns run from a kicked operating point: 10 ns for the d2s
       coupling to settle, the band step, and 12 ns for the ring to reach
       its new period.
     - Two runs, 10 and 18.5 ns, each from its own operating point
       (``alterparam`` and ``reset``), from the ring's balanced point with a
       40 fC pulse to start it: 42.8, 36.8 and 45.7 s at tt, ss and ff
       against 50.0, 42.3 and 48.0 s (nominal runs under the same load),
       the duty settled in windows from 3 ns on at 800 MHz and from 5 ns on
       at 400 MHz (the windows start at 4 and 6 ns). The fault copy still reads 20.99,
       0 and 29.17% at tt, ss and ff (nominal sample).
   * - Loop bench 2462, 2203 and 3669 s at tt, ss and ff (0f34d62), the
       warm run a third of it; at ss run 1 unlocked (15.55 ps still to come
       against 10).
     - The warm run of 16 locked cycles estimated run 1's start from the
       mean of vctrl less the R-C1 node, where 1 ps of error is 0.014 mV,
       so run 1 started tens of ps off the whole top's rest and its own
       fit over 20 cycles, short against R C1, judged the movement.
     - The two-run form of the specification (commit 23fb784): run 1 on
       transistors starts in lock from the alignment's own fb edges less
       the detector's static error, and is judged on its count, its
       errors within 100 ps and the sign of its correction; run 2 judges
       the settling. Run 1's own movement is printed only.
   * - The clean-clone CI run of commit 77073c9 failed the
       fault check of fault_d2s_duty: 3 of its 60 samples at ss gave no
       duty ("the run ends at 1e-08 s, before 3 periods from 9.69e-09 s").
     - With the driver fault at ss clk_out dropped pulses, and its first
       rise after the window start came 4 to 5.7 ns late. The measurement
       started its spans at that rise, which suited a ring still starting
       at the window's start, and the 10 ns run ended before three periods
       from it. An error is no catch.
     - The spans start at the first rise only within one ring period of the
       window's start, and at the start otherwise, so dropped pulses read as
       a low span (the ring is settled by the window's start in both runs).
       The three samples now read 0 to 1e-14% and the 60 clean samples of
       the same run read as before.
