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

PSR_RESULTS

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

RING_RESULTS

## 2. Design-review rows

| Row | Case | Severity | Fix | Covering run |
|---|---|---|---|---|
| V2 | Supply rejection about 2.5 times its limit: 62 ps (review, 20 ps steps) and 75.3 ps (psr bench, 200 steps a cycle, tt, before this work) for 20 mV pp at 25 MHz | critical | vbp held to the supply (replica and tails cascoded, vbp and vref decoupled to vdd, long amplifier sink), V-to-I folded so no vdd-referenced node carries the control current | `signoff sim signoff/scivane.toml psr --corner tt|ss|ff`, `python3 benches/psr.py --split` |
| V3 | At ss, 1.71 V, -40 C the sink sat at the edge of triode at vl, the tail gain was 1.38 /V below vmid and 0.96 above, and vbp at the amplifier's floor at vh | major | sinks in weak inversion (80/1 um), wider pair (120/0.5 um), folded V-to-I with no PMOS diode in the control path, loads 1.8 um a finger, amplifier sink 16/1 um | `signoff sim signoff/scivane.toml ring --corner ss --at temp=-40`, `kvco_step` at the same crossing and at tt, ss, ff |
| V5 (swing) | The ring swings 0.14 to 0.31 V at speed against the 0.55 V planned | major | not restored; the jitter and supply rejection are measured at the swing there is (psr bench swing_v); the swing the d2s sees is in section 1.4 and 1.1 | `ring` and `psr` benches at tt, ss, ff |

## 3. Failure notes

FAILURES

## 4. Pending rows

PENDING

## 5. Attempts on supply rejection

ATTEMPTS

## 6. Findings in files this block does not own

FINDINGS
