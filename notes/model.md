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
| `ring_bNN_fFF` | bias, ringbias, ring core, d2s | ck frequency of band NN at fine code FF and vctrl at vl, vmid, vh, each from its own operating point; mean of the last six periods, the last three within 0.2% of the three before |
| `kvco_bNN` | as above | +50 mV vctrl step: frequency before, gain, and the pole as the inverse Elmore delay of the frequency step |
| `kicks_bNN` | as above | 20 charge kicks of 5 fC into o1p and out of o1n, five periods apart, one transient |
| `ringnoise`, `fmnoise`, `pumpnoise`, `filternoise`, `gate`, `gatenoise`, `pfd` | see section 1.4 | noise at the bias points, the detector's reset overlap |

### 1.2 Tuning law

Six bands (0, 4, 8, 16, 24 and 31) are run at vl, vmid and vh with the fine
array at mid code, and the band nearest 800 MHz once more at fine codes 0 and
12 at vmid. A band holds `band` coarse units on each node pair, and one fine
unit sits on one pair, so in units switched on the load is x = band + w (fine
- 6) with w near a third. The ring's period at each window level is fitted as a
quadratic in x, T(x) = a + b x + c x^2. The linear term is the node
capacitance of f = I / (k Vsw C). The small quadratic term is there because
the swing at speed grows with the period: a straight line leaves up to 5%
between the measured bands, the quadratic under 0.6%. The fine weight w comes
from the two fine runs, and each band's fine step is T(x) / T(x + w) - 1.
The 32 bands at vl, vmid and vh and the 32 fine steps are the `bands_hz` and
`fine_step_rel` entries of `params.json`, and `params.frequency` interpolates
a band's quadratic in vctrl, so the gain of every band comes from its own
three points.

### 1.3 Linear loop

The open-loop gain is G(s) = (Icp / 2 pi) Z(s) Kvco(s) / N times the delay
e^(-s Td), where Z(s) is the filter (R in series with C1, C2 across both),
Kvco(s) = 2 pi Kvco / (s (1 + s / wp)) with the pole wp from the vctrl step,
and Td is half a reference period plus the divider's delay. The closed-loop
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
10 kHz to 25 MHz, as time at 800 MHz. `benches/plot_noise.py` draws the
phase noise by source from a run's `model.json` into `doc/phase_noise.png`.

### 1.5 Relock

When `scivane/cosim.py` is present the bench calls `relock_times(params,
workdir)` with the corner's parameters: the RTL in Icarus around the
event-driven plant, the 20 changes of N from fine codes 0 and 12. The figure
is the largest relock by the definition of architecture section 8 (write of N
to the later of the first clk_out edge after the gate opens and the phase
error's last entry into 100 ps). A change that never relocks has no time; its
search limit is then printed as the figure (a lower bound that fails the
row), and the bench says so.

### 1.6 Parameters at each corner

The parameters below are those the `model` bench measured and wrote to
`params.json` (schematic, pbot 0.2). Runs: `signoff sim signoff/scivane.toml
model --corner tt` (and `ss`, `ff`), on the `model` branch with the blocks of
main as merged at 00:51 UTC.

| Parameter | tt | ss | ff |
|---|---|---|---|
| vl, vmid, vh (V) | 0.650, 0.900, 1.150 | 0.618, 0.855, 1.092 | 0.682, 0.945, 1.208 |
| pump up current at vl, vmid, vh (uA) | 19.82, 19.81, 19.78 | 15.83, 15.83, 15.79 | 24.81, 24.79, 24.76 |
| pump down current at vl, vmid, vh (uA) | 19.93, 20.08, 20.11 | 15.84, 15.95, 15.97 | 25.00, 25.23, 25.29 |
| R, C1, C2 | 16.01 kohm, 60.04 pF, 1.526 pF | 19.18 kohm, 67.36 pF, 1.711 pF | 13.37 kohm, see run, see run |
| Kvco pole, from the +50 mV step (MHz) | 80.7 | 43.9 | 100.2 |
| gain of the step against the law's gain | 439 against 452 MHz/V (band 8) | 446 against 443 MHz/V (band 3) | 453 against 468 MHz/V (band 16) |
| divider delay, ck to fb (ps) | 350 | 464 | see run |
| hold, to 10 mV of vmid on vctrl and vzero (us) | 3.51 | 4.31 | see run |
| fine slew, code edge to 90%, shaped / bypass (us) | 2.33 / 2.32 | 4.00 / 3.68 | see run |
| bias start-up after the supply ramp (us) | 2.48 | 3.39 | 1.80 |
| fastest band at vh, slowest band at vl (MHz, law) | 1418, 286.4 | 1093, 204.7 | 1868, 407.9 |
| fine unit weight, fine step of band 8 | 0.345, -1.65% | 0.333, -1.67% | 0.336, -1.49% |
| largest residual of the tuning law on the measured bands | 0.36% | 0.44% | 0.26% |
