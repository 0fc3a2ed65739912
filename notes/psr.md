# Supply rejection of the ring and its bias: notes for the datasheet, review and pending list

Every figure below is from the schematic (junction areas and estimated wire
loads, nothing extracted) and names the run that made it. Runs made before the
merge of main at 784ea2f are marked "before merge"; they had the earlier
arrays (30 fF unit) and buffer. Runs at 50 time steps a ring cycle with a
one-tone-period fit (`/tmp` experiment decks, not kept in the project) are
marked "estimate" and only rank the paths.

## 1. Datasheet text

### 1.1 Supply rejection bench (psr)

The `psr` bench (`benches/psr.py`, a command bench) runs bias, ringbias, the
ring core, d2s, cgate, div2 and divn as the analog top wires them, with the
top's wire loads, clk_out into 200 fF and the pump's and comparator's bias
inputs into diodes of their own size. It works in three steps.

1. Band. One run at vmid steps the band code through bands 0, 4, 8, 12, 17
   and 24 (9 ns each). The node load is linear in the code, so the period is
   interpolated and the band nearest 800 MHz is chosen.
2. Control voltage. One run of that band with vctrl at vl, vmid and vh
   (26 ns each, 18 ns to settle, because the Kvco pole now sits near 17 MHz)
   gives the vctrl for 800 MHz by a quadratic fit. A band whose window misses
   800 MHz moves the choice by one band.
3. Ripple. The same circuit with a 20 mV pp, 25 MHz sine on the supply of
   every block, vctrl from a quiet source through 10 Mohm and the loop filter
   itself (`lpf`, so vctrl sees the filter's impedance at the tone), 200 time
   steps a ring cycle (6.25 ps), for 25 ns of settling and four tone periods.

The codes come from bench sources through 1 kohm. `tie_pp_ps` is the peak to
peak of the clk_out rising-edge times (at half the instantaneous supply) less
their least-squares line over exactly four tone periods, as architecture
section 8 defines it. The run fails when its frequency is outside 1% of
800 MHz; a first miss moves vctrl once by the measured error over the fitted
gain and reruns. The bench exits non-zero when any run fails or any figure
cannot be measured. The timing code is `scivane/psr.py`, tested in
`tests/test_psr.py` (a cosine phase modulation of known amplitude, a
modulation on the rising edges only, a rippled threshold, a frequency offset,
a sine window whose line takes part of it, and missing, garbled, short and
mismatched inputs, which must fail).

`python3 benches/psr.py --split` (or `PSR_SPLIT=1`) runs the ripple step once
more for each supply domain alone (bias, ring bias, ring core, and the buffer
d2s, div2, divn and cgate) and prints `split_<domain>_ps`. It is not run in CI.

The bench prints the figures below.

| Figure | Meaning |
|---|---|
| band, vctrl_v | band and control voltage for 800 MHz |
| frequency_mhz | clk_out frequency over the four tone periods |
| tie_pp_ps | added time-interval error, peak to peak |
| swing_v | o3p peak to peak over the same window |
| vctrl_ripple_mv, vbp_ripple_mv | peak-to-peak ripple of vctrl and vbp |
| ring_power_mw | mean supply power of ringbias and the ring core |
| cpu_s | CPU time of the bench and all its ngspice runs |

The bench gave the figures below after merge (commit 9c6554a's design, arrays
of 33.6 fF, the buffer of main), each from
`signoff sim signoff/scivane.toml psr --corner C`. At ss the first ripple run
ran at 811.1 MHz (the vctrl runs at 50 steps a cycle against 200 in the
ripple run, at 125 C), so the bench moved vctrl once from 0.9034 to 0.8789 V
and reran. That run printed the first vctrl; the bench now prints the one it
used.

| Figure | tt | ss | ff |
|---|---|---|---|
| band | 8 | 3 | 17 |
| vctrl_v | 0.8928 | 0.8789 (after one correction) | 1.0280 |
| frequency_mhz | 800.65 | 799.22 | 799.91 |
| tie_pp_ps (limit 25, stretch 15) | 21.13 | 23.35 | 13.72 |
| swing_v (o3p pp) | 0.222 | 0.138 | 0.278 |
| vctrl_ripple_mv | 0.360 | 0.312 | 0.420 |
| vbp_ripple_mv (supply 20 mV pp) | 20.01 | 20.04 | 19.78 |
| ring_power_mw | 5.582 | 4.383 | 7.816 |
| cpu_s | 698 | 1377 (two ripple runs) | 835 |

Before this work the same bench gave 75.29 ps at tt (first-cut ring and
bias, before merge). The margin for extraction is small at ss (1.65 ps) and
tt (3.9 ps): an extracted ring runs slower and with more node capacitance to
vss, so the figures must be rerun on the extracted core. The CPU times were
taken with the machine's load average between 4 and 5; the ripple run alone
took 213 s at tt on a quieter machine before this work.

### 1.2 Ring bias (ringbias), as changed

The supply ripple reached the ring's frequency through five paths, found with
a 25 MHz AC run of the bias chain and with ripple runs that put the tone on one
block's supply, or held one node ideal (estimates, before merge, band 8 at
tt):

| Path | Kvdd (estimate) | Fix |
|---|---|---|
| vbp followed vdd to 0.776 at -9 deg, so the loads' Vsg carried 24% of the ripple | ring core 1,806 and ring bias 1,458 MHz/V of nearly opposite phase, about 400 MHz/V left | replica tail cascoded, 2 pF vbp and 4 pF vref decoupling to vdd, long wide amplifier sink |
| V-to-I PMOS mirror: the supply's displacement current into the 55 fF that its diode node carried to vss and to vbn, mirrored 1:4 | vbn ripple 0.042 V/V, 129 MHz/V with vbp ideal | V-to-I folded, no vdd-referenced node in the control path (vbn ripple 0.009 V/V) |
| tail output resistance against the vdd-referenced common mode (ring and replica) | vbp 0.905 with real against 0.985 with an ideal replica tail | tails cascoded (replica, vbn diode and every stage) |
| tail drain-gate overlap into vbn | doubled vbn ripple when the tails were made 0.6 um long | removed by the cascodes |
| core paths with vbp and the tails ideal (junctions, array keepers) | 120 MHz/V, of which about 126 MHz/V of vector from the arrays' keepers | not in these blocks, see section 6 |

The design is now as follows.

- V-to-I. A source-degenerated pair of low-threshold NMOS (120/0.5 um) in weak
  inversion, each source on a 50 uA sink mirrored from the ib_swing diode
  (80/1 um, weak inversion, saturated near 4 kT/q), Rdeg 16.3 kohm
  (`res_high_po` 0.69 x 34.2 um). The vctrl side drains into an NMOS diode from
  vdd, which holds its drain near vbn and out of triode at vh at 1.71 V and
  -40 C.
- Folded tail reference. ib_ring (100 uA, the cascoded source of bias) feeds
  vbn; the vmid side of the pair takes I0 - dI from it, so the vbn diode (one
  cascoded tail unit, 3/0.3 um under 3/0.15 um) carries 50 uA + dI. Each stage
  tail has 18 units (0.9 mA at vmid). vbn has 0.5 pF to vss.
- Cascodes. Every tail (14 and 4 units a stage), the replica tail and the vbn
  diode have an NMOS cascode at L = 0.15 um. Each stage, and ringbias, makes
  its own cascode gate vbc (about 1.4 V at tt) from a long PMOS on vbp
  (0.42/0.5 um) and 0.35 Mohm of `res_xhigh_po` from vdd into a 0.42/3 um
  diode, with 0.5 pF to vss. The resistor starts it: with vbp high and vbc at
  0 the replica loop holds both there, which the first version did.
- Swing reference. ib_swing mirrored 1:1 into 11 kohm from vdd, with 4 pF to
  vdd (vref follows vdd to 0.987 at 25 MHz, against 0.961 before).
- Load amplifier. The current-mirror OTA as before with its output sink 16/1
  um (nf 4), Vdsat near 0.1 V, and 2 pF from vbp to vdd. The replica is one
  1.8 um load finger.

| Device | Size (W/L um, fingers) | Reason |
|---|---|---|
| xm3, xm4 pair | nfet lvt 120/0.5, 12 | weak inversion, low Vgs, so the sources clear the sinks at vl |
| xm2, xm5 sinks, xm9-11 | nfet 80/1, 8 | 50 uA in weak inversion, saturated at 65 mV |
| xm23 dummy drain | nfet lvt 10/0.5 diode from vdd | drain of xm3 near vbn |
| Rdeg | res_high_po 0.69 x 34.2 | 16.3 kohm, 0.6 /V at tt |
| xm8, xm8c vbn diode | nfet 3/0.3 under 3/0.15 | one tail unit, cascoded like the tails |
| xm14, xm24 replica tail | nfet 6/0.3 under 6/0.15 | two units, 100 uA |
| xm25, xm26, xr4 cascode gate | pfet 0.42/0.5, nfet 0.42/3, 0.35 Mohm | vbc near 1.4 V, 0.5 pF to vss |
| xm12 replica load | pfet 1.8/0.15 | one load finger |
| xm21, xm22 amplifier sink | nfet 16/1, 4 | Vdsat near 0.1 V, small output conductance |
| xc3 | MIM 44.5 x 44.5 | 4 pF, vref to vdd |
| xc4 | MIM 31.5 x 31.5 | 2 pF, vbp to vdd, the loop's dominant pole |

### 1.3 Delay cell, as changed

The loads are nine 1.8 um fingers (16.2/0.15 um, 12.6 before): at 1.4 um the
loads needed vbp below the amplifier's floor at vh at ss, 1.71 V and -40 C.
Each tail (14 and 4 units of 3/0.3 um) has an NMOS cascode (42/0.15 and
12/0.15 um) whose gate vbc the cell makes itself, as ringbias does. The cell
ports are unchanged.

### 1.4 Ring, Kvco step and replica loop at every corner

The `ring` bench now holds each vctrl level for 40 ns (the Kvco pole sits near
17 MHz), takes six periods at its end, and prints the gain below and above
vmid of the frequency and of the ring core's supply current (the tails, with
about 1% of fixed bias). Its ss run at 125 C with the eight-period window of
the first version overran the vl window and failed; the six-period window
fixes that (run below).

The results are listed below, band 8, fine mid code, pbot 0.2, ideal bias
currents, each from `signoff sim signoff/scivane.toml ring --corner C` (the
crossing adds `--at temp=-40`), after merge. The low and high gains are taken
over vl to vmid and vmid to vh.

| Figure | tt | ss | ff | ss, 1.71 V, -40 C |
|---|---|---|---|---|
| ring_f_vl_mhz | 680.5 | 552.7 | 816.8 | 652.4 |
| ring_f_vmid_mhz | 806.4 | 628.3 | 1034.7 | 741.0 |
| ring_f_vh_mhz | 925.5 | 703.1 | 1233.2 | 824.4 |
| ring_kvco_low_per_v | 0.624 | 0.507 | 0.802 | 0.503 |
| ring_kvco_high_per_v | 0.591 | 0.502 | 0.731 | 0.474 |
| ring_itail_low_per_v | 0.888 | 0.734 | 1.055 | 0.777 |
| ring_itail_high_per_v | 0.897 | 0.739 | 1.070 | 0.801 |
| ring_swing_v (o3p pp at vmid) | 0.202 | 0.215 | 0.174 | 0.237 |
| ring_power_mw (ringbias and core) | 5.62 | 5.38 | 5.84 | 5.55 |
| ring_stage_gain (smallest of vl, vmid, vh) | 3.24 | 3.08 | 3.10 | 3.90 |
| ring_cpu_s | 151 | 132 | 148 | 147 |

At the crossing the tail current's relative gain is now 0.78 /V below vmid
and 0.80 /V above (the review found 1.38 and 0.96), and the frequency gain
0.50 and 0.47 /V. An operating-point run of ringbias and the ring core at the
crossing (not kept) put the V-to-I sources at 65 mV at vl (sinks in weak
inversion, saturated) and vbp at 292, 219 and 148 mV at vl, vmid and vh, with
the replica's low level 15 mV above its reference at all three, so the
replica loop keeps control across the window.

The `kvco_step` bench (band 8 at vmid, +50 mV step) gave the figures below,
before merge (the arrays of 30 fF), with
`signoff sim signoff/scivane.toml kvco_step --corner C`.

| Figure | tt | ss | ff | ss, 1.71 V, -40 C |
|---|---|---|---|---|
| kvco_step_f_mhz | 878.3 | 685.6 | 1125.9 | 809.1 |
| kvco_step_rel_per_v | 0.602 | 0.501 | 0.754 | 0.489 |
| kvco_pole_mhz | 20.2 | 16.7 | 22.5 | 23.5 |
| replica_bw_mhz | 46.3 | 43.0 | 45.8 | 61.4 |
| replica_pm_deg | 86.9 | 81.6 | 89.3 | 81.4 |

The replica loop keeps at least 20 MHz and 60 degrees at every corner and at
the crossing. Its bandwidth fell from 104 to 126 MHz because the 2 pF on vbp
now sets its pole, and the Kvco pole with it.

## 2. Design-review rows

| Row | Case | Severity | Fix | Covering run |
|---|---|---|---|---|
| V2 | Supply rejection about 2.5 times its limit: 62 ps (review, 20 ps steps) and 75.3 ps (psr bench, 200 steps a cycle, tt, before this work) for 20 mV pp at 25 MHz | critical | vbp held to the supply (replica and tails cascoded, vbp and vref decoupled to vdd, long amplifier sink), V-to-I folded so no vdd-referenced node carries the control current | `signoff sim signoff/scivane.toml psr --corner tt|ss|ff`, `python3 benches/psr.py --split` |
| V3 | At ss, 1.71 V, -40 C the sink sat at the edge of triode at vl, the tail gain was 1.38 /V below vmid and 0.96 above, and vbp at the amplifier's floor at vh | major | sinks in weak inversion (80/1 um), wider pair (120/0.5 um), folded V-to-I with no PMOS diode in the control path, loads 1.8 um a finger, amplifier sink 16/1 um | `signoff sim signoff/scivane.toml ring --corner ss --at temp=-40`, `kvco_step` at the same crossing and at tt, ss, ff |
| V5 (swing) | The ring swings 0.14 to 0.31 V at speed against the 0.55 V planned | major | not restored: the replica holds the DC swing, and at speed the nodes settle only part of the way. The supply rejection is measured at the swing there is (psr bench, every corner, ring at speed with its own swing into d2s); the swing d2s sees is in section 7 | `psr` at tt, ss, ff; swing runs of section 7 |

## 3. Failure notes

Each entry gives what failed, its cause and its fix.

- Band scan with too few edges. The first psr run scanned bands up to 31 in
  9 ns segments, and band 31 (about 350 MHz) gave two edges after the 3 ns
  settling, so the run failed. The scan stops at band 24 and takes the period
  from as few as two edges.
- Ripple run 0.9% fast. The vctrl runs of the first version drove vctrl
  through 1 kohm into the loop filter, whose R-C1 branch pulled vctrl about
  15 mV for a microsecond after each step, so the vctrl fitted for 800 MHz
  was off and the ripple run ran at 807 MHz. The vctrl runs now drive vctrl
  through 10 ohm with no filter; the filter is in the ripple run only.
- Cascode gate held at zero. With the cascode gate fed from a PMOS on vbp
  alone, the operating point settled with vbp at 1.70 V and every cascode gate
  at 0 V: with the tails off the replica's low level sits at vdd, so the
  amplifier drives vbp high, which keeps the PMOS off. A 0.35 Mohm
  `res_xhigh_po` from vdd now starts each cascode gate.
- Tuning run not settled after the replica loop slowed. With 2 pF on vbp the
  Kvco pole fell from about 80 to 17 MHz, and the 5 ns settling of the vctrl
  run left band 9 reading 758.6 MHz at vmid against 808.2 MHz in the scan. The
  ripple run then ran at 853.6 MHz, the one correction overshot to 789.3 MHz,
  and the bench failed. The vctrl run now holds each level 26 ns and settles
  18 ns.
- Ring bench window at ss. With 40 ns levels the eight-period window from
  27 ns overran the vl level at 125 C (about 560 MHz), and the run failed on
  its own overrun check. It now takes six periods.
- vbp at the amplifier's floor at the cold slow crossing. After the V2 fix,
  `ring` at ss, 1.71 V and -40 C still put vbp at 35 mV at vh with the replica
  low level 67 mV above its reference, so the frequency rose only 0.27 /V
  above vmid against 0.43 /V below. The loads were 1.4 um a finger and needed
  more Vsg than 1.71 V gives at that corner. They are now 1.8 um a finger, and
  vbp sits at 148 mV at vh there (operating point).

## 4. Pending rows

The rows `psr` and `scivane:spec:supply_jitter` can leave the pending list:
the bench exists and the row is met at tt, ss and ff on the schematic
(section 1.1). These stay or are new:

| Key | Best figure and reason |
|---|---|
| scivane:spec:supply_jitter_stretch | 15 ps pp: 21.13 at tt and 23.35 at ss (met at ff, 13.72); psr bench after merge. The buffer alone (about 72 MHz/V, estimate) and the arrays' keepers (about 126 MHz/V of vector, estimate) are each larger than what the stretch row leaves. |
| psr_cpu | the psr bench took 456 s (tt, before merge) and 698 s (tt, after merge) of CPU with the machine's load average near 5, against 6 minutes; the ripple run alone took 213 s on a quieter machine and 367 to 543 s loaded. The 200 steps a cycle over 25 ns and four tone periods fix its length. Time-out 40 minutes. |
| ring_power | ringbias and the ring core draw 5.62 mW at tt (ring bench, band 8 at vmid), over the 5.5 mW of the ring and replica budget: the cascode gates (4 x 7 uA), the folded V-to-I's 50 uA dummy branch and the ring's own current at 806 MHz. Supply rejection was put ahead of it, and the power row (12 mW) is not at risk. |
| psr_split | the `--split` mode of the psr bench was built but not run at 200 steps a cycle in this session (about 40 minutes of CPU on the loaded machine). The shares in section 5 are estimates at 50 steps a cycle over one tone period. |

## 5. Attempts on supply rejection

Kvdd is the equivalent supply sensitivity, from a fit of the edge times to a
line and a 25 MHz sine. "Estimate" rows are 50 steps a cycle over one tone
period (experiment decks, band 8 or 9 at tt, before merge); "bench" rows are
the psr bench.

| Attempt | Change | Result |
|---|---|---|
| 0 | none (first-cut design) | bench 75.29 ps at tt (68.92 ps with a 40 ns settling window); estimate: ring core alone 1,806 MHz/V, ring bias alone 1,458 MHz/V of opposite phase, buffer 65 MHz/V, bias 4 MHz/V |
| 1 | tails 0.6 um (width doubled) | estimate 371 MHz/V ring core and bias together, no change from about 364 |
| 2 | vbp to vdd 2 pF; then also the amplifier sink 16/1 um | estimate 355, 360 MHz/V: vbp still followed vdd only to 0.77, so the loop, not the decoupling, set it |
| 3 | V-to-I folded (no PMOS mirror), vref 2 pF, vbp 2 pF, amplifier sink 16/1 | estimate 211 MHz/V, vbn ripple 0.042 to 0.009 V/V, vbp 0.95 |
| 4 | attempt 3 with 0.6 um tails; with 3 pF on vbn | estimate 247 (tail overlap into vbn doubled), 213 MHz/V |
| 5 | attempt 3, vref 4 pF, every tail cascoded with a local gate bias | estimate 147.5 MHz/V (the same as with ideal tails); bench 26.62 ps at tt (commit 2b8d0a1, band 9) |
| 6 | attempt 5 with a cascoded vref sink | AC: vbp followed vdd to 0.961 against 0.975, dropped |
| 7 | attempt 5, loads 1.8 um a finger, pair 120/0.5 um, sinks 80/1 um (for V3), merged with main (arrays of 33.6 fF, new d2s and cgate) | bench 21.13 ps at tt, 23.35 at ss, 13.72 at ff (section 1.1) |

The estimate split of attempt 5 (band 9, tt, Kvdd and phase of the edge
error): every block 133.6 MHz/V at 86 deg; bias, ring bias and ring core
together 132.2 at 58; bias alone 11.0; ring bias alone 1,587 at -104; ring
core alone 1,698 at 75 (the load path, which the two cancel); buffer alone
71.8 at 160. With vbp held ideally on vdd the ring part is 97 MHz/V, so vbp's
remaining error (it follows vdd to 0.973) is worth about 35 MHz/V. With vbp
ideal and the ring core alone, 100 MHz/V remain, and moving the arrays'
keepers to a quiet supply turns that vector into 91 MHz/V at -32 deg, a
difference of about 126 MHz/V: the off units' keepers are a path of their
own (section 6).

## 6. Findings in files this block does not own

- capunit (osc): an off unit's keeper (0.42/1 um PMOS, source on vdd) ties
  its bottom plate to vdd through a resistance comparable to the plate's own
  impedance at the ring frequency, so the off units' capacitance, and the
  frequency, depend on the keeper's Vsg, which is vdd. In an experiment deck
  (before merge) that moved the keepers to a quiet supply the ring core's
  remaining supply path changed by about 126 MHz/V of vector (estimate), and a
  0.42/10 um keeper moved band 8 from 809 to 562 MHz. A keeper much weaker than
  the plate's impedance, or one whose resistance does not follow vdd, would
  remove a path of the size of the whole ring budget (60 MHz/V).
- Buffer (d2s, div2, divn, cgate): with the tone on its supply alone the edge
  error was 71.8 MHz/V (estimate, before merge), against 30 MHz/V of the
  budget. At tt its phase (160 deg) partly cancels the ring's (58 deg); that
  need not hold at other corners or after extraction.
- Kvco pole and replica loop (model, loop): the 2 pF on vbp moves the Kvco
  pole from 68 to 80 MHz down to 16.7 to 23.5 MHz and the replica loop to 43
  to 61 MHz with 81 to 89 degrees (kvco_step, section 1.4). The model must
  take the new pole; the plan's loop values assumed 8 MHz.
- Ring frequencies (osc, loop, model): band 8 at vmid is now 806 MHz at tt
  (ring bench, after merge), 800 MHz needs band 8 at vctrl 0.893 V (psr bench),
  and the relative gain is 0.61 /V at tt, 0.49 /V at ss and 0.77 /V at ff in
  band 8 with ideal bias currents.
- ringbias: the port ib_ring is now the vbn net inside ringbias (joined by a
  0 V source), so bias's ib_ring output sits near 0.86 V, inside its 1.36 V
  compliance. No port changed.

## 7. Swing that d2s sees

The table below gives the ring's o3p swing (single-ended peak to peak; the
differential swing into d2s is twice it) with vctrl at vmid in the band
nearest each frequency, after merge. The 800 MHz figures are the psr bench's
`swing_v` in its ripple run at vctrl for 800 MHz. The 400 MHz figures come
from one-off decks of this circuit (bias, ringbias, ring core, d2s, cgate,
div2, divn, quiet supply, 100 steps a cycle, not kept in the project). At ff
no band reaches 400 MHz at vmid: band 31 runs at 491 MHz there.

| Corner | about 400 MHz | 800 MHz |
|---|---|---|
| tt | 0.268 V (band 26, 398.6 MHz), 0.535 V differential | 0.222 V (band 8) |
| ss | 0.185 V (band 16, 404.1 MHz), 0.369 V differential | 0.138 V (band 3) |
| ff | 0.303 V (band 31, 491.2 MHz), 0.605 V differential | 0.278 V (band 17) |

The swing is not restored to 0.55 V. The supply rejection above is that of the
ring at this swing, driving the d2s of main. The phase noise at this swing is
the model's estimate and was not rerun here.
