# Buffer, output gate and dividers: text for the datasheet, review and pending list

Every figure below is from the schematic (junction areas and estimated wire
loads, nothing extracted), made in this worktree by the command named beside
it. A corner is tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap high) or ff
(1.89 V, -40 C, res and cap low). CPU times were taken while other
simulations shared the machine, so they vary by up to a factor of 1.5 between
runs.

## 1. Datasheet text

### 1.1 Clock buffer (d2s)

The d2s block turns o3p and o3n into the CMOS clock ck. An NMOS pair
(2/0.15 um) with 4.9 kohm poly loads and a 100 uA tail (a 1:1 copy of ib_buf)
amplifies the ring's swing. Each output is coupled through a 53 fF MIM
capacitor into an inverter that a 130 kohm feedback resistor (xhigh poly)
holds at its own trip point, so the pair's offset never reaches the duty.
The two chains end in identical second inverters joined by a weak
cross-coupled pair, and chain b drives ck while chain a drives an equal
dummy.

Two changes were made for the ring's real swing. The feedback resistor was
halved from 260 kohm, so the duty settles within 0.3% in about 10 ns after the
ring starts (260 kohm took twice as long, and 65 kohm left the duty wandering
by 0.4%). The first and second inverters were doubled in width (first
1.68/3.36 um, second 1.2/2.4 um, NMOS/PMOS), because each first inverter's
trip point sets its chain's duty and its mismatch was the largest term of the
duty spread (section 3).

The ring swings far less than the 0.55 V that the first buffer was designed
for. The figures below are from the d2s testbench, which runs bias, ringbias
and the ring core (fine array at mid code, pbot 0.2) into d2s, with div2 and
an open cgate on ck and 200 fF on clk_out, as in the loop. The band and
control voltage for each frequency are set by the supply of the corner
(section 1.4). The same deck drives a second d2s, loaded by its own div2 and
cgate, with sines of the ring's swing in band 0 at vmid with pbot 0.05 at that
corner (0.16 V pp at tt, 0.09 V at ss, 0.18 V at ff, from a ring-core run of
band 0 at each corner), 0.2 V below vdd behind 500 ohm, stepped every 4 ns
from 1.6 to 3.4 GHz. The toggle limit is the highest step up to which ck
rises through 90% and falls through 10% of vdd once for every input period.
Runs: `signoff sim signoff/scivane.toml d2s --corner tt|ss|ff`.

| Figure | tt | ss | ff |
|---|---|---|---|
| ring frequency, high and low window (MHz) | 791.4, 391.7 | 791.7, 395.1 | 799.7, 408.2 |
| ring swing at o3p, 800 / 400 MHz (V pp) | 0.226, 0.298 | 0.157, 0.220 | 0.261, 0.301 |
| ck duty, smallest to largest period (%) | 49.31 to 49.90 | 50.39 to 51.51 | 48.87 to 49.45 |
| toggle limit (GHz) | 2.6 | 1.8 | 3.2 |
| required toggle, 1.2 times band 0 at vmid (GHz) | 2.21 | 1.68 | 2.93 |
| d2s supply power at 800 MHz (uW) | 474 | 415 | 617 |
| ib_buf power, vdd times 100 uA (uW) | 180 | 171 | 189 |
| input capacitance at 800 MHz (fF) | 2.14 | 2.07 | 2.21 |
| CPU (s) | 65.5 | 72.4 | 89.1 |

Band 0 at pbot 0.05 reached 1842 MHz at vmid and 2055 MHz at vh at tt, 1400 and
1570 MHz at ss, and 2441 and 2722 MHz at ff (a one-off ring-core deck of bias,
ringbias, the core, d2s, div2 and an open cgate, not kept in the project). The
limit is met against vmid at every corner. Against vh it is met at tt
(2.47 GHz needed) but not at ss (1.88 GHz) or ff (3.27 GHz).

### 1.2 Output gate (cgate)

The gate's output taper now has a constant fanout of about 3.6 from the first
inverter to the 200 fF tile load (0.84/1.68, 3/6, then 10/20 um), and the NAND2
pull-ups are 1.5 um, so the rise-to-fall skew of the NAND2 matches that of the
inverters. With the old taper (last stage at a fanout of about 9) and 1.0 um
NAND2 pull-ups, clk_out ran 3.7% above ck at ss and 800 MHz, reaching 54.9%
with no mismatch. Now clk_out lies within 0.4% of ck at tt, ss and ff.
The cgate testbench (unchanged, d2s driven by 0.55 V trapezoids) gives the
figures below at tt (`signoff sim signoff/scivane.toml cgate --corner tt`).

| Figure | Value |
|---|---|
| clk_out duty at 800 and 400 MHz | 48.86%, 49.23% |
| runt pulses | 0 (75 pulses at 800 MHz, 72 at 400 MHz) |
| latency from rising en to the first clk_out edge | 1.58 to 2.49 ck periods |
| low while in reset | 1 |
| supply power at 800 MHz, 200 fF load, open | 802 uW |

### 1.3 Duty over mismatch (duty testbench)

The duty testbench (`benches/duty.sp`, post script `benches/duty_measure.py`)
runs bias, ringbias and the ring core into d2s, div2 and an open cgate with
200 fF on clk_out. One transient runs the high band from the operating point
and switches the band code and control voltage to the low band at 15 ns. The
post script takes every period's high time over period at vdd/2 in three
periods from 10 ns and three from 20 ns, and fails the run when a window's
frequency is more than 20% from 800 or 400 MHz. Mismatch in the bias block's
reference moves the ring by up to 10% between samples.

The bands come from the supply of the corner, because a plain deck sees
nothing else of it. They were read from ring-core runs of this deck.

| Corner | 800 MHz window | 400 MHz window |
|---|---|---|
| tt (1.8 V) | band 9, vctrl 0.96 V | band 29, vctrl 1.0 V |
| ss (1.71 V) | band 3, vmid | band 17, vmid |
| ff (1.89 V) | band 16, vmid | band 31, vl |

The figures over 20 fixed-seed mismatch samples are listed below. Runs:
`signoff sim signoff/scivane.toml duty --corner tt|ss|ff --samples 20`.

| Figure | tt | ss | ff |
|---|---|---|---|
| duty.duty_min_pct (%) | @TT_MIN | @SSX_MIN | @FFX_MIN |
| duty.duty_max_pct (%) | @TT_MAX | @SSX_MAX | @FFX_MAX |
| ring frequency, 800 MHz window (MHz) | @TT_F8 | @SSX_F8 | @FFX_F8 |
| ring frequency, 400 MHz window (MHz) | @TT_F4 | @SSX_F4 | @FFX_F4 |
| d2s power at 800 MHz (uW) | @TT_PD | @SSX_PD | @FFX_PD |
| cgate power at 800 MHz (uW) | @TT_PG | @SSX_PG | @FFX_PG |
| CPU a sample (s) | @TT_CPU | @SSX_CPU | @FFX_CPU |

With no mismatch the deck gives 48.81 to 49.73% at tt (790.2 and 391.4 MHz,
d2s 475 uW, cgate 794 uW, `--samples 0`).

The d2s and cgate budget at 800 MHz and tt is 1.5 mW. The duty run gives
475 uW for d2s and 794 uW for cgate at 790 MHz, and the bias block spends
180 uW on ib_buf, so the two blocks take 1.45 mW.

### 1.4 Dividers

The div2 block is unchanged. The divn block is now a programmable counter of
six TSPC flip-flops (the nine-transistor true single-phase flip-flop of div2,
with standard-threshold NMOS) and static gates. It counts M, M-1 ... 1 and
loads m3..m0 in state 1. Each flip-flop inverts, so the AOI222 that forms the
next state gives the flip-flop's input, and the flip-flop's output is the true
state bit. Because s - 1 is 0 in state 1, the next state is simply s - 1 with
m added in the terminal state, which takes one AOI222 level. The terminal
count is registered from state 2 in its own flip-flop, so it is ready at the
start of state 1. A second flip-flop on the same input is the retimed output
and drives fb through two inverters, so fb's load never slows the count. The
ratio word is read only in state 1, so a change of M takes effect at the end
of the count. The states 0 and 9 to 15 count down into the sequence, so from
any state the counter reaches state 1 within 15 input cycles, and no preset
is needed.

| Devices | W (um) | Reason |
|---|---|---|
| TSPC input PMOS pair | 1.26 | two in series charge the input node |
| TSPC input NMOS | 0.42 | one device |
| TSPC precharge PMOS, evaluating NMOS | 0.84 | stacks of two |
| TSPC output stage | 1.68 P, 1.26 N | drives a state line to five gates |
| AOI222 | 2.52 P, 0.84 N | three PMOS groups in series |
| NOR2, NOR3 | 1.68 / 2.52 P, 0.42 N | series PMOS widened |
| clock buffer | 0.84/1.68, then 1.68/3.36 | 24 clock gates |
| fb inverters | 0.42/0.84, then 0.84/1.68 | about 10 fF on fb |

The divn testbench drives nine copies through two kit inverters with 10 fF
on fb: M = 4 to 8 from the operating point, a change of M from 8 to 4 after
36 input cycles, and starts in the unused states 0 (M = 8) and 15 (M = 4) and
in state 9 with the terminal flip-flops set (M = 6). Each input frequency gets
one run, and the ratio is taken after 18 input cycles as input edges between
the first and last fb edge, with every period equal. The runs stop at the
first frequency where a case does not divide exactly. Runs:
`signoff sim signoff/scivane.toml divn --corner tt|ss|ff`.

| Figure | tt | ss | ff |
|---|---|---|---|
| every case exact up to (GHz input) | 2.8 | 2.0 | 2.8 |
| required, half of 1.2 times band 0 at vmid (GHz) | 1.11 | 0.84 | 1.46 |
| change of M 8 to 4 (1 is met) | 1 | 1 | 1 |
| fb delay from divn's ck edge (ps) | 320 | 430 | 243 |
| divn power, 400 MHz input, M = 8 (uW) | 152.7 | 142.7 | 166.1 |
| CPU (s) | 516 | 359 | 667 |

Every tested frequency divided exactly at tt and ff, so their limits lie
above 2.8 GHz. At ss every case was exact at 2.0 GHz and at least one was not
at 2.4 GHz.

The div2 testbench now steps to 3.6 GHz, with divn at M = 8 as its load. Every
tested frequency divided exactly at every corner, so its limits lie above
3.6 GHz. Runs:
`signoff sim signoff/scivane.toml div2 --corner tt|ss|ff`.

| Figure | tt | ss | ff |
|---|---|---|---|
| div2_toggle_ghz | 3.6 | 3.6 | 3.6 |
| required, 1.2 times band 0 at vmid (GHz) | 2.21 | 1.68 | 2.93 |
| div2 power at 800 MHz (uW) | 31.7 | 29.5 | 33.4 |

The dividers' budget at 800 MHz and tt is 1.2 mW; div2 and divn take
184 (31.7 + 152.7) uW.

## 2. Design-review rows

| Case | Failing case | Severity | Fix | Covered by |
|---|---|---|---|---|
| V5 (buffer part) | The d2s bench drove 0.55 V trapezoids, while the ring swings 0.16 to 0.30 V at speed and 0.09 V in band 0 at ss. | major | The d2s and duty benches run the ring core itself. d2s's feedback resistor was halved and its inverters doubled, and cgate's taper was set to a constant fanout with matched NAND2 pull-ups, so the duty holds from the swing there is. | `duty` at tt, ss and ff, 20 samples each (section 1.3); `d2s` at tt, ss and ff (section 1.1) |
| V6 (divider part) | divn was built of static flip-flops, not the TSPC counter that the specification asks for, and its .ic preset was lost at once, so the first fb edge was a matter of chance. | major | divn is a TSPC counter with the terminal count registered from state 2 and a retimed output; every unused state counts into the sequence, so no preset is needed and the start state only delays the first fb edge by at most 15 input cycles. | `divn` at tt, ss and ff: M = 4 to 8 exact, change of M, starts in states 0, 15 and 9 (section 1.4) |
| Toggle rule (section 4) | d2s and both dividers must toggle at 1.2 times the highest frequency the search can visit at each corner, at least 1.6 GHz. | major | d2s swept with the ring's own swing in band 0; divn and div2 swept to 2.8 and 3.6 GHz. | `d2s`, `div2`, `divn` at tt, ss and ff (sections 1.1 and 1.4) |

## 3. Failure notes

**Duty at ss near its limit.** On the ring's own swing, clk_out reached
54.9% at ss and 800 MHz with no mismatch, because cgate's last stage drove
200 fF at a fanout of about 9 and the NAND2 pull-ups were weaker than the
inverters'. ss adds 3.7% across cgate where tt adds 1.0%. The taper now has
a constant fanout and the NAND2 pull-ups are 1.5 um (section 1.2), which put
clk_out within 0.4% of ck at every corner.

**Duty spread over mismatch.** With 0.84/1.68 um first inverters the 20
samples spread with a standard deviation of 1.1 to 1.3%, and at ss the
largest reached 54.23%. A look at the two extreme samples at tt showed the
first inverters' outputs 2.2% apart, because each first inverter's trip
point sets its chain's duty through the feedback resistor. Doubling the
first and second inverters brought the ss spread to 49.26 to 52.70%
(standard deviation 0.84%).

**Duty bench too slow to settle.** The 260 kohm feedback resistor and 53 fF
coupling capacitor let the duty creep from 23% at the ring's first cycles to
50% over about 20 ns, so a bench window had to start late. At 130 kohm the
duty is within 0.3% after about 10 ns.

**Toggle sweep counted across window edges.** The first swept d2s copy
counted ck edges in a fixed window, which gave one edge more or less than
the input periods even where ck toggled. The count now runs from the first to
the last input crossing in the window.

**divn bench too long.** Nine copies of divn over 64 input cycles at 40 steps
a cycle and nine frequencies took 825 s of CPU at tt. The runs now stop at
the first failing frequency, use 20 steps a cycle and 58 cycles. A window of
44 cycles left M = 8 only one whole period and read as a failure at
0.8 GHz, so 58 is the shortest kept.

## 4. Pending rows

| Key | Reason, best figure, attempts |
|---|---|
| duty_cpu | @DUTYCPU |
| d2s_toggle_vh | @VH |
