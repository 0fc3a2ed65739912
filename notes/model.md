# Phase-domain model: notes for the datasheet, failures and pending rows

Every figure here comes from the model (the loop model of `scivane/` fed by
block runs on the schematic, junction areas and estimated wire loads, nothing
extracted). Jitter and phase noise are estimates. Each figure names the run
that made it; the runs were made in this session on the `model` branch.

## 1. Datasheet text: the loop model

### 1.1 Design

The loop model of a corner is built by the `model` bench
(`benches/model.py`, a command bench with every leaf block in `cell`). It runs
short ngspice decks of the blocks at the corner (`benches/blocks.py`), fits the
ring's tuning law, writes the corner's parameters to `params.json` in its run
folder, and then evaluates the linear loop (`scivane/linear.py`), the noise
estimate (`scivane/noise.py`) and the relock with the logic in the loop
(`scivane/cosim.py` around `scivane/plant.py`). Every deck runs with one
thread, and the bench exits non-zero when any ngspice run reports an error or
a failed measurement, or when a measurement cannot be made.

The block decks are listed below. Each takes its bias currents and window
voltages from its own instance of the bias block, so a slip in a bias mirror
shows in every figure that depends on it.

| Deck | Blocks | What it gives |
|---|---|---|
| `bias` | bias, diode loads | vl, vmid, vh at the operating point; start-up from a 1 us supply ramp to every output current within 1% |
| `pump` | bias, cp, lpf, kit inverters | up and down currents, DC sweep of vctrl, read at vl, vmid, vh |
| `filter` | lpf | impedance from 1 kHz to 1 GHz; C2 from the top of the sweep, R and C1 from the R-C1 branch at 1 MHz; the network must match the sweep within 2% |
| `hold` | bias, cp, lpf | hold asserted with vctrl and vzero starting at vl and at vh; the later of the two nodes' last entry within 10 mV of vmid |
| `divider` | div2, divn at M = 8 | ck rising edge to fb rising edge at 800 MHz, traced through q |
| `unitcap`, `fine` | capunit, finearray | the unit's 1 GHz capacitance against its switch gate, and the gates of four units after code edges with fast low and then high; code edge to 90% of the capacitance change |
| `ring_bNN_fFF` | bias, ringbias, ring core, d2s | ck frequency of band NN at fine code FF and vctrl at vl, vmid, vh, each from its own operating point; mean of the last four periods, the last two within 0.2% of the two before, or the run is repeated twice as long |
| `kvco_bNN` | as above | +50 mV vctrl step: frequency before, gain from the last 10 ns, and the pole as the inverse Elmore delay of the frequency step; a step still moving by 3% of itself there is run again four times as long |
| `kicks_bNN` | as above | 20 charge kicks of 5 fC into o1p and out of o1n, five periods apart, one transient |
| `ringnoise`, `fmnoise`, `pumpnoise`, `filternoise`, `gate`, `gatenoise`, `pfd` | see section 1.4 | noise at the bias points, the detector's reset overlap |

### 1.2 Tuning law

Five bands (0, 8, 16, 24 and 31) are run at vl, vmid and vh with the fine
array at mid code, and the band nearest 800 MHz once more at fine code 0 at
vmid. A band holds `band` coarse units on each node pair, and one fine
unit sits on one pair, so in units switched on the load is x = band + w (fine
- 6) with w near a third. The ring's period at each window level is fitted as a
quadratic in x, T(x) = a + b x + c x^2. The linear term is the node
capacitance of f = I / (k Vsw C). The small quadratic term is there because
the swing at speed grows with the period: a straight line left up to 5%
between six measured bands at tt (first ring bias), the quadratic 0.45%. In
the runs of section 1.6 the quadratic misses the five measured bands by at
most 0.35% at tt, 0.48% at ss and 0.24% at ff (two degrees of freedom left
at each level). The gain of the Kvco step deck, run on a band the law only
interpolates, agrees with the law's gain within 1% at tt and ff and 2.1% at
ss. The fine weight w comes from the fine run, and each band's fine step is
T(x) / T(x + w) - 1. The 32 bands at vl, vmid and vh and the 32 fine steps
are the `bands_hz` and `fine_step_rel` entries of `params.json`, and
`params.frequency` takes a quadratic in vctrl through a band's three points,
so every band has its own gain.

### 1.3 Linear loop

The open-loop gain is G(s) = (Icp / 2 pi) Z(s) Kvco(s) / N times the delay
e^(-s Td), where Z(s) is the filter (R in series with C1, C2 across both),
Kvco(s) = 2 pi Kvco / (s (1 + s / wp)) with the pole wp from the vctrl step
(run in the band that N = 16 selects and used for every band, since the
replica loop does not see the arrays), and Td is half a reference period plus the divider's delay. The closed-loop
phase transfer is N G / (1 + G). For every N from 8 to 16 (even) the bench
takes the band that N selects (the band whose frequency at vmid with the fine
array at mid code is nearest N x 50 MHz), and Kvco and the pump current (mean
of up and down) at vl and at vh. `model.bw_min_mhz` and `model.bw_max_mhz`
are the smallest and largest -3 dB bandwidth of |H| / N over those ten loops,
and `model.peaking_max_db` the largest peaking.

### 1.4 Noise estimate

The phase noise is an estimate at 800 MHz (N = 16, its band, vctrl for
800 MHz), from `.noise` at bias points and the ring's impulse sensitivity.
ngspice has no periodic noise analysis, and its devices are silent in a
transient, so no figure here is a measured or simulated jitter. The noise
decks use the Sparse solver, because KLU has no noise analysis.

| Source | How it is estimated | Shaped by |
|---|---|---|
| ring | `.noise` of one delay cell held at 12 bias points of an unkicked cycle (its vbn, vbp held at their operating values), the differential short-circuit current (ip - in) / 2; the impulse sensitivity h(phase) from the kicks. L(f) = 3 [mean(h^2 S_white) + mean(h sqrt(S - S_white))^2] / (2 (2 pi f)^2) | 1 / (1 + G) |
| ring bias | `.noise` of the ring bias with one stage balanced at the ring's common-mode levels; the noise of the stage's load current, referred to vctrl (the replica holds the swing, so the load resistance sets the delay, and vctrl moves it through the same path) | Kvco(s) / (1 + G) |
| filter resistor | `.noise` of the filter, open-circuit voltage at vctrl | Kvco(s) / (1 + G) |
| pump | `.noise` of the pump with up and down both on at vmid, ib_cp from the bias block, times the detector's reset overlap over the reference period | Z(s) Kvco(s) / (1 + G) |
| dividers and pfd | six gate edges on fb, each a kit inverter's output noise at its trip point, above half the inverse of its edge time, over its output slope | N G / (1 + G) |
| reference | the two reference buffer edges, as above; the external reference's own noise is not included | N G / (1 + G) |

`model.jitter_rms_ps` is twice the single-sideband phase noise integrated from
10 kHz to 25 MHz, as time at 800 MHz. The ring bias deck counts one stage's
own load noise as if all three stages shared it, which overstates that part
threefold in power, but the stage's own part was 1.9% of the deck's noise
in amplitude at 100 kHz (first ring bias). The divider, detector and reference gates are
represented by a kit inverter at its trip point, because their dynamic nodes
have no operating point of their own. `benches/plot_noise.py` draws the
phase noise by source from a run's `model.json` into `doc/phase_noise.png`.

### 1.5 Relock

When `scivane/cosim.py` is present the bench calls `relock_times(params,
workdir)` with the corner's parameters: the RTL in Icarus around the
event-driven plant, the 20 changes of N from fine codes 0 and 12. The figure
is the largest relock by the definition of architecture section 8 (write of N
to the later of the first clk_out edge after the gate opens and the phase
error's last entry into 100 ps). A change that never relocks has no time, so
the bench then prints no relock figure and the row fails as not measured; it
prints every change's time or misses either way.

### 1.6 Parameters at each corner

The parameters below are those that the `model` bench measured and wrote to
`params.json` (schematic, pbot 0.2), in the runs `signoff sim
signoff/scivane.toml model --corner tt` (and `ss`, `ff`) on the `model`
branch at commit c81fdb9 and its parent 4b5d6b5, with the blocks of main as
merged at 01:47 UTC (revised pump with its hold buffer, ring bias, delay
cell, fine array with its bypass, TSPC divider).

| Parameter | tt | ss | ff |
|---|---|---|---|
| vl, vmid, vh (V) | 0.650, 0.900, 1.150 | 0.618, 0.855, 1.092 | 0.682, 0.945, 1.208 |
| pump up current at vl, vmid, vh (uA) | 19.82, 19.81, 19.78 | 15.83, 15.82, 15.79 | 24.81, 24.79, 24.76 |
| pump down current at vl, vmid, vh (uA) | 19.93, 20.08, 20.11 | 15.84, 15.95, 15.97 | 25.00, 25.23, 25.29 |
| R, C1, C2 | 16.01 kohm, 60.04 pF, 1.526 pF | 19.18 kohm, 67.36 pF, 1.711 pF | 13.37 kohm, 53.11 pF, 1.350 pF |
| Kvco pole from the +50 mV step (MHz) | 17.5 | 11.3 | 24.4 |
| gain of the step, against the tuning law's | 476 against 472 MHz/V (band 7) | 483 against 493 MHz/V (band 2) | 460 against 459 MHz/V (band 15) |
| divider delay, ck to fb (ps) | 381 | 502 | 303 |
| hold, to 10 mV of vmid on vctrl and vzero (us) | 0.207 | 0.330 | 0.132 |
| fine slew, code edge to 90%, shaped and bypassed (us) | 2.55, 0.009 | 2.77, 0.014 | 2.34, 0.007 |
| bias start-up after the supply ramp (us) | 2.48 | 3.39 | 1.80 |
| fastest band at vh, slowest band at vl (MHz, law) | 1393, 271.9 | 1064, 190.4 | 1826, 388.2 |
| fine unit weight, fine step of band 8 | 0.344, -1.69% | 0.322, -1.69% | 0.337, -1.53% |
| largest residual of the tuning law on the measured bands | 0.35% | 0.48% | 0.24% |

The measured bands at tt give the following frequencies at vl, vmid and vh
(MHz): band 0 1057.7, 1226.4, 1390.0; band 8 654.7, 769.3, 881.5; band 16
453.8, 539.2, 622.2; band 24 337.9, 405.0, 470.2; band 31 272.1, 328.1,
382.6; band 7 at fine code 0 901.8 at vmid.

### 1.7 Figures at each corner

The model figures below come from the runs `signoff sim signoff/scivane.toml
model --corner tt` (and `ss`, `ff`) of section 1.6. The jitter is an
estimate. cpu_s is the CPU time of the bench and all its runs; it moves with
the machine's load (section 3).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| model.bw_min_mhz | 2.461 | 2.550 | 2.261 | at least 1 |
| model.bw_max_mhz | 3.015 | 2.982 | 3.983 | at most 4 |
| model.peaking_max_db | 0.880 | 0.907 | 1.109 | at most 2 |
| model.relock_us | 9.188 | 9.187 | 9.188 | at most 10 |
| model.jitter_rms_ps (estimate) | 70.78 | 78.94 | 65.95 | at most 14 (stretch 10) |
| cpu_s | 462 | 419 | 556 | 300 planned |

The bench prints the loop at each N (lines `# N ...`). At tt the ten loops
run from 2.460 MHz (N = 16, band 7, vh, Kvco 460 MHz/V) to 3.015 MHz (N = 8,
band 24, vl, Kvco 272 MHz/V), with peaking of 0.810 to 0.880 dB and phase
margins of 59.1 to 61.6 degrees. At ff the widest loop is N = 8 on band 31 at
vl (Kvco 334 MHz/V, Icp 24.9 uA).

The jitter estimate by source (lines `# jitter estimate from ...`) is given
below in ps rms; the sources add in power.

| Source | tt | ss | ff |
|---|---|---|---|
| ring (impulse sensitivity) | 8.44 | 15.78 | 5.83 |
| ring bias (vctrl-referred) | 70.24 | 77.30 | 65.67 |
| filter resistor | 1.73 | 2.31 | 1.34 |
| pump | 1.16 | 1.58 | 0.91 |
| dividers and pfd | 0.036 | 0.052 | 0.035 |
| reference buffer | 0.021 | 0.030 | 0.020 |

The open-loop ring alone, from the kicks and the 12 bias points, is
-92.5 dBc/Hz at 1 MHz at tt, -87.6 at ss and -95.3 at ff.

![Phase noise by source at tt, model estimate](../doc/phase_noise.png)

`doc/phase_noise.png` is drawn by `python3 benches/plot_noise.py --run
<run folder>` from the tt run of section 1.8, and names that run on its face.

### 1.8 The tt corner on the latest main

A further merge of main at 02:34 UTC (ring bias, delay cell, capacitor unit
and fine array revised again) was run at tt only: `signoff sim
signoff/scivane.toml model --corner tt` at commit 229538a. It gave
bw_min_mhz 2.422, bw_max_mhz 3.118, peaking_max_db 0.873, relock_us 9.188,
jitter_rms_ps 67.70 (estimate; ring 9.44 ps, ring bias 67.01 ps) and cpu_s
522, with a Kvco pole of 20.1 MHz, a step gain of 481 against the law's
480 MHz/V (band 7) and a tuning-law residual of 0.35%.

The same merge at ff (`--corner ff`, commit 229538a) gave bw_min_mhz 2.556,
bw_max_mhz 4.290, peaking_max_db 1.031, relock_us 9.188, jitter_rms_ps 64.07
(estimate; ring bias 63.75 ps) and cpu_s 479, with a Kvco pole of 27.7 MHz.
The bandwidth row fails there: N = 8 keeps band 31, which now reaches
368.0 MHz at vl, and its gain at vl (358 MHz/V, Icp 24.9 uA) gives 4.290 MHz.
At ss on this merge the first run failed its own kick check (edge drift
4.235 ps, over 5% of the shifts): after each kick the period's deviation fell
by only about a third a period, with the slow pole of the ring bias, so five
periods did not settle it. The bench now kicks again ten periods apart when
five fail (commit 3d1610c). SS_LATEST

## 2. Findings for other blocks

- Ring bias noise sets the jitter estimate (ringbias). In the runs of section
  1.7 the ring bias's noise referred to vctrl gives 70.2 ps of the 70.8 ps at
  tt. Before the merge of main at 01:47 (the first ringbias) the same deck gave
  10.1 uV/rtHz at 1 kHz, 1.47 uV/rtHz at 100 kHz and 0.33 uV/rtHz at 10 MHz,
  and one-off copies of that deck located it: with vbp held by a noiseless
  source the stage's load-current noise fell from 7.9e-10 to 1.5e-11 A/rtHz at
  100 kHz; with the replica tail (xm14, 6/0.3 um at 100 uA) replaced by an
  ideal 100 uA sink it fell 3.7 times in amplitude; with the load amplifier's
  input pair at 8/2 um, its pfet mirrors at 32/2 um or its nfet outputs at
  16/2 um it moved by under 1%. The replica's small short devices (tail 6/0.3,
  load finger 1.4/0.15, switch 2.2/0.15 um) set the swing's flicker, and
  through the replica loop every stage's load resistance, and so the ring's
  frequency, follows it. Larger and longer replica devices, with the ring tails
  matched to them, are the fix. The revised ringbias keeps the same replica,
  and its noise was not located again.
- Kvco pole (ringbias). The ring bias merged at 01:47 put the oscillator's
  pole at 17.5 MHz at tt (80.7 MHz before), 11.3 MHz at ss and 24.4 MHz at
  ff, against the 20 MHz that architecture section 2 asks; the one merged at
  02:34 gives 20.1 MHz at tt and 27.7 MHz at ff.
- Bandwidth at ff (osc, ringbias). At ff N = 8 keeps band 31, whose gain at vl
  sets the widest loop: 4.52 MHz with the first ring bias (fails), 3.983 MHz
  with the ring bias merged at 01:47 (met by 0.4%) and 4.290 MHz with the one
  merged at 02:34 (fails, section 1.8). The relative gain at vl is higher
  there than in the N = 16 band, and the row has no margin for it.
- Relock (logic, cp). With the parameters of section 1.6 every change of N
  relocks at tt, ss and ff, the longest in 9.188 us. Before the merge (first pump,
  hold 3.5 us at tt and 4.3 us at ss) 15 of the 40 changes never relocked at
  ss and four at ff, and many that relocked at tt reported the sequence miss
  "gate opened before the phase error last entered 100 ps"; with the merged
  pump's hold buffer (hold 0.21 us at tt) no change of N reports a miss at any
  corner.

## 3. Failure notes (cause and fix)

These are failures met while building the model bench; the design findings
are in section 2.

- The first noise estimate referred the ring bias through the stage's
  common-mode output current with both outputs held. That current is the tail
  current less the load current, two paths that move the frequency the same
  way but enter with opposite signs. Fix: the stage gets its own supply, and
  the noise of its load current alone is referred to vctrl.
- The first ring estimate converted the whole noise spectrum of the stage
  through the mean of h^2, as if every source were white, and gave 19.4 ps
  at tt from the ring alone. A slow source is summed over the cycle before it
  moves the phase. Fix: the white floor goes through mean(h^2 S) and the rest
  through mean(h sqrt(S))^2 (8.6 ps at tt then).
- At ss the ring's frequency was still rising 0.47% between the halves of a
  window that started 5 ns after the start (ring_b00 at vl). Fix: the
  frequency is the mean of the last four periods, which must agree within
  0.2% between their halves, and the run is 6 ns plus 5.5 periods long.
- At ss the kicks were read three periods apart while the amplitude took
  longer to recover, and the drift between the last two edges before the next
  kick was 2.3 ps, over 5% of the shifts. Fix: kicks five periods apart (0.75
  ps at ss then, 2.5% of the shifts); the bench still fails over 5%.
- The deck check matched the ngspice echo of a deck title that contained the
  word "error", and at ff the divider's operating point reported a failed
  dynamic gmin stepping that the true gmin stepping then completed. Fix: the
  title echo is skipped, and only that warning is let through; any later
  failure still fails the deck.
- The first gate-edge noise integrated a kit inverter's output noise at its
  held trip point down to 1 MHz (0.54 ps an edge), where the held node's high
  gain counts noise that an edge crossing in tens of ps never sees. Fix: only
  noise above half the inverse of the edge time counts (0.04 ps an edge).
- CPU: the first bench with six bands, two fine runs and tighter steps took
  350 s at ff, over the 300 s planned. Fix: five bands, one fine run, 36 steps
  a period at the highest level, four measured periods, coarser pump sweep.
  The CPU of a run moves with the machine's load: the tt ring and kick decks
  took about twice the CPU at a load near 11 on the 8 cores as at a load
  near 5, with equal step counts (the delay cell had gained its tail
  cascodes in between, a few devices a stage).

## 4. Pending rows (best figure, attempts)

- `scivane:spec:jitter` (and `jitter_stretch`): model estimate 70.78 ps rms
  at tt, 78.94 ps at ss and 65.95 ps at ff (worst 78.94 ps at ss) against 14
  (stretch 10). The ring bias's vctrl-referred noise gives 65.7 to 77.3 ps of
  it; without that source the estimate would be about 8.7 ps at tt. Attempts,
  all analysis on one-off copies of the first ring bias's noise deck (no
  design change, because ringbias is not this block): (1) the source located
  in the vbp path by holding vbn and vbp in turn; (2) the load amplifier's
  devices enlarged 16 times in area: under 1% change; (3) the replica
  tail replaced by an ideal sink: 3.7 times less noise in amplitude, so the
  first ring bias's 66.2 ps would have fallen to about 18 ps. In the full
  bench the estimate changed once, from 69.1 to 66.8 ps at tt on the first
  ring bias, when the ring's flicker conversion was corrected (section 3).
  Open until the replica is resized.
- `scivane:spec:bandwidth_low` and `peaking`: met at every corner run
  (bandwidth at least 2.261 MHz, peaking at most 1.109 dB).
- `scivane:spec:bandwidth_high`: met at tt and ss; at ff 3.983 MHz with the
  ring bias merged at 01:47 and 4.290 MHz with the one merged at 02:34 (best
  figure 3.983 MHz, N = 8 on band 31 at vl). No attempt was made in this
  block: the model is not tuned, and the figure follows the ring bias's gain
  at vl and the slowest band's reach at ff (osc, ringbias).
- `scivane:spec:relock`: met at every corner in these runs (9.188, 9.187 and 9.188 us at tt, ss and ff); it was not met before the merge of the revised pump (section 2).
- Rows that can leave `signoff/pending` once this branch is merged: `model`
  (the bench is built), `fault_pump_ratio` (built, section 5) and
  `model_relock_end` (the relock figure now runs to the later of the first
  clk_out edge and the phase error's last entry into 100 ps, as
  `scivane/cosim.py` measures it).
- CPU: the bench took 462 s at tt, 419 s at ss and 556 s at ff in these
  runs, over the 300 s planned, with the machine's load between about 4 and
  11. Before the merge of 01:47 the bench took 196 to 296 s a corner at a
  load near 5 (section 3). Under CI's three corners side by side
  it may again exceed 300 s; the ring decks and the kicks are most of it.

## 5. Fault fault_pump_ratio

`tests/faults/pump_mirror_ratio.patch` draws the pump's sink mirror and its
copy into the pfet diode (xm2 and xm3 of `analog/cp.spice`) at 32/4 um in
eight fingers where the diode has 16/4 um in four, so both pump currents are
twice the bias current. Its [[fault]] entry `fault_pump_ratio` expects
`spec:bandwidth_high`. The patch was applied with `patch -p1` to a copy of
this branch (`git archive` of commit 4b5d6b5 into a scratch folder, the cp.spice
of main as merged at 01:47), and `signoff sim signoff/scivane.toml model
--corner tt` there gave a pump current of 39.6 uA (19.9 uA clean),
bw_max_mhz 5.772 (3.015 clean, limit 4) and peaking_max_db 3.175 (0.880
clean, limit 2): the rows bandwidth_high and peaking fail at tt, and
bandwidth_low, relock and jitter do not change their verdict. Only tt was run
with the patch.

## 6. Generated files

- `tests/cases/params_model_tt.json` is the `params.json` written by
  `benches/model.py` in the tt run of section 1.8 (`signoff sim
  signoff/scivane.toml model --corner tt`, commit 229538a, main merged at
  02:34 UTC), copied unchanged.
- `doc/phase_noise.png` is drawn by `python3 benches/plot_noise.py --run
  <run folder>` from the same tt run, which the plot names.

## 7. New files

`scivane/noise.py`, `benches/blocks.py`, `benches/model.py`,
`benches/plot_noise.py`, `tests/test_noise.py`, `tests/test_params.py`,
`tests/test_params_blocks.py` (tests of the block measurements, named after
the parameters they make), `tests/faults/pump_mirror_ratio.patch`,
`tests/cases/params_model_tt.json`, `doc/phase_noise.png`.
