# Ring core arrays, band range and the osc bench: text for the datasheet, review and pending list

Every figure below is from the schematic (junction areas and estimated wire
loads, nothing extracted), made in this worktree in this session by the
command named beside it. A corner is tt (1.8 V, 27 C), ss (1.71 V, 125 C, res
and cap high) or ff (1.89 V, -40 C, res and cap low). The osc figures of the
final design are on main as merged at 5df1498, which holds the supply-rejection
branch's ring loads and V-to-I; earlier runs named in section 3 were on the
first ring. CPU times were taken while five to eight other simulations shared
the machine, and the CPU per time point moved by a factor of three with that
load, so each osc run also prints its time points.

Files changed: `analog/capunit.spice`, `analog/finearray.spice`,
`benches/osc.py` (new), `benches/finecap.sp`, `benches/tuning.py` (unit-size
constant only), `tests/test_osc.py` (new), `signoff/scivane.toml` (osc entry
comment; the tuning entry is removed, since `sweeps/sweeps.toml` on main now
holds it), and this file. No port of `capunit`, `finearray` or `ringcore`
changed. `capunit` gained a parameter `wsw` (switch width, default 3 um) for
the finecap bench's comparison, and the internal `finedriver` gained the ports
`fast` and `fastb`.

## 1. Datasheet text

### 1.1 Array unit and switch

Every array unit is one cell, `capunit`. Each node of its pair carries a MIM
capacitor (`sky130_fd_pr__cap_mim_m3_1`, 4.1 um square, 36.1 fF nominal) whose
top plate is on the ring node and whose bottom plate goes through an NMOS
switch (3/0.15 um, two fingers with a shared drain) to VSS. A PMOS keeper
(0.42/1 um), gated by the same enable, pulls an off bottom plate to VDD, so
the switch junction never forward-biases. The kit's MIM model has no
bottom-plate parasitic, so the cell adds `pbot` times the unit from each
bottom plate to VSS, an estimate within the 0.05 to 0.2 of the unit that
"Lecture 130: Voltage-Controlled Oscillators" (section Capacitor Errors,
Parasitics) gives. The arrays pass `pbot` down (default 0.2).

An off unit keeps q = (p + j)/(1 + p + j) of its capacitance, where p is the
bottom-plate fraction and j the share that the off switch's drain, its overlap
and the keeper's channel add. The on unit's quality factor is set by the
switch's on-resistance. The table below gives both for the chosen 3 um switch
and for a 4 um switch, from the `finecap` bench (the unit at 1 GHz and
1.3 GHz, `wsw` altered to 4 for the last three columns). The series
resistance is 1/(2 pi f C Q) at 1.3 GHz, worked out from the two measured
values. The rows marked 33.6 fF are from the runs before the last unit
change (section 3), on a unit of 3.95 um.

| Unit | Corner | Cu on, 1 GHz (fF) | Q on, 1.3 GHz | series R (ohm) | q, pbot 0.2 | q, pbot 0.05 | Q on, 4 um | series R, 4 um (ohm) | q, 4 um, pbot 0.2 |
|---|---|---|---|---|---|---|---|---|---|
| 36.1 fF | ff | 30.68 | 21.9 | 182 | 0.272 | 0.167 | 29.5 | 135 | 0.279 |
| 33.6 fF | tt | 33.48 | 13.8 | 264 | 0.242 | 0.145 | 18.7 | 195 | 0.249 |
| 33.6 fF | ss | 38.74 | 7.7 | 411 | 0.214 | 0.124 | 10.5 | 302 | 0.220 |
| 33.6 fF | ff | 28.51 | 23.6 | 182 | 0.278 | 0.176 | 31.7 | 136 | 0.286 |

Runs: `signoff sim signoff/scivane.toml finecap --corner ff` (36.1 fF, the
final cell, finecap_cpu_s 156) and the same command at tt, ss and ff on
the 33.6 fF cell. The final cell was not run at tt and ss in this session (finecap_cpu_s 124, 128 and 125).

The 3 um switch is kept. A 4 um switch lifts the on unit's Q at ss above 10,
but it raises q at every corner, which costs the highest band about 1% at ss,
and in design-time admittance runs that no bench keeps it narrowed the fine
unit's gate window at ff from 0.71-0.85 V to 0.68-0.80 V, which the fine
driver's 1 us at ff cannot spare. A Q of 7 to 8 at ss is enough here, because
the ring's own triode loads are far lossier than the unit's switch. The
keeper's length trades its channel capacitance against loss. L = 0.5 and
L = 2 um both gave a larger q at ff (0.308 and 0.307 against 0.278, 30 fF
unit, design-time runs), so L = 1 um stays.

The keeper makes j depend on temperature. It is weak when hot, so j is 0.07 at
ss, and strong when cold, so j is 0.17 to 0.19 at ff. The highest band, which
has the most off units, is therefore helped at ss, where its range is
tightest.

### 1.2 Fine array drivers and the hold bypass

A fine unit's capacitance changes only while its switch gate crosses a narrow
window: 0.70 to 0.91 V at tt, 0.68 to 0.98 V at ss and 0.71 to 0.86 V at ff,
seen at 1 GHz. Each of the twelve units has its own driver (`finedriver`),
shaped so that the capacitance, not the gate, takes at least 1 us from 10 to
90% of its change, and so that the change reaches 90% within 3 us of the code
edge at every corner.

The driver splits its output into a pull-up PMOS (node u) and a pull-down
NMOS (node w). A MIM capacitor from each of u and w to the gate kicks the gate
on its own edge only, because the other node floats and follows the gate. The
gate then ramps through the window along a path of a diode and an xhigh-poly
resistor. A plain RC cannot do this at every corner: the poly and MIM make it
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

| Element | Value | Reason |
|---|---|---|
| rising path | PMOS diode 10/0.5 um and 0.90 Mohm | ramp through the window, slower when cold |
| falling path | NMOS diode 10/0.5 um and 2.2 Mohm | as above, falling |
| final resistors | 17 Mohm each (xhigh poly, 2500 um) | gate to the rail after the ramp |
| rising kick | 0.81 pF MIM | gate to about 0.6 V, below the window |
| falling kick | 0.32 pF MIM | gate to 1.06 to 1.25 V, above the window |
| hold capacitor | PMOS gate 20/10 um (about 1.7 pF inverted) | charge falls when hot |
| bypass switches | PMOS 0.84/0.15 from u, NMOS 0.42/0.15 from w | gate straight to u or w while fast is high |

While `fast` is high (the analog top ties it to `hold`), a PMOS switch from u
and an NMOS switch from w drive the gate directly, so a fine move settles in
under 0.05 us. One inverter in `finearray` makes `fastb` for all twelve
drivers. A static code draws no current, because each path ends on the rail
that its own side drives.

The `finecap` bench holds each measured node at 1.5 V with a 20 mV, 1 GHz sine
through a 0 V sense source and reads the capacitance from the in-phase current
through two 5 ns low-pass poles, checked on a known 30 fF capacitor (within
2%). One unit steps on and one off at 0.2 us through kit inverters, once with
the bypass off and once with it on. Runs:
`signoff sim signoff/scivane.toml finecap --corner tt|ss|ff`.

The table below gives the final driver (36.1 fF unit, two-switch bypass) at
ff, and the same driver on the 33.6 fF unit with the first, four-transistor
bypass at tt, ss and ff (the slow paths were the same). The final cell was not
run at tt and ss in this session; its larger unit moved the ff figures by
under 6%.

| Figure | ff, final | tt, 33.6 fF | ss, 33.6 fF | ff, 33.6 fF | Limit |
|---|---|---|---|---|---|
| slow drive, 10-90% of the change, rising (us) | 1.09 | 1.58 | 2.32 | 1.04 | at least 1 |
| slow drive, 10-90% of the change, falling (us) | 1.07 | 1.48 | 2.18 | 1.05 | at least 1 |
| slow drive, code edge to 90%, rising (us) | 1.93 | 2.21 | 2.53 | 1.86 | at most 3 |
| slow drive, code edge to 90%, falling (us) | 2.26 | 2.41 | 2.63 | 2.28 | at most 3 |
| bypass on, code edge to 90%, rising (us) | 0.043 | 0.041 | 0.045 | 0.041 | at most 0.3 |
| bypass on, code edge to 90%, falling (us) | 0.035 | 0.034 | 0.036 | 0.033 | at most 0.3 |
| gate after the rising kick (V) | 0.599 | 0.623 | 0.669 | 0.599 | below the window |
| gate after the falling kick (V) | 1.252 | 1.136 | 1.056 | 1.251 | above the window |
| 30 fF probe check in transient (fF) | 30.16 | 30.16 | 30.16 | 30.16 | within 2% |

With the first plain-RC driver on the 30 fF unit the same bench gave 3.98 us
(rising) and 2.57 us (falling) from code edge to 90% at ss, and with the RC
shortened for ss, 0.90 and 0.94 us from 10 to 90% at ff (section 3).

### 1.3 Band range: the osc bench

The `osc` bench (`benches/osc.py`, a command bench) runs bias, ringbias and
the ring core loaded as in the loop: d2s on o3p and o3n, div2 and cgate on ck,
and 200 fF on clk_out. Band codes come from sources through kit inverters, the
fine array sits at mid code with `fast` low, and vctrl is a source stepped
between vl, vmid and vh (0.65, 0.90 and 1.15 V at 1.8 V, ratiometric to the
supply as the bias block makes them).

To keep to one start-up per group of bands, each deck sweeps its bands up at
vl, down at vmid and up again at vh, so vctrl steps only twice. Four decks
cover bands 0-4, 5-10, 11-19 and 20-31 at pbot 0.2, so each deck's time step
(a twentieth of its fastest period) fits its own bands. A fifth deck runs
bands 0 to 3 at pbot 0.05, and two short decks run bands 31 and 0 at vmid with
the fine code at 0 and at 12. Each band step waits 2 ns and 1.2 periods, plus
2.5 ns (scaled by the corner's speed) for each doubling of the units it
switches off, because an off unit's bottom plate rises through its keeper over
several nanoseconds and the frequency follows it. A vctrl step waits 10 ns.

The frequency of each point is taken from the rising zero crossings of
o3p - o3n over one whole period, and clk_out must give the same frequency
within 3% over the same window, so a buffer that drops or adds edges fails the
bench. The bench fails when a window holds too few edges after one rerun with
longer windows, when the period just before a window and the one in it differ
by more than 1.5% (not settled), or when any ngspice run or measurement fails.
It writes `osc.csv` (every point) and `osc_bands.csv` (each band's frequencies,
relative gain (f_vh - f_vl)/f_vmid/(vh - vl), gain in MHz/V, and the fine step
(f12/f0)^(1/12) - 1 at bands 0 and 31) in its run folder, and prints the
figures of architecture section 8 with the gain range, the fine steps, the
largest settling drift, the time points of all runs and its CPU time. The
figure code has known-answer tests in `tests/test_osc.py`.

The time step makes a frequency read up to 0.5% low at the fastest band of
each deck (band 0 at vh: 1314.2 MHz at a twentieth of a period against
1320.6 MHz at a fortieth, tt), which errs on the safe side for the highest
frequency.

The range on the final cell (36.1 fF unit, merged ring) is given below.
Runs: `signoff sim signoff/scivane.toml osc --corner ff` and `... --corner ss`.
The tt column is the 33.6 fF unit on the first ring (run
`signoff sim signoff/scivane.toml osc --corner tt` with the bench before KLU
and the 30 ns vctrl wait), because the final cell's tt run did not fit in this
session. tt lies
between ss and ff, so its rows are not the binding ones, but its figures
will move with the cell and the ring.

| Figure | ff, final | ss, final | tt, 33.6 fF, first ring | Limit |
|---|---|---|---|---|
| osc.f_low_mhz (lowest band at vl) | 362.3 | 178.0 | 256.9 | at most 400 |
| osc.f_high_mhz (highest band at vh, worst pbot) | 1733.2 | 999.5 | 1313.7 | at least 800 |
| osc.overlap_min_pct | 61.1 | 55.8 | 58.0 | at least 10 |
| band 0 at vh, pbot 0.05 (MHz) | 2656.5 | 1512.6 | 1969.2 | |
| relative gain over the bands (1/V) | 0.484 to 0.646 | 0.543 to 0.727 | 0.494 to 0.654 | 0.6 planned |
| fine step at band 0 and band 31 (%) | -2.04, -0.90 | -2.39, -0.95 | -2.22, -0.93 | a third of the coarse step |
| largest settling drift (%) | 0.77 | 1.14 | 0.72 | under 1.5 |
| time points of all runs | 39,290 | 28,651 | 27,611 | |
| cpu_s | 1278 | 768 | 771 | aim 360, at most 480 |

At ff the smallest overlap is 61.1%, between bands 0 and 1 at pbot 0.05, and
the largest coarse step at vmid is 6.2% at pbot 0.2 and 9.9% at 0.05. Band 0
at pbot 0.05 reaches 2656 MHz at vh at ff, which the buffer and dividers must
follow during a search only up to vmid (2373 MHz).

## 2. Design-review rows

| Case | Failing case | Severity | Fix | Covered by |
|---|---|---|---|---|
| DR2 (runs) | The fine capacitance must take at least 1 us from 10 to 90% so a step shortens the period by at most 1%. | critical | Driver shaped by kick, diode path and PMOS hold capacitor (section 1.2). | `finecap` at tt, ss and ff: 10-90% of the change 1.09 us rising and 1.07 us falling at ff (final cell), 2.32 and 2.18 us at ss and 1.58 and 1.48 us at tt (33.6 fF cell), so a step takes at least 1 us at every corner run. The logic case and the model run are other blocks'. |
| DR3 (runs) | At pbot 0.2 the band capacitance ratio was 2.84 with a 30 fF unit, and the osc bench at ff gave 408.3 MHz for the lowest band at vl (over 400) on the first ring; with a 33.6 fF unit on the merged ring it gave 388.2 MHz, too close. | major | Unit enlarged to 36.1 fF (4.1 um square), which lowers the lowest band more than the highest; ring current and swing are the supply-rejection branch's. | `osc` on the final cell: the lowest band at vl is 362.3 MHz at ff (9% under 400), the highest at vh 999.5 MHz at ss, smallest overlap 61.1% (ff) and 55.8% (ss). The extracted ring core is a later block. |
| V4 (fine part) | At ss the fine change took 3.98 us rising and 2.57 us falling from code edge to 90%; a move under the hold had no faster path; an on unit's Q at 1.3 GHz was 8.6 at ss against the 10 that capunit's comment claimed. | major | Hold bypass switches from the kick nodes onto the gate while fast is high; diode paths and PMOS hold capacitor for the slow drive; capunit's comment now gives the measured Q (near 7.5 at ss, 14 at tt, 22 at ff) and the 4 um alternative, which reaches 10.5 at ss. | `finecap` at tt, ss and ff, bypass off and on: code edge to 90% at most 2.63 us (ss, 33.6 fF cell) and 2.26 us (ff, final cell) with the bypass off, at most 0.045 us with it on; Q in section 1.1. The hold settling of the pump is the pump's. |
| R2 (runs) | The search's wait for a fine slew had no measured bound. | major | Bound measured at every corner. | `finecap`: at most 2.63 us from code edge to 90% (ss), 0.045 us under the hold. The logic's wait and the model's slew are other blocks' (model bench `fine_slew`). |

## 3. Failure notes (cause and fix)

### Range low end missed at ff with a 30 fF unit
The first osc run at ff (`signoff sim signoff/scivane.toml osc --corner ff`,
30 fF unit, first ring) gave 408.3 MHz for the lowest band at vl, over the
400 MHz of the range row, while tt gave 286.5 MHz. The lowest band at ff runs
1.42 times its tt frequency, more than the 1.31 that band 8 showed in the ring
bench, and the unit was sized for a ratio with no room at ff. The highest band
at vh was 1083 MHz at ss (a partial ss run, from its first deck), 35% over
800 MHz. The unit was enlarged to 33.6 fF, which lowered the lowest band by
10% and the highest by 7% at tt (257.2 and 1317.2 MHz). After main was merged
with the new ring loads and V-to-I, the lowest band at ff read 388.2 MHz
(3% under the row) and the highest at ff 1789.9 MHz, so the unit went to
36.1 fF.

### Fine slew over 3 us at ss and under 1 us at ff
With a plain RC after the kick, the finecap bench gave 3.98 us from code edge
to 90% rising at ss and, once the RC was shortened for ss, 0.90 us (rise) and
0.94 us (fall) from 10 to 90% at ff. The xhigh poly and the MIM both follow the
corner (ngspice showed the poly 15% high at ss and 15% low at ff, with no
temperature change), so the RC is 1.7 times slower at ss, while the unit's gate
window is 0.30 V wide at ss and 0.15 V at ff. A diode in each path (slower when
cold) and a PMOS hold capacitor (less charge when hot) were added, and the
kicks re-sized, which gave the figures of section 1.2.

### Osc bench: band steps read unsettled
The first osc runs stopped with "period moved 3.7% within its window" at tt
(band 7 to 8) and 1.9% at ss (band 15 to 16). A band step that switches units
off leaves their bottom plates at 0 V, and the keepers take several
nanoseconds (more when hot) to lift them, so the frequency creeps for up to
20 ns at ss. The wait after a band step now grows by 2.5 ns for each doubling
of the units switched off, scaled by the corner's speed, plus 1.2 periods for
the ring's own recovery, which even a step that only adds units needs.

### Osc bench over its CPU aim
The first osc version took 406 s of CPU at tt and 895 s at ff, and with the
new fine drivers 958 s at tt, against the 6 minutes aimed at. Most of the time
is waiting after steps, at a time step set by the fastest band of a deck.
Windows of one period (judged against the period before), a time step of a
twentieth of the fastest period, shorter fixed waits and a two-transistor
bypass (in place of a four-transistor tristate) cut the time points from
41,500 to 27,611 at tt (33.6 fF unit); the final cell with its 30 ns wait after each vctrl step took 39,290 at ff. The CPU per time point moved between 10 and 28 ms with
the load of the machine, so cpu_s is printed with time_points.

## 4. Pending rows (best figure, attempts)

Rows for `signoff/pending` (the key first):

- `osc` and `tuning_cpu`: remove; the osc bench is built and runs at every
  corner, and the tuning bench has left sign-off.
- `osc_cpu` (new): the osc bench took 1278 s of CPU at ff and 768 s at ss on
  the final cell (39,290 and 28,651 time points), with five to eight other
  simulations on the machine, against the 8 minutes at most (6 aimed at) of
  the work order. Best figure 406 s at tt (first cell, 41,500 points, a
  quieter machine). Attempts: (1) bands in four start-ups, each with its own
  time step, in place of a start-up a band (the tuning bench took 1499 s at
  tt); (2) windows of one period judged against the period before, a time
  step of a twentieth of the fastest period and shorter waits, 41,500 to
  27,611 points at tt; (3) KLU in place of the sparse solver, about 6% a
  point, and a two-transistor hold bypass in place of four. The 30 ns wait
  after each vctrl step, which the merged ring needs, added 20% back. The
  time-out stays at 30 minutes.
- `scivane:spec:range_low`, `range_high`, `band_overlap`: met at ff and ss on
  the final cell (figures above); the tt run of the final cell was not made in
  this session. Remove once CI's run shows all three corners.
- `fine_slew_bound`: the finecap bench bounds the code edge to 90% at 2.63 us
  (ss, 33.6 fF cell) and 2.26 us (ff, final cell), and 0.045 us under the
  hold; the logic's wait and the model's slew figures are those blocks'.
- `finecap_final_cell` (new): the final cell's fine timing and Q were run at
  ff only (10-90% 1.09 and 1.07 us, code edge to 90% at most 2.26 us); tt and
  ss are from the 33.6 fF cell (at most 2.63 us at ss). Rerun finecap at tt
  and ss.

## 5. Figures and runs

| Figure | Value | Command, corner, cell |
|---|---|---|
| osc.f_low_mhz | 362.26 (ff), 178.0 (ss), 256.92 (tt, 33.6 fF, first ring) | `signoff sim signoff/scivane.toml osc --corner ff` / `ss` / `tt`, schematic |
| osc.f_high_mhz | 1733.2 (ff), 999.5 (ss), 1313.7 (tt, as above) | same runs |
| osc.overlap_min_pct | 61.13 (ff), 55.8 (ss), 58.03 (tt, as above) | same runs |
| osc cpu_s | 1278 (ff, 39,290 points), 768 (ss, 28,651 points), 771 (tt, 27,611 points) | same runs |
| fine 10-90%, rise / fall | 1.09 / 1.07 us (ff, final); 1.58 / 1.48 (tt), 2.32 / 2.18 (ss), 1.04 / 1.05 (ff) on the 33.6 fF cell | `signoff sim signoff/scivane.toml finecap --corner ff` / `tt` / `ss`, schematic |
| fine code edge to 90%, rise / fall | 1.93 / 2.26 us (ff, final); 2.21 / 2.41 (tt), 2.53 / 2.63 (ss), 1.86 / 2.28 (ff) on the 33.6 fF cell | same runs |
| fine, bypass on, code edge to 90% | 0.043 / 0.035 us (ff, final); 0.041 / 0.034 (tt), 0.045 / 0.036 (ss), 0.041 / 0.033 (ff) on the 33.6 fF cell | same runs |
| on unit Q at 1.3 GHz | 21.9 (ff, final); 13.8 (tt), 7.7 (ss), 23.6 (ff) on the 33.6 fF cell; 4 um switch 29.5 (ff, final), 18.7, 10.5, 31.7 | same runs |
| finecap_cpu_s | 156 (ff, final); 124, 128, 125 (tt, ss, ff, 33.6 fF) | same runs |

## 6. Findings in files this branch does not own

- `sky130_fd_pr__res_xhigh_po` shows no temperature dependence in these
  ngspice runs: an operating point at the ss corner (125 C) gave exactly 1.15
  times the tt resistance and at ff (-40 C) 0.85 times, although the kit's
  model card lists tc1 near -2.5e-3/K. A note for shared/notes.md section 4:
  any design that counts on the xhigh poly's temperature coefficient will be
  wrong in simulation.
- The ring core is 10% slower at the same band after the larger unit: the
  loop bench's band for 800 MHz moves down by about two codes, and the duty
  and d2s benches' band choices (owned by buffer) were set on the 30 fF unit.
- After a 0.25 V vctrl step the merged ring takes about 20 ns to settle
  within 0.5% (osc runs at ff and ss: band 20 at vh went from 1.598 to
  1.423 ns a period over 14 ns at ff, and band 4 at vmid at ss still moved
  1.5% a period 13 ns after the step), where the first ring needed 10 ns.
  This bears on the Kvco pole (DR8, the ring's and the model's).
- `doc/tuning.png` was made on the 30 fF unit and the first ring; `make
  tuning` (about 25 minutes at tt) was not rerun here.
- `benches/tuning.py` keeps working as a sweep (its entry now lives in
  `sweeps/sweeps.toml`); only its unit-size estimate changed.

