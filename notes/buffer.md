# Buffer, output gate and dividers: text for the datasheet, review and pending list

Every figure below is from the schematic (junction areas and estimated wire
loads, nothing extracted), made in the buffer worktree by the command named
beside it. The duty figures (section 1.3) are from the design of main as
merged at 02:40 UTC (36.1 fF array unit). The d2s figures and the band 0
frequencies (section 1.1) are from main as merged at 01:40 UTC (33.6 fF
unit, the new fine drivers, the folded ring bias), so the ring there ran
3 to 5% faster. A corner is tt (1.8 V,
27 C), ss (1.71 V, 125 C, res and cap high) or ff (1.89 V, -40 C, res and cap
low). The figures behind the design choices (sections 1.1, 1.2 and 3) come
from one-off decks and bench runs before that merge, and say so. CPU times
were taken while other simulations shared the machine, so they vary by up to
a factor of 1.5 between runs of the same deck.

## 1. Datasheet text

### 1.1 Clock buffer (d2s)

The d2s block turns o3p and o3n into the CMOS clock ck. An NMOS pair
(2/0.15 um) with 4.9 kohm poly loads and a 100 uA tail (a 1:1 copy of ib_buf)
amplifies the ring's swing. Each output is coupled through a 53 fF MIM
capacitor into an inverter that a 130 kohm feedback resistor (xhigh poly)
holds at its own trip point, so the pair's offset never reaches the duty.
The two chains end in identical second inverters joined by a weak
cross-coupled pair. Chain b drives ck and chain a drives an equal dummy.

Two changes were made for the ring's real swing. The feedback resistor was
halved from 260 kohm, so the duty settles within 0.3% about 10 ns after the
ring starts (260 kohm took twice as long, and 65 kohm left the duty wandering
by 0.4%, in one-off decks of the ring core in band 10 at tt before the
merge). The first and second inverters were doubled in width (first
1.68/3.36 um, second 1.2/2.4 um, NMOS/PMOS), because each first inverter's
trip point sets its chain's duty and its mismatch was the largest term of the
duty spread (section 3).

The d2s testbench runs bias, ringbias, the ring and the coarse array, with
the twelve fine units at mid code, into d2s, with div2 and an open cgate on
ck and 200 fF on clk_out as in the loop. It reads the ck duty at 800 and
400 MHz (bands in section 1.3, but bands 15 and 31 at ff for these runs). The same deck drives a second d2s, loaded by
its own div2 and cgate, with sines of the ring's swing in band 0 at vmid with
pbot 0.05 (0.16 V pp at tt, 0.09 V at ss, 0.18 V at ff), centred 0.2 V below
vdd behind 500 ohm, stepped every 4 ns from 1.6 to 3.4 GHz. The toggle limit
is the highest step up to which ck rises through 90% and falls through 10% of
vdd once for every input period. Runs:
`signoff sim signoff/scivane.toml d2s --corner tt|ss|ff`.

The d2s figures are listed below.

| Figure | tt | ss | ff |
|---|---|---|---|
| ring frequency, high and low window (MHz) | 796.7, 399.7 | 808.3, 396.6 | 787.7, 416.2 |
| ring swing at o3p, high and low window (V pp) | 0.231, 0.304 | 0.159, 0.225 | 0.267, 0.303 |
| ck duty, smallest to largest period (%) | 49.27 to 50.53 | 50.25 to 51.75 | 48.57 to 49.09 |
| toggle limit (GHz) | 2.6 | 1.8 | 3.2 |
| required toggle, 1.2 times band 0 at vmid (GHz) | 2.20 | 1.66 | 2.92 |
| d2s supply power at 800 MHz (uW) | 474.7 | 417.7 | 611.2 |
| ib_buf power, vdd times 100 uA (uW) | 180 | 171 | 189 |
| input capacitance at 800 MHz, inputs at vdd - 0.2 V (fF) | 2.14 | 2.07 | 2.21 |
| CPU (s) | 82.4 | 63.4 | 92.9 |

The toggle limit is met at every corner against band 0 at vmid. Against
band 0 at vh (2.40, 1.75 and 3.24 GHz) it is met at tt and ss but not at ff,
where the next step (3.4 GHz) failed.

A one-off deck of bias, ringbias, the ring core at band 0 and pbot 0.05,
d2s, div2 and an open cgate (not kept in the project, vctrl at vmid for
14 ns and then at vh) gave the fastest ring frequencies below. The
requirement is 1.2 times the frequency at vmid, where the band search holds
vctrl, and at least 1.6 GHz.

| Corner | band 0 at vmid | band 0 at vh | o3p at vmid | required toggle |
|---|---|---|---|---|
| tt | 1837 MHz | 2001 MHz | 1.511 to 1.677 V | 2.20 GHz |
| ss | 1384 MHz | 1455 MHz | 1.462 to 1.552 V | 1.66 GHz |
| ff | 2434 MHz | 2697 MHz | 1.590 to 1.775 V | 2.92 GHz |

### 1.2 Output gate (cgate)

The gate's output taper now has a constant fanout of about 3.6 from the first
inverter to the 200 fF tile load (0.84/1.68, 3/6, then 10/20 um), and the
NAND2 pull-ups are 1.5 um, so the NAND2's rise-to-fall skew matches that of
the inverters. With the old taper (last stage at a fanout of about 9) and
1.0 um pull-ups, clk_out ran 3.7% above ck at ss and 800 MHz. Now clk_out
lies within 0.4% of ck at tt, ss and ff (one-off decks of the ring core with
d2s and cgate before the merge, section 3).

The cgate testbench (unchanged, d2s driven by 0.55 V trapezoids) gives the
figures below at tt (`signoff sim signoff/scivane.toml cgate --corner tt`,
run before the merge of main, which touched neither block).

| Figure | Value |
|---|---|
| clk_out duty at 800 and 400 MHz | 48.86%, 49.23% |
| runt pulses | 0 (75 pulses at 800 MHz, 72 at 400 MHz) |
| latency from rising en to the first clk_out edge | 1.58 to 2.49 ck periods |
| low while in reset | 1 |
| supply power at 800 MHz, 200 fF load, open | 802 uW |

### 1.3 Duty over mismatch (duty testbench)

The duty testbench (`benches/duty.sp`, post script `benches/duty_measure.py`)
runs bias, ringbias, the ring and the coarse array into d2s, div2 and an open
cgate with 200 fF on clk_out. The twelve fine units are instanced with their
gates at the levels their drivers settle to (units 0 to 5 on), because the
drivers hold those gates over microseconds and doubled the time of every
Newton iteration. At tt with the bands of the time, the whole ring core gave
48.81 to 49.70% at 758.5 and 365.5 MHz, and the settled units 48.75 to
49.72% at 758.4 and 365.4 MHz. One transient runs the high band from the operating point and switches the band
code and control voltage to the low band at 15 ns. The post script takes
each period's high time over period at vdd/2, for three periods from 10 ns
and three from 20 ns, and fails the run when a window's frequency is more
than 20% from 800 or 400 MHz. Mismatch in the bias block's reference moves
the ring by up to 10% between samples.

A plain deck sees its corner only through the supply, so the bands are
chosen by it. They were read from this deck's own runs.

| Corner | 800 MHz window | 400 MHz window |
|---|---|---|
| tt (1.8 V) | band 8, vctrl 0.96 V | band 26, vctrl 1.0 V |
| ss (1.71 V) | band 2, vmid | band 15, vmid |
| ff (1.89 V) | band 14, vmid | band 29, vl |

The figures over 20 fixed-seed mismatch samples are listed below. Runs:
`signoff sim signoff/scivane.toml duty --corner tt|ss|ff --samples 20`.

| Figure | tt | ss | ff |
|---|---|---|---|
| duty.duty_min_pct, smallest of 20 samples (%) | 47.52 | 48.78 | 46.7 |
| duty.duty_max_pct, largest of 20 samples (%) | 51.92 | 53.68 | 50.39 |
| duty_min_pct over the samples (%) | 47.52 to 49.98 | 48.78 to 51.86 | 46.7 to 49.42 |
| duty_max_pct over the samples (%) | 48.39 to 51.92 | 49.37 to 53.68 | 47.6 to 50.39 |
| ring frequency, 800 MHz window (MHz) | 720.7 to 844.2 | 737.4 to 855.1 | 714.9 to 869.8 |
| ring frequency, 400 MHz window (MHz) | 352.9 to 425.4 | 358.2 to 421.3 | 337.1 to 457.6 |
| d2s power at 800 MHz (uW) | 447.7 to 501 | 394.9 to 501.7 | 582.2 to 653 |
| cgate power at 800 MHz (uW) | 726.7 to 850.6 | 678.7 to 826.8 | 787.8 to 959 |
| CPU a sample (s) | 17.24 to 27.13 | 18.55 to 37.09 | 22.52 to 29.62 |

Both rows are met at every corner. The CPU times were taken with a load
average of 3 to 11 on the eight cores. Runs with no mismatch and a load average near 2 took 14.3 s at tt,
13.1 s at ss and 18.7 s at ff. A nominal tt run (main as merged at
01:40 UTC) took 14.8 s, of which ngspice's own accounting of earlier runs puts about
3.5 s in reading and expanding the netlist and about 2 s in the operating
point.

With no mismatch the deck gives 48.91 to 49.86% at tt (787.8 and 395.5 MHz),
50.57 to 51.73% at ss (800.5, 391.4 MHz) and 48.23 to 48.92% at ff (798.5,
413.5 MHz) (`--samples 0`).

The fault fault_d2s_duty (`tests/faults/d2s_driver_width.patch`, the ck
driver PMOS of d2s at 0.42 um for 2.4 um) was applied to a copy of the
project and the deck run there with no mismatch, on main as merged at
01:40 UTC: 20.77 to 37.30% at tt (`signoff sim signoff/scivane.toml duty
--corner tt --samples 0` in the copy), so duty_low catches it. An earlier
version of the deck gave 22.2 to 39.5% at ss, where clk_out dropped pulses.

The budget of d2s and cgate at 800 MHz and tt is 1.5 mW. The nominal tt run
gives 479.6 uW for d2s and 796.2 uW for cgate at 787.8 MHz, and the bias
block spends 180 uW on ib_buf, so the two blocks take 1.46 mW.

### 1.4 Dividers

The div2 block is unchanged. The divn block is now a programmable counter of
six TSPC flip-flops (the nine-transistor flip-flop of div2, with
standard-threshold NMOS) and static gates. It counts M, M-1 ... 1 and loads
m3..m0 in state 1. Each flip-flop inverts, so the gate that forms the next
state gives the flip-flop's input and the flip-flop's output is the true
state bit. Because s - 1 is 0 in state 1, the next state is s - 1 with m
added in the terminal state, one AOI222 level after the borrow. The terminal
count is registered from state 2 in its own flip-flop, so it is ready at the
start of state 1. A second flip-flop on the same input is the retimed output
and drives fb through two inverters, so fb's load never slows the count. The
ratio word is read only in state 1, so a change of M takes effect at the end
of a count. The states 0 and 9 to 15 count down into the sequence, so from
any state the counter reaches state 1 within 15 input cycles, and no preset
is needed.

The sizes and their reasons are listed below (all L = 0.15 um).

| Devices | W (um) | Reason |
|---|---|---|
| TSPC input PMOS pair | 1.26 | two in series charge the input node |
| TSPC input NMOS | 0.42 | one device |
| TSPC precharge PMOS, evaluating NMOS | 0.84 | stacks of two |
| TSPC output stage | 1.68 P, 1.26 N | drives a state line into five gates |
| AOI222 | 2.52 P, 0.84 N | three PMOS groups in series |
| NOR2, NOR3 | 1.68 / 2.52 P, 0.42 N | series PMOS widened |
| clock buffer | 0.84/1.68, then 1.68/3.36 | 24 clock gates |
| fb inverters | 0.42/0.84, then 0.84/1.68 | about 10 fF on fb |

The divn testbench drives nine copies through two kit inverters with 10 fF
on fb: M = 4 to 8 from the operating point, a change of M from 8 to 4 after
36 input cycles, and starts in the unused states 0 (M = 8) and 15 (M = 4) and
in state 9 with both terminal flip-flops set (M = 6). Each input frequency
gets one run, and the ratio is taken from 18 input cycles on as input edges
between the first and last fb edge, with every period equal. The runs stop
at the first frequency where a case does not divide exactly. Runs (before the
merge of main, which touched neither divider):
`signoff sim signoff/scivane.toml divn --corner tt|ss|ff`.

| Figure | tt | ss | ff |
|---|---|---|---|
| every case exact up to (GHz at divn's input) | 2.8, the highest tested | 2.0 (a case failed at 2.4) | 2.8, the highest tested |
| required, half of 1.2 times band 0 at vmid (GHz) | 1.10 | 0.83 | 1.46 |
| ratios M = 4 to 8, change of M, unused start states | exact | exact | exact |
| fb delay from divn's ck edge (ps) | 320 | 430 | 243 |
| divn power, 400 MHz input, M = 8 (uW) | 152.7 | 142.7 | 166.1 |
| CPU (s) | 516 | 359 | 667 |

The div2 testbench now steps to 3.6 GHz, with divn at M = 8 as its load. Runs:
`signoff sim signoff/scivane.toml div2 --corner tt|ss|ff` (before the merge).

| Figure | tt | ss | ff |
|---|---|---|---|
| div2_toggle_ghz | 3.6, the highest tested | 3.6 | 3.6 |
| required, 1.2 times band 0 at vmid (GHz) | 2.20 | 1.66 | 2.92 |
| starts with ck high, 250 MHz | 1, 1 | 1, 1 | 1, 1 |
| div2 power at 800 MHz (uW) | 31.7 | 29.5 | 33.4 |
| CPU (s) | 23.6 | 23.8 | 25.8 |

The dividers' budget at 800 MHz and tt is 1.2 mW. div2 and divn take
184 uW (31.7 + 152.7).

## 2. Design-review rows

| Case | Failing case | Severity | Fix | Covered by |
|---|---|---|---|---|
| V5 (buffer part) | The d2s bench drove 0.55 V trapezoids, while the ring swings 0.16 to 0.30 V at 400 and 800 MHz and 0.09 V in band 0 at ss. On the ring's own swing clk_out reached 54.9% at ss with no mismatch, and 54.23% in one of 20 mismatch samples. | major | The d2s and duty benches run the ring itself. d2s's feedback resistor was halved and its inverters doubled, and cgate's taper was set to a constant fanout with matched NAND2 pull-ups, so the duty holds from the swing there is. | `duty` at tt, ss and ff, 20 samples each; `d2s` at tt, ss and ff |
| V6 (divider part) | divn was built of static flip-flops, not the TSPC counter of the specification, and its preset was lost at once, so the first fb edge was a matter of chance. | major | divn is a TSPC counter with the terminal count registered from state 2 and a retimed output. Every unused state counts into the sequence, so the start state only delays the first fb edge, by at most 15 input cycles. | `divn` at tt, ss and ff: M = 4 to 8 exact, change of M, starts in states 0, 15 and 9 |
| Toggle rule | d2s and both dividers must toggle at 1.2 times the highest frequency the search can visit at each corner, and at least 1.6 GHz; the divn bench stopped at 0.8 GHz. | major | d2s swept with the ring's own swing in band 0; divn swept to 2.8 GHz and div2 to 3.6 GHz at its input. | `d2s`, `div2`, `divn` at tt, ss and ff |

## 3. Failure notes

**Duty at ss near its limit.** On the ring's own swing, clk_out reached
54.9% at ss and 800 MHz with no mismatch, because cgate's last stage drove
200 fF at a fanout of about 9 and its NAND2 pull-ups were weaker than the
inverters'. Across cgate ss added 3.7% where tt added 1.0%. The taper now has
a constant fanout and the NAND2 pull-ups are 1.5 um, which put clk_out within
0.4% of ck at every corner.

**Duty spread over mismatch.** With 0.84/1.68 um first inverters the 20
samples had a standard deviation of 1.1% at tt and 1.3% at ss, and the largest
at ss was 54.23%. In the two extreme samples at tt the first inverters' outputs
were 2.2% apart, because each first inverter's trip point sets its chain's
duty through the feedback resistor. Doubling the first and second inverters
brought the ss samples to 49.26 to 52.70% (standard deviation 0.84%) before
the merge of main.

**Duty too slow to settle in a short run.** With 260 kohm and 53 fF the duty
crept from 23% at the ring's first cycles to 50% over about 20 ns. At
130 kohm it is within 0.3% after about 10 ns.

**Toggle sweep counted across window edges.** The first swept d2s copy
counted ck edges in a fixed window, which gave one edge more or fewer than
input periods where ck did toggle. The count now runs from the first to the
last input crossing in the window.

**divn bench too long.** Nine copies of divn over 64 input cycles at 40 steps
a cycle and nine frequencies took 825 s of CPU at tt. The runs now stop at
the first failing frequency and use 20 steps a cycle and 58 cycles. A window
of 44 cycles left M = 8 only one whole period and read as a failure at
0.8 GHz, so 58 is the shortest kept.

**Duty bench CPU after the merge.** The merged fine drivers doubled the time
of each Newton iteration of the duty deck (24.3 s of matrix load against
11.9 s for the same 6400 iterations), and the operating point now takes about
1900 iterations against 670. The fine units are now instanced with settled
gates (section 1.3).

## 4. Pending rows

The rows below are for signoff/pending. The rows scivane:spec:duty_low,
scivane:spec:duty_high, duty, fault_d2s_duty and divn_toggle can be removed:
the duty rows are met at tt, ss and ff over 20 samples (46.70 to 53.68%), the bench and the
fault are built, and divn divides exactly up to 2.8 GHz at tt (1.10 GHz
needed).

| Key | Reason, best figure, attempts |
|---|---|
| duty_cpu | The duty bench aims at 10 s of CPU a sample for both frequencies, with 20 s as the ceiling. Best figures, with no mismatch and a load average near 2 at 03:05 UTC: 14.3 s at tt, 13.1 s at ss and 18.7 s at ff; the final 20-sample runs gave 17.2 to 27.1 s at tt, 18.6 to 37.1 s at ss and 22.5 to 29.6 s at ff with other simulations on the machine (load average 3 to 11 on eight cores), so the 20 s ceiling is passed under load. The duty rows and fault_d2s_duty's rerun of duty_low at three corners take about 120 samples, 30 to 50 minutes of CI CPU at these figures. Attempts: (1) 50 ps steps in place of 30 ps, 10.0 s but one period's duty moved by 0.7%, so not kept; (2) windows of three periods, 32 ns in place of 38 ns, kept; (3) the fine array's drivers left out, units at their settled gates, which halved the time of each Newton iteration with the same figures, kept; (4) ngspice's bypass option, about 20% faster but the duty moved by 0.27%, not kept; (5) the operating point by source stepping (gminsteps=0), 770 Newton iterations in place of 1800 with the same figures within 0.3%, kept. |
