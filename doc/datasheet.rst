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
bias reference. The relative gain (df/f)/dvctrl is then 1 / (I0 Rdeg) in every
band, Kvco / N = fref / (I0 Rdeg) does not depend on N, and the loop bandwidth
fref (Icp / I0)(R / Rdeg) / (2 pi) is a mirror ratio times a ratio of two
``res_high_po`` resistors.

Every block is a hand-written SPICE subcircuit in ``analog/``, and
``analog/scivane.spice`` wires them. The control logic (band search, drift
tracking, lock detection and registers) is not built yet. Until it is, the
benches drive the band, fine and divider codes from sources through kit
inverters.

The analog top has the ports listed below.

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
     - drives vctrl and the filter zero node to vmid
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

Results at the typical corner
=============================

The figures below are from the schematic (junction areas and estimated wire
loads, no extraction) at tt, 1.8 V and 27 C. Each names the run that made it.
Figures of the behavioural loop come from the behavioural model. Nothing here
has been run at ss or ff unless a section says so.

.. list-table::
   :header-rows: 1
   :widths: 36 18 16 30

   * - Figure
     - Value
     - Limit
     - Run
   * - closed loop locked after a 1 ns step (``loop.locked``)
     - 1
     - 1
     - ``signoff sim signoff/scivane.toml loop --corner tt``
   * - reference spur at 800 MHz (``loop.spur_dbc``)
     - -54.4 dBc
     - -32 dBc
     - same run
   * - power at 800 MHz (``loop.power_mw``)
     - 7.437 mW
     - 12 mW
     - same run
   * - settling to 50 ps, transistors
     - 282.2 ns
     - (model comparison pending)
     - same run
   * - CPU time of the loop bench
     - 559 s
     - 25 min
     - same run
   * - lowest band at vl, highest band at vh
     - 286.6, 1415 MHz
     - at most 400, at least 800 MHz
     - ``signoff sim signoff/scivane.toml tuning --corner tt``
   * - smallest band overlap
     - 60.8 %
     - at least 10 %
     - same run
   * - relative gain over the bands
     - 0.501 to 0.656 /V
     - 0.6 /V planned
     - same run
   * - replica loop bandwidth, phase margin
     - 126 MHz, 70.2 deg
     - at least 20 MHz, 60 deg
     - ``signoff sim signoff/scivane.toml kvco_step --corner tt``
   * - closed-loop bandwidth, peaking (behavioural, Kvco +-15%, 8 MHz pole)
     - 2.09 to 3.18 MHz, 1.08 dB
     - 1 to 4 MHz, 2 dB
     - ``python3 benches/behave.py`` (model)
   * - output duty at 400 and 800 MHz, no mismatch
     - 50.6 %, 51.4 %
     - 45 to 55 %
     - ``signoff sim signoff/scivane.toml cgate --corner tt``

Closed transistor loop
======================

The ``loop`` bench (``benches/loop.py``) runs every analog block as
transistors at the corner that sign-off gives it. It works in three steps.

1. Band. Short runs of bias, ringbias and the ring core, loaded by d2s, div2
   and cgate, with vctrl held at vmid, find by binary search the band whose
   frequency at vmid is nearest 800 MHz. One more run of that band at vl, vmid
   and vh gives the control voltage for exactly 800 MHz by a quadratic fit.
2. Alignment. A 55 ns run of the whole analog top with the reference held low
   gives the time of fb's first rising edge. The phase detector starts reset
   and the divider in state 8 (set by ``.ic`` on their nets), so no fb edge
   comes before it.
3. Loop. The whole analog top at N = 16, the preset band, fine code 6 and the
   preset vctrl, with the reference's first rising edge 1 ns ahead of that fb
   edge and every edge after it on the same grid. The run lasts until 0.5 us
   after the step plus 22 reference cycles.

The reference comes from a pulse source with 100 ps edges through two kit
inverters, and clk_out drives an estimated 200 fF tile clock load. The codes
come from sources through kit inverters on a separate bench supply, so the
power figure holds only the IP's own supply. The bench exits non-zero when
any ngspice run fails or any figure cannot be measured, and prints the figures
of architecture section 8: the reference-to-fb edge errors give ``locked``
(every error of the last 20 cycles within 100 ps, one fb edge each cycle),
``settling_ns`` and ``peak_error_ps``; a Blackman-Harris windowed FFT of
clk_out over the last 20 cycles gives ``spur_dbc``; the mean supply current
over the same cycles gives ``power_mw``. ``cpu_s`` is the CPU time of the
bench and all its ngspice runs. The measurement code is ``scivane/measure.py``,
with its tests in ``tests/test_measure.py``.

The whole sign-off run (``signoff run signoff/scivane.toml``, as CI runs it)
gave the figures below at tt, ss and ff, in that order. The loop is designed
for tt only so far. At ss it holds 800 MHz, but the last 20 edge errors
average more than the 100 ps of the lock figure, a static phase offset whose
cause is not yet found, so ``lock`` at every corner stays pending.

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
   * - ``ref_delay_ps``
     - 124.5 / 145.9 / 109.5
     - reference buffers, measured in the alignment run
   * - ``step_ps``
     - 1003.1 / 1007.5 / 1000.3
     - first edge error, fb late
   * - ``settling_ns``
     - 282.2 / 405.7 / 255.4
     - until the error last leaves 50 ps of its final mean
   * - ``peak_error_ps``
     - 6.4 / 21.6 / 9.7
     - largest excursion past the final mean, opposite to the step
   * - ``final_error_ps``
     - -10.3 / 102.3 / -32.8
     - mean of the last 20 edge errors
   * - ``carrier_mhz``
     - 800.00 / 800.00 / 800.00
     - clk_out carrier over the last 20 cycles
   * - ``spur_dbc``
     - -54.4 / -58.7 / -61.2
     - larger reference sideband of clk_out
   * - ``power_mw``
     - 7.437 / 6.042 / 9.504
     - IP supply, last 20 cycles
   * - ``cpu_s``
     - 559 / 503 / 976
     - bench and all its ngspice runs

.. image:: lock.png

The transistor loop settles without the overshoot that the behavioural loop
shows. With its oscillator fitted to the tt block benches (f0 802.9 MHz at
vmid and Kvco 454 MHz/V from the loop bench's own tuning run, replica pole
80 MHz from ``kvco_step``), the run ``python3 benches/behave.py --param
f0=802.9Meg --param kvco=454Meg --param fpole=80Meg`` gives a closed-loop
bandwidth of 2.23 MHz (1.83 to 2.84 MHz with Kvco +-15%), peaking of
0.83 dB, 65.6 degrees of phase margin, and a peak error of 88.6 ps after the
step, against 6.4 ps on transistors. The likely cause is the preset. The loop
settles with vctrl about 3 mV above the value that the oscillator-alone runs
give for 800 MHz (0.17% in frequency), so the transistor loop also answers a
small frequency step whose ramp cancels most of the overshoot. The
comparison of model and transistors (``loop.settling_error_pct`` and
``loop.peak_error_pct``) waits for the model and for a preset taken from the
whole top, and is pending.

The maximum time step is 40 ps, a 31st of the 800 MHz period. Against 20 ps it
moved a ring-core frequency by 0.25% and halved the CPU time. The loop deck
has about 1,000 transistors, and each simulated nanosecond costs about 1 s of
CPU, so the bench is sized by its run length. The three corners run side by
side. The run at ff is the longest, and it took between 16 and 28 minutes of
CPU depending on what else the machine ran, so the bench's time-out is set to
40 minutes.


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
* The charge pump is an ideal pair of 20 uA currents steered by the detector.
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
values below are the loop values of the architecture.

========== ========= ====================================================
Parameter  Value     Meaning
========== ========= ====================================================
f0         800 MHz   oscillator frequency at vmid (0.9 V)
kvco       480 MHz/V oscillator gain, so Kvco / N = 30 MHz/V
fpole      8 MHz     replica pole of Kvco(s)
icp        20 uA     pump current
r          16 kohm   filter resistor
c1         60 pF     integrating capacitor
c2         1.5 pF    ripple capacitor
n          16        divide ratio
treset     250 ps    detector reset delay (both outputs high for 253 ps)
tstep      1 ns      reference phase step
tmax       25 ps     largest time step (transient only)
========== ========= ====================================================

The transient needs ``reltol=1e-4``. A copy of the deck at ``reltol=1e-5`` and runs at tmax 5 ps and 100 ps moved
the settling by at most 3 ns and the peak error by at most 2 ps.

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
     - 20 uA (2 units) to the charge pump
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
mismatch sample has been run.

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
together (5 ps at tt).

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

The figures below come from the schematic at the typical corner (tt, 1.8 V)
in the run ``signoff sim signoff/scivane.toml pfd --corner tt``. Both clocks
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
bias current ib (20 uA, sourced into the pin) enters a diode-connected nfet.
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
nfet tail has no headroom. Each follower has a tail of one unit (20 uA). A
1 pF MIM on the dummy node sets the dominant pole.

Two transmission gates connect vctrl and vzero to vmid while hold is high. They
are 0.5 um long to cut the leakage onto the filter while hold is low.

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
               nfet pair 10/1, pfet mirror 8/1, nfet tail 16/4 (gate ib)
               pfet pair 16/1, nfet mirror 4/1, pfet tail 64/4 (gate pg)
               1 pF MIM from dmy to vss
   hold        vctrl -- TG (nfet 4/0.5, pfet 8/0.5) -- vmid
               vzero -- TG (nfet 4/0.5, pfet 8/0.5) -- vmid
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
     - 20 uA sourced by the bias block (pin at 0.74 V)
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

The figures below come from the schematic at the typical corner (tt, 1.8 V)
in the run ``signoff sim signoff/scivane.toml cp --corner tt``. The static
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

The net charge of 0.70 fC a cycle is worth a static phase offset of about
35 ps at 20 uA. The dummy node follows vctrl within 8 mV whenever both sides
are off, as they are in lock between reset pulses. With one side held on, the
followers carry the full 20 uA and the dummy node moves by up to 0.3 V, but
the source and sink stay saturated across the window.

Loop filter (lpf)
-----------------

3.1 Design
~~~~~~~~~~

The lpf block is the series RC with a shunt capacitor of the type-II loop. R
is one ``sky130_fd_pr__res_high_po`` strip, 1.41 um wide and 68.3 um long,
whose length includes the 221 ohm head resistance. C1 stacks
``sky130_fd_pr__cap_mim_m3_1`` (metal3 to metal4) and
``sky130_fd_pr__cap_mim_m3_2`` (metal4 to metal5, the kit's second MIM) over
the same 16 plates of 30.47 um, about 14,860 um2. The shared metal4 plate is
vzero and the outer plates are vss, so the vzero plate is shielded from the
substrate. C2 is one ``sky130_fd_pr__cap_mim_m3_1`` of 27.24 um with its
metal3 plate on vss.

.. code-block:: text

   vctrl --+-- R 16 kohm (res_high_po 1.41/68.3, body to vss) --+-- vzero
           |                                                     |
          C2 1.5 pF (mim_m3_1 27.24 x 27.24)       C1 60 pF (mim_m3_1 and mim_m3_2,
           |                                        16 x 30.47 x 30.47 each)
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
capacitance at its vctrl end.

.. list-table::
   :header-rows: 1
   :widths: 46 12 10 32

   * - Figure
     - Value
     - Unit
     - Bench name
   * - R
     - 16.01
     - kohm
     - lpf_r_kohm
   * - C1
     - 60.04
     - pF
     - lpf_c1_pf
   * - C2
     - 1.526
     - pF
     - lpf_c2_pf

Open items
----------

The following is not yet shown for these blocks.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - State
   * - reset pulse of 150 to 400 ps over corners
     - only tt has been run (237.5 ps)
   * - pump compliance at a 1.71 V supply
     - only the source side is estimated, by the headroom figure at 1.8 V.
       The followers at 1.71 V have not been run.
   * - net charge a cycle at zero offset
     - 0.70 fC at vmid, not trimmed
   * - dummy node with one side held on
     - moves by up to 0.3 V from vctrl at tt
   * - mismatch samples
     - none run


Ring oscillator and its bias
============================

The oscillator is a three-stage differential ring (``ring``) biased by
``ringbias``. Its frequency is f = I / (k Vsw C), where I is the tail current
of a stage, Vsw the swing that the replica bias holds and C the node load. The
control voltage adds (vctrl - vmid) / Rdeg to a fixed current I0, and every
stage tail is a fixed mirror ratio of that sum, so the relative gain
(df/f)/dvctrl is set by I0 Rdeg, a ratio of two ``res_high_po`` resistors once
the bias takes I0 from one. The band and fine arrays (``ringcore``) change C,
and the gain stays within +-13% over the bands (section 5).

Every figure below is from the schematic at the typical corner (tt, 1.8 V,
27 C), made by the bench named beside it with
``signoff sim signoff/scivane.toml BENCH --corner tt``, except section 7,
which gives the ``ring`` and ``kvco_step`` benches at ss and ff. The
``tuning`` bench has been run at tt only.

Delay cell
----------

Each stage is an NMOS pair with PMOS triode loads (gate ``vbp``) and an NMOS
tail (gate ``vbn``). A triode-load pair gains only about (gm/Id)(Vsw/2), which
stays under 3 at any pair width that keeps the node load near 60 fF, so a
cross-coupled NMOS pair with its own tail takes 4/18 of the stage current. Its
negative conductance is about half the loads', so the stage gains 3.7 without
latching. Fully switched, the cross pair carries no current from the high
side, and the replica's on side sees the whole tail current.

::

        vdd ----+-------------------------+
                |                         |
        vbp --[M5]                       [M6]-- vbp      triode loads
                |                         |
        outn ---+----+               +----+--- outp
                |     \             /     |
        inp ---[M1]    [M3]-x-[M4]        [M2]--- inn
                |      gate outp, gate outn  |
                +-- tail       tailx --------+
                     |           |
        vbn --------[M7]        [M8]-------- vbn
                     |           |
        vss ---------+-----------+

M1 and M2 form the input pair (drains outn and outp). M3 (drain outn, gate
outp) and M4 (drain outp, gate outn) form the cross-coupled pair on their own
tail M8.

The sizes and their reasons are listed below.

======  ============================  ==========================================
Device  Size (W/L um, fingers)        Reason
======  ============================  ==========================================
M1, M2  nfet lvt 16/0.15, 4           gm/Id sets the gain; the gate is most of
                                      the fixed node load
M3, M4  nfet lvt 4/0.15, 2            negative conductance near half the loads'
M5, M6  pfet 12.6/0.15, 9 x 1.4 um    1.4 um fingers, so the replica load is
                                      one finger (1/9)
M7      nfet 42/0.3, 14 x 3 um        14 tail units of 50 uA at vmid
M8      nfet 12/0.3, 4 x 3 um         4 tail units for the cross pair
======  ============================  ==========================================

The tails use twice the minimum length. The loads do not: at 0.3 um they need
twice the width for the same resistance. In design-time runs of a ring with
lumped loads and ideal tails, which no bench keeps, the fixed node load rose
from 58 to 81-93 fF and the ratio of the frequencies at 258 fF and 1002 fF of
load fell from 3.36 to 3.12. Each output net carries a 10 fF wire estimate.

Ring bias
---------

``ringbias`` holds the V-to-I, the tail gate ``vbn``, the swing reference and
the replica loop that sets ``vbp``.

::

   vmid -[215k]- vmidf (2 pF)           ib_swing (50 uA) -> M9 diode
                                         M10: 50 uA through 11k from vdd
   ib_ring (100 uA) -> M1 diode            -> vref = vdd - Vsw
   M2, M5: I0 = 25 uA each               M11: 50 uA amplifier tail

   vctrl -|[M3]  srca -[Rdeg 42.2k]- srcb  [M4]|- vmidf
           |                                 |
          M6 diode (I)                      M23 dummy diode
           |
          M7 (x4) -> 100 uA -> M8 diode = vbn (0.5 pF to vss)

   replica: M12 (1 load finger, gate vbp) - vrep - M13 (gate vdd) - M14 (vbn)
   OTA M15..M22: vref, vrep in, vbp out (0.5 pF to vdd)

The V-to-I is a source-degenerated pair of wide low-threshold NMOS in weak
inversion, so that at vctrl = vl its sources sit only about 0.15 V above VSS
and still leave room for the 25 uA sinks. A dummy diode gives M4 the drain
voltage of M3, which removed a 10 mV offset from DIBL (design-time operating
point). M3's drain current,
I0 + (vctrl - vmid)/(Rdeg + 2/gm), is mirrored 1:4 into the ``vbn`` diode,
which has two tail units, and every stage tail has 18 units. The vmid input is
filtered by 215 kohm and 2 pF (corner near 370 kHz).

Rdeg was set from the measured frequency, not from I0 Rdeg = 1.667 V. Over the
ring's partial swing the triode loads' resistance falls more slowly than 1/I,
so the frequency rises only about 0.75 times as fast as the tail current
(design-time estimate). Rdeg + 2/gm of about 46 kohm gives 0.60 /V averaged
over the 32 bands at ``pbot`` 0.2 (section 5).

The swing reference is ``ib_swing`` mirrored 1:1 into 11 kohm returned to VDD.
The replica is one ninth of a stage's on side: one load finger, the two on
devices merged (2.2 um) with the gate at VDD, and two tail units. A
current-mirror OTA at 25 uA a side drives ``vbp`` so that the replica's low
level equals ``vref``. Its output reaches within 0.15 V of VSS, which a
five-transistor amplifier could not. The input pair runs near strong
inversion, so the tail current buys slew rate (about 80 mV/ns) without pushing
the loop past 130 MHz. ``vbp`` is decoupled to VDD and ``vbn`` to VSS by
0.5 pF MIM each.

======  ==================================  ====================================
Device  Size                                Reason
======  ==================================  ====================================
M1      nfet 160/1, 4 x 40 um               ib_ring diode, weak inversion
M2, M5  nfet 40/1                           I0 = 25 uA, Vdsat near 0.1 V
M3, M4  nfet lvt 60/0.5, 6                  low Vgs for headroom, 2/gm 3.7 kohm
Rdeg    res_high_po 0.69 x 88.48 um         42.2 kohm, set from the measured gain
M6, 23  pfet 20/0.3, 4                      M3 load and its dummy
M7      pfet 80/0.3, 16                     1:4 to 100 uA
M8      nfet 6/0.3, 2 tail units            vbn diode
M9-11   nfet 10/1, 5                        50 uA each
Rsw     res_high_po 0.69 x 22.24 um         11 kohm, Vsw = 0.55 V
M12     pfet 1.4/0.15                       one load finger
M13     nfet lvt 2.2/0.15                   both on devices of a stage, /9
M14     nfet 6/0.3, 2 tail units            100 uA, 1/9 of a stage
M15,16  nfet 2/0.5                          OTA pair, near strong inversion
M17-20  pfet 8/0.5, 2                       OTA mirrors
M21,22  nfet 4/0.5, 2                       OTA output sink
======  ==================================  ====================================

Ring and ring core
------------------

``ring`` connects three cells with the crossed return from the third stage.
``ringcore`` adds ``coarsearray`` and ``finearray`` on the three node pairs and
passes ``pbot`` (default 0.2) to both. Decks include ``ring.spice``,
``coarsearray.spice``, ``finearray.spice`` and ``ringcore.spice`` by path.

Ring at 800 MHz
---------------

The ``ring`` bench runs ``ringbias`` and ``ringcore`` in band 8 with the fine
array at mid code and ``pbot`` 0.2, loads o3p and o3n with ``d2s`` (its clock
with an estimated 25 fF), and steps vctrl from vl to vmid to vh in one
start-up. Each frequency is taken over eight periods. The stage gain comes
from a fourth cell on its own bias copy, at the ring's balanced DC level, at
each window voltage. The results are listed below (CPU 73 s).

====================  ===========  ==============================================
Figure                Value        Note
====================  ===========  ==============================================
ring_f_vl_mhz         680.9 MHz    vctrl = 0.65 V
ring_f_vmid_mhz       804.6 MHz    vctrl = 0.90 V
ring_f_vh_mhz         910.7 MHz    vctrl = 1.15 V
ring_kvco_rel_per_v   0.571 /V     (f_vh - f_vl) / f_vmid / 0.5 V
ring_swing_v          0.220 V      single-ended peak to peak, o3p at vmid
ring_low_level_v      1.488 V      lowest o3p at vmid
ring_power_mw         5.34 mW      ringbias and ring core from vdd, at vmid
ring_stage_gain       3.68         smallest of vl, vmid, vh
====================  ===========  ==============================================

The replica holds the DC low level at VDD - 0.55 V, but at speed the ring's
nodes settle only part of the way, so a node swings 0.22 V peak to peak
(1.49 to 1.71 V) in band 8 and 0.18 to 0.31 V over the bands. ``d2s`` must
work from that swing. The bias currents are the bench's own sources and are
not in the power figure.

Band tuning (DR3)
-----------------

The ``tuning`` bench (``benches/tuning.py``) starts the ring core once for each
band with vctrl stepped vl, vmid, vh, the fine array at mid code and ``d2s`` on
o3p and o3n. It runs all 32 bands at ``pbot`` 0.2, the four highest again at
0.05, and the lowest band at fine codes 0 and 12. Each frequency is taken
over three periods, 10 ns after each step. It writes its points to
``tuning.csv`` in its run folder and ``doc/tuning.png`` (generated by
``benches/tuning.py``). Its figures are listed below.

=========================  =========  ==========================================
Figure                     Value      Target (schematic, tt)
=========================  =========  ==========================================
tuning_f_low_mhz           286.6 MHz  at most 290 MHz (band 31 at vl)
tuning_f_high_mhz          1415 MHz   at least 1330 MHz (band 0 at vh, pbot 0.2)
tuning_overlap_min_pct     60.8 %     at least 10 %
tuning_step_max_pct        9.89 %     7 to 13 % (band 0 to 1, pbot 0.05)
tuning_kvco_rel_min        0.501 /V   band 0, pbot 0.05
tuning_kvco_rel_max        0.656 /V   band 31
tuning_fine_range_min_pct  5.26 %     at least 5 % each way (band 31)
tuning_fine_step_ratio     0.328      one third of the band 30-31 step
tuning_band_800            8          band nearest 800 MHz at vmid
tuning_vctrl_800_v         0.890 V    vctrl for 800 MHz in band 8
tuning_cpu_s               1499 s     at most 600 s (DR10): not met
=========================  =========  ==========================================

.. image:: tuning.png

The largest step at ``pbot`` 0.2 is 6.6% (band 0 to 1). The relative gain
falls steadily from 0.656 /V in band 31 to 0.525 /V in band 0 at ``pbot`` 0.2
(mean 0.60 /V) and to 0.501 /V at 0.05, so it is the same in every band only to
within +-13% of 0.58 /V. A light node load makes the frequency less sensitive to the tail
current. The highest band reaches 2.06 GHz at vh with ``pbot`` 0.05 (1.85 GHz at
vmid), which the buffer and dividers must follow during the band search.

The bench took 1499 s of CPU at tt, against 10 minutes. A band takes 20 to
67 s of wall time. The arrays' 500 transistors cost most of the 10 to 16 ms a time step
(design-time estimate), and the two 10 ns waits after the vctrl steps are most
of the simulated time. The CPU figure was taken with other simulations running
on the same machine.

Kvco(s) and the replica loop (DR8)
----------------------------------

The ``kvco_step`` bench holds the ring core in band 8 at vmid, steps vctrl by
50 mV with a 100 ps edge and measures the frequency of every period. The
equivalent pole is 1/(2 pi tau), with tau the Elmore delay of the normalised
frequency step. The per-period average is centred on each sample, so it adds
no delay of its own. The replica loop gain comes from the same circuit in
.ac: vbp/vbn is -(gm_tail/gm_load) T/(1+T), so normalised to 1 kHz it gives
G = T/(1+T) and T = G/(1-G). The results are listed below (CPU 62 s).

====================  ===========  =========================================
Figure                Value        Target
====================  ===========  =========================================
kvco_step_f_mhz       804.7 MHz    band 8 at vmid
kvco_step_rel_per_v   0.545 /V     small-signal, +50 mV at vmid
kvco_pole_mhz         80.2 MHz     model input; 8 MHz assumed in the plan
replica_bw_mhz        126 MHz      at least 20 MHz
replica_pm_deg        70.2 deg     at least 60 deg
====================  ===========  =========================================

Right after a step the frequency first moves the wrong way. The tail current
rises at once while the loads' resistance has not yet moved, and the larger
swing slows the ring. The replica loop then lowers vbp. In a design-time run
of the ``tuning`` deck for band 8, the frequency was within 0.1% of its final
value 10 ns after a 0.25 V step.

Other corners
-------------

The ``ring`` and ``kvco_step`` benches were also run at ss (1.71 V, 125 C) and
ff (1.89 V, -40 C), band 8 in both, with the results listed below. The benches
feed ib_ring and ib_swing from fixed ideal sources, so the corner spread of
Rdeg and of the swing resistor is not cancelled by the bias current as it
will be in the loop. The relative gain's spread here is therefore wider than
the loop will see.

====================  ==========  ==========  ==========
Figure                ss          tt          ff
====================  ==========  ==========  ==========
ring_f_vmid_mhz       621.2       804.6       1056.5
ring_kvco_rel_per_v   0.483       0.571       0.696
ring_swing_v          0.247       0.220       0.184
ring_power_mw         5.12        5.34        5.61
ring_stage_gain       3.54        3.68        3.42
kvco_pole_mhz         72.6        80.2        67.7
replica_bw_mhz        103.9       126.2       122.1
replica_pm_deg        69.2        70.2        73.9
====================  ==========  ==========  ==========

Open items
----------

The tuning bench's CPU time (1499 s) is over the 10 minutes of DR10. The
relative gain varies +-13% over the bands. The ring's node swing at speed is
0.18 to 0.31 V, not 0.55 V. The ``tuning`` bench has been run at tt only, and
the arrays, ``d2s`` and the bias currents are first versions or bench
stand-ins.


Capacitor arrays
================

The ring is tuned in bands by two arrays of one switched MIM cell, ``capunit``.
The coarse array (``coarsearray``) puts 1, 2, 4, 8 and 16 units on each of the
three node pairs for code bits c0 to c4. The fine array (``finearray``) holds
12 units, unit i on pair (i mod 3) + 1, so that one fine step is a third of a
coarse unit step. A code bit at 1 switches its units on, which adds
capacitance and lowers the frequency.

Every figure below is from the schematic at the typical corner (tt, 1.8 V,
27 C), made by the ``finecap`` bench
(``signoff sim signoff/scivane.toml finecap --corner tt``). No other corner has
been run.

Unit cell
---------

Each node of a pair carries a MIM capacitor (``sky130_fd_pr__cap_mim_m3_1``,
3.72 um square, 30.0 fF). The top plate is on the ring node and the bottom
plate on an NMOS switch to VSS, gated by ``en``. A weak PMOS keeper, gated by
the same ``en``, pulls an off bottom plate to VDD, so that the switch junction
never forward-biases while the ring node swings.

::

      p (ring node)                     n (ring node)
        |                                 |
      =====  MIM 30 fF                  =====  MIM 30 fF
        |                                 |
      botp --+-- keeper PMOS --- vdd    botn --+-- keeper PMOS --- vdd
        |    |   0.42/1, gate en          |    |   0.42/1, gate en
        |  pbot*Cu (estimate)             |  pbot*Cu (estimate)
        |    |                            |    |
      switch NMOS 3/0.15, gate en       switch NMOS 3/0.15, gate en
        |                                 |
       vss                               vss

The kit's MIM model has no bottom-plate parasitic. The cell therefore adds a
capacitor of ``pbot`` times the unit from each bottom plate to VSS, commented
as an estimate. "Lecture 130: Voltage-Controlled Oscillators" (section
Capacitor Errors, Parasitics) gives 0.05 to 0.2 of the desired capacitance, and
the arrays pass ``pbot`` down (default 0.2) so that both ends can be run.

The switch width sets the on unit's quality factor against the junction and
overlap capacitance that it leaves on an off plate. An off unit keeps
q = (p + j)/(1 + p + j) of the unit, where p is the bottom-plate fraction and
j the fraction added by the off switch and keeper. The sizes were chosen as
follows.

========================  ================  ===================================
Device                    Size (W/L, um)    Reason
========================  ================  ===================================
MIM                       3.72 x 3.72       Cu of 30 fF per node
switch NMOS               3 / 0.15, nf 2    on-unit Q of 15.5 at 1.3 GHz, j 0.13
keeper PMOS               0.42 / 1          smallest channel load, loss as an
                                            on unit
========================  ================  ===================================

A 4 um switch gives Q 21 and j 0.15 at 1.3 GHz, and a keeper of L = 4 raises j
to 0.27, because its inverted channel hangs on the off plate. These two
comparisons come from design-time admittance sweeps that the bench does not
keep.

Coarse array
------------

Each code bit drives its enable line through two inverters. The first is
minimum size, so a code input loads its driver by about 2.5 fF. The second
grows with the gate load, an estimated 17 fF a unit.

=====  ===========  ============================  =========================
Bit    Units, all   Output stage NMOS / PMOS W    Enable line wire estimate
       pairs        (um, L 0.15)
=====  ===========  ============================  =========================
c0     3            0.42 / 0.84                   2.4 fF
c1     6            0.42 / 0.84                   4.8 fF
c2     12           1 / 2                         9.6 fF
c3     24           2 / 4                         19.2 fF
c4     48           4 / 8                         38.4 fF
=====  ===========  ============================  =========================

The coarse array also carries an estimated 8 fF of trunk wiring on each ring
node, and the fine array 2 fF. These estimates cover the arrays' own wiring
only.

Fine array and its slow driver
------------------------------

A fine unit's capacitance changes only while its switch gate crosses a narrow
window, about 0.70 to 0.90 V at tt as seen at 1 GHz. The keeper and switch
fight near 0.6 V, where the capacitance first dips by about 1 fF before it
rises. Each fine unit therefore has its own driver (``finedriver``), and the
driver is shaped so that the capacitance, not the gate voltage, takes at least
1 us from 10 to 90% of its change.

The driver splits the output inverter into a pull-up PMOS and a pull-down NMOS,
each driving the gate through its own ``sky130_fd_pr__res_xhigh_po`` resistor.
A MIM capacitor across each resistor kicks the gate on its own edge only,
because the opposite side floats and follows the gate. The rising kick lands
just below the window and the falling kick just above it, and the RC then
crosses the window at about 0.2 V/us.

================  ===================  =================================
Element           Value                Reason
================  ===================  =================================
pull-up resistor  3.0 Mohm (441 um)    rising tau 5.9 us with 2.0 pF
pull-down         1.9 Mohm (282 um)    falling tau 4.7 us with 2.5 pF
rising kick       0.55 pF              gate to 0.52 V after the edge
falling kick      1.03 pF              gate to 1.03 V after the edge
hold capacitor    1.4 pF               sets the RC with the kicks
================  ===================  =================================

A static code draws no current. The gate then rests on a rail through the
resistor, where the switch is fully on or fully off and the capacitance hardly
moves with the gate voltage.

Measured figures
----------------

The ``finecap`` bench holds each measured node at 1.5 V with a 20 mV sine at
1 GHz through a 0 V sense source. It reads the capacitance from the in-phase
part of the current, low-passed by two 5 ns poles, and checks the probe on a
known 30 fF capacitor (30.04 fF in transient, 30.00 fF small-signal). One unit
steps from 0 to 1 and a second from 1 to 0, each wired as in ``finearray`` and
each started from its settled operating point. The code edges come through
``sky130_fd_sc_hd__inv_1``. The settled values come from the small-signal
admittance at 1 GHz, the quality factors at 1.3 GHz. The unit at
``pbot`` = 0.05 is the same cell after ``alterparam``.

The results of the run are listed below (tt, schematic, 89 s CPU).

=================================  ============  ===========================
Figure                             Value         Note
=================================  ============  ===========================
finecap_cu_on_ff                   29.86 fF      unit on, pbot 0.2
finecap_cu_off_ff                  7.48 fF       unit off, pbot 0.2
finecap_q                          0.251         off share, pbot 0.2
finecap_cu_off_p005_ff             4.68 fF       unit off, pbot 0.05
finecap_q_p005                     0.157         off share, pbot 0.05
finecap_quality_on_1g3             15.5          on unit
finecap_quality_off_1g3            3.9           off unit (keeper loss)
finecap_step_up_ff                 22.33 fF      at 5.5 to 6 us
finecap_step_down_ff               22.66 fF      at 5.5 to 6 us
finecap_gate_after_kick_up_v       0.52 V        100 ns after the edge
finecap_gate_after_kick_down_v     1.03 V        100 ns after the edge
finecap_rise_10_90_us              1.16 us       at least 1 us required
finecap_fall_10_90_us              1.20 us       at least 1 us required
finecap_delay_up_us                2.28 us       code edge to 90%
finecap_delay_down_us              2.07 us       code edge to 90%
finecap_delay_settle_us            2.28 us       worst direction, aim 3 us
finecap_cpu_s                      89 s
=================================  ============  ===========================

From q, the off switch and keeper add j = 0.135 of the unit at 1 GHz. The
off capacitance rises at lower frequencies, because the keeper's channel
resistance (tens of kilohms) then shunts the bottom plate toward VDD. At
100 MHz an off unit reads about 19.5 fF, so the bench measures at 1 GHz.

Node capacitance of the arrays
------------------------------

The array load on one ring node follows from the unit values above by
arithmetic, with the fine array at mid code (two units on and two off a node)
and the 10 fF trunk estimate. It has not been simulated as a whole array.

========================  ===============  ================
Band                      pbot 0.2         pbot 0.05
========================  ===============  ================
highest (code 0)          317 fF           224 fF
lowest (code 31)          1010 fF          1005 fF
========================  ===============  ================

With the planned fixed load of 60 fF a node, the ratio of lowest to highest
band capacitance is 2.84 at pbot 0.2 and 3.75 at pbot 0.05. The range plan
needs at least 3.4 at pbot 0.2, so the range is not met at that end.


Clock buffer and output gate
============================

Clock buffer (d2s)
------------------

1.1 Design
~~~~~~~~~~

The d2s block turns the ring's last node pair (o3p, o3n) into the CMOS clock ck
that feeds div2 and cgate. An NMOS pair with 4.9 kohm poly loads and a 100 uA
tail amplifies the 0.55 V ring swing. The tail current is a 1:1 copy of ib_buf,
which is taken into a diode-connected NMOS. Each amplifier output is coupled
through a 53 fF MIM capacitor into an inverter that a 260 kohm feedback
resistor holds at its own trip point. Because of this coupling the duty does
not depend on the offset of the pair or on where the trip point sits at a given
corner. Both outputs drive identical inverter chains, and a weak cross-coupled
pair between the second inverters keeps the two chains complementary. The
chain on the inverting side ends in the ck driver, and the other chain ends in
a dummy of the same size, so both second inverters see the same load.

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
     ib_buf --+-- 4/0.5 diode  4/0.5 tail (100 uA)
              |               |
             vss             vss

     amp_p --||-- gate_a --[0.84/1.68]-- edge_a --[0.6/1.2]-- sharp_a --[1.2/2.4]-- dummy
            53 fF    |______260 kohm______|                      |
                                                        cross-coupled 0.42/0.42
     amp_n --||-- gate_b --[0.84/1.68]-- edge_b --[0.6/1.2]-- sharp_b --[1.2/2.4]-- ck
            53 fF    |______260 kohm______|

Inverters are given as NMOS/PMOS width in um, all at 0.15 um length.

1.2 Ports
~~~~~~~~~

The ports of d2s are listed below.

========  =========  ===============================================
Port      Direction  Function
========  =========  ===============================================
vdd       supply     1.8 V
vss       supply     ground
inp       input      ring node o3p, vdd - 0.55 V to vdd
inn       input      ring node o3n, complement of inp
ib_buf    input      100 uA sourced into the pin by the bias block
ck        output     CMOS clock, high while inp is above inn
========  =========  ===============================================

1.3 Measured figures
~~~~~~~~~~~~~~~~~~~~

The figures below come from the d2s testbench run at tt (1.8 V, 27 C) on the
schematic with estimated wire loads (``signoff sim signoff/scivane.toml d2s
--corner tt``). The testbench drives inp and inn with anti-phase trapezoids
between 1.25 and 1.8 V through 1.5 kohm, with 100 fF on each input, and loads
ck with 10 fF in place of div2 and with an open cgate driving 200 fF.

=====================================  ========  ==========================================
Figure                                 Value     Note
=====================================  ========  ==========================================
duty of ck at 200 MHz                  49.93 %   at vdd/2, mean of 20 periods
duty of ck at 400 MHz                  50.08 %   at vdd/2, mean of 20 periods
duty of ck at 800 MHz                  50.36 %   at vdd/2, mean of 20 periods
highest toggling frequency             2.4 GHz   of 0.2, 0.4, 0.8, 1.6, 2.0, 2.4, 3.0 GHz
input capacitance                      2.2 fF    at 800 MHz, inputs balanced at 1.525 V
supply power at 800 MHz                372 uW    d2s vdd pin
bias current power                     180 uW    vdd times the 100 uA of ib_buf, computed
simulation CPU time                    68 s      whole testbench
=====================================  ========  ==========================================

A frequency counts as toggling when ck rises through 90% and falls through 10%
of vdd once for every input period over 20 periods, and the limit is the
highest frequency up to which every tested one toggles. At 3.0 GHz ck stays
high. The 200 MHz point checks that the AC coupling holds below the lowest
band.

Output clock gate (cgate)
-------------------------

2.1 Design
~~~~~~~~~~

The cgate block holds clk_out low until the enable from the reference domain is
high, and it opens and closes only on whole ck pulses. The enable is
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

.. code-block:: text

     en --->[TSPC]--->[TSPC]---> sqb --->[latch, open while ck low]---> gated --+
              ^  ^      ^  ^                  ^                                |
            ckb  rst_n ckb rst_n            ck, ckb                  ck --->[NAND2]
                                                                               |
     ck --->[0.6/1.2]---> ckb                         clk_out <---[4/9.6]<---[2.5/5]<---[0.84/1.68]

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

The figures below come from the cgate testbench run at tt (1.8 V, 27 C) on the
schematic with estimated wire loads (``signoff sim signoff/scivane.toml cgate
--corner tt``). In that testbench d2s, driven as in section 1.3, clocks cgate.
The enable comes from a kit inverter, and after one long open window it toggles
16 times at edges spaced 9.37 periods apart, so the edges fall at spread
phases of ck. One rst_n pulse of 8.3 periods arrives while the gate is open.

=====================================  ========  ==========================================
Figure                                 Value     Note
=====================================  ========  ==========================================
duty of clk_out at 400 MHz             50.57 %   at vdd/2, mean of 20 periods
duty of clk_out at 800 MHz             51.37 %   at vdd/2, mean of 20 periods
runt pulses                            0         72 pulses at 400 MHz, 74 at 800 MHz
latency, rising en to first clk_out    1.62 to   ck periods, over 9 rising edges at each
                                       2.55      frequency
low while in reset                     1         from 1.5 periods after rst_n falls
supply power at 800 MHz                712 uW    cgate vdd pin with 200 fF load, open
simulation CPU time                    49 s      whole testbench
=====================================  ========  ==========================================

A runt is any rise of clk_out through 10% of vdd that does not start a pulse
staying above vdd/2 for 40% of a period. At 800 MHz d2s and cgate together
draw 1.08 mW from their own supply pins, and 1.26 mW with the ib_buf current.

Verification status
-------------------

Only the typical corner has been simulated. The slow and fast corners, the
supply range and mismatch samples have not been run for either block, and the
duty at those conditions is not yet known. The div2 input is represented by a
10 fF capacitor because div2 was not designed when these figures were taken.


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

The divn block is a four-bit synchronous down counter of static master-slave
flip-flops with transmission gates. It counts M, M-1 and so on down to 1, and
in state 1 it loads the ratio word m3..m0 (m0 the LSB) at the next clock edge.
The ratio word is therefore read only at the terminal count, and a change of M
takes effect after the current count ends. The unused states (0 and 9 to 15)
count down into the sequence, so there is no lock-up state, and state 1 is
reached within 15 clock cycles from any state. The decrement and the load select are made of
NOR2, NAND2 and AOI22 gates. Each flip-flop stores the complement of the next
state, so the AOI22 that selects between the ratio word and the decrement
needs no output inverter. The terminal count is retimed by a fifth flip-flop
on the same clock and buffered onto fb. The rising edge of fb therefore
follows a ck edge by a fixed clock-to-output delay, and fb stays high for one
input cycle. A two-inverter clock buffer at the ck input drives the 20 clock
gates, so div2 sees one inverter as its load.

Static flip-flops were chosen for divn because they keep their state at any
clock rate, including a silent ring, and they count correctly at 800 MHz.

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

   divn (down counter with load, retimed output)

   ck --> inv --> inv --> ckp, ckb (to all flip-flops)

   s3..s0 --+--> state = 1 ? ------------------ tc --+--> DFF --> inv --> fb
            |                                        |
            +--> s - 1 (NOR2, AOI22) --+             |
                                       v             v
              m3..m0 ----------> AOI22 select (tc: load m, else s - 1)
                                       |
                                       +--> DFF x4 --> s3..s0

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
   * - divn transmission gates, master and slave inverters
     - 0.42 to 1.26
     - smallest devices, slave output inverter doubled to drive the logic
   * - divn clock buffer
     - 1.68 / 0.84, then 2.52 / 1.26
     - 20 clock gates with a fanout near 4
   * - divn NOR2, NAND2, AOI22
     - 1.68 / 0.42, 0.84 / 0.84, 1.68 / 0.84
     - series devices widened, no speed-up needed at 800 MHz
   * - divn fb inverter
     - 1.68 / 0.84
     - about 10 fF of PFD and logic input

Every device carries junction areas for 0.29 um of diffusion, and every
internal net carries an estimated wire load of 0.1 to 3 fF.

Measured performance
--------------------

The figures below are from the schematic at tt (1.8 V, 27 C), from the
testbenches div2 and divn run with ``signoff sim signoff/scivane.toml BENCH
--corner tt``. The clocks come from a pulse source with 60 ps edges through
two sky130_fd_sc_hd__inv_2 cells. In the div2 testbench, div2 drives divn
set to M = 8. In both testbenches, fb carries 10 fF. No other corner has been
run yet.

The div2 figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Condition
   * - div2_toggle_ghz
     - 2.8
     - highest clock tested (0.8, 1.6, 2.0, 2.4 and 2.8 GHz), every q
       period two ck periods over 20 ck cycles after start
   * - div2_ok_1g6
     - 1
     - 1.6 GHz
   * - div2_ok_start_high
     - 1
     - 1.6 GHz, clock high at the DC operating point
   * - div2_ok_0g25
     - 1
     - 250 MHz, below the lowest band, so the dynamic nodes hold for 2 ns
   * - div2_power_800_uw
     - 31.8 uW
     - ck at 800 MHz, div2 alone
   * - div2_cpu_s
     - 28 s
     - seven transient runs

div2 starts toggling from the DC operating point with the clock held low and
with it held high, and q swings from rail to rail at every tested frequency.

The divn figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Condition
   * - divn_ratio_m4 .. divn_ratio_m8
     - 4, 5, 6, 7, 8
     - 400 MHz input, input edges per fb edge between the first and last
       fb edge after 45 ns, every single period equal
   * - divn_ratio_0g8_m4 .. divn_ratio_0g8_m8
     - 4, 5, 6, 7, 8
     - 800 MHz input, as above after 45 ns
   * - divn_ok_0g8
     - 1
     - 800 MHz input, all five ratios exact
   * - divn_change_ok
     - 1
     - M from 8 to 4 at 101.3 ns, 400 MHz: periods 8, 8, 8, then 4 only,
       with no odd period
   * - divn_fb_delay_ps
     - 278 ps
     - divn's ck rising edge to fb rising edge, 400 MHz, M = 8
   * - divn_power_uw
     - 121 uW
     - 400 MHz, M = 8, with the 10 fF load
   * - divn_cpu_s
     - 353 s
     - two transient runs

Limitations
-----------

Only the typical corner has been run. The toggle range of divn above 800 MHz
and the case of a ratio word that changes within a setup time of the loading
edge have not been simulated. Such a change can load a mixed word and give
one period of up to 16 input cycles before the new ratio holds.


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
(``signoff sim signoff/scivane.toml wcomp --corner tt``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Condition
   * - high-side trip, vctrl rising
     - 1.15016 V
     - vh = 1.15000 V at the pin
   * - high-side trip, vctrl falling
     - 1.14984 V
     - vh = 1.15000 V at the pin
   * - low-side trip, vctrl falling
     - 0.64984 V
     - vl = 0.65000 V at the pin
   * - low-side trip, vctrl rising
     - 0.65017 V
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
     - 0.17 mV
     - ramp step 0.5 mV a cycle
   * - decision delay after ref falls
     - 0.54 ns
     - 0.2 mV overdrive, high side
   * - kickback into vctrl, peak in a cycle
     - 0.031 fC
     - worst of six holds, limit 0.5 fC
   * - kickback into vctrl, net in a cycle
     - 0.0074 fC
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
     - 149 s
     - one ngspice thread

Testbench
---------

The testbench drives ref from a 50 MHz pulse through a sky130_fd_sc_hd__inv_1,
vl and vh from sources through 10 kohm, and ib_comp from a PMOS mirror. The
control voltage comes from a source through 16 kohm with 1.5 pF on the node. It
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


Control logic
=============

The logic ``scivane_ctrl`` is not built yet. When it is, it must keep the
rules below, which come from the design review and are listed with their
cases in the design review document.

* Loss of lock clears lock and closes the output gate before the hold or any
  code changes, and the gate reopens only after relock.
* While locked, the difference between fb and reference edges is kept running
  across windows instead of being restarted with each window, and loss of lock
  is raised when it has moved by two. A lasting frequency error of 2% then
  raises it.
* Lock is declared, and the gate opened, only after the phase error has last
  entered 100 ps. The relock time runs to the later of the first clk_out edge
  and that entry.
* The wait for the fine array's slew before a search is the measured longest
  time from a code change to settled capacitance at the corner, not a fixed
  1.2 us. The ``finecap`` bench measured 2.28 us at tt.

SKY130 adaptation
=================

The kit's MIM capacitor is a bare capacitor with no bottom-plate parasitic, so
``capunit`` adds one of pbot times the unit on each bottom plate, and every
bench holds the range at pbot 0.2 and 0.05, the ends that "Lecture 130:
Voltage-Controlled Oscillators" (section Capacitor Errors, Parasitics) gives.
The switch is a 3/0.15 um nfet_01v8 (two fingers): its on-resistance of about
260 ohm gives the on unit a Q of 15.5 at 1.3 GHz, and its drain junction and
the keeper leave an off unit 0.251 of its capacitance at pbot 0.2 (0.157 at
0.05), against the Q and parasitic trade-off of section Digitally Varied
Capacitances of the same lecture. A wider switch raises Q but also the
junction share. The weak keeper that holds an off bottom plate at VDD is a
0.42/1 um pfet. Standard-threshold switches were chosen because the off
junction, not the on-resistance, limits the band ratio. Low-threshold NMOS is
used only in the ring pair, the V-to-I pair and div2.

At pbot 0.2 the capacitance ratio of the lowest and highest band is 2.84 with
the planned fixed load, short of the 3.4 that the slow and fast corners need
(DR3). The typical corner covers 287 MHz to 1.42 GHz, but the range at ss and
ff has not been run and is expected to fall short until the off share is
reduced.

Sign-off status
===============

``signoff run signoff/scivane.toml`` judges every row of the specification at
tt, ss and ff. The rows ``lock_typical`` and ``power`` are met at tt. Every
other row, bench, cell and fault not yet built is listed with its reason in
``signoff/pending``, and only ``SIGNOFF PASS`` is signed off.
