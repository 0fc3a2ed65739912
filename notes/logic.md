# Control logic, event-driven loop and logic bench: notes for the integrator

Every figure below was made in this session on branch `logic`, by the command
named beside it. Figures of the logic bench come from the event-driven model
(`scivane/plant.py`) with the tt parameters of `tests/cases/params_tt.json`,
not from transistors.

## 1. Datasheet text: control logic

### 1.1 Design

The control logic `scivane_ctrl` is synthesisable SystemVerilog in `rtl/`, one
module a file, all clocked by the 50 MHz reference except the fb counter. The
modules are listed below.

| Module | File | Function |
|---|---|---|
| scivane_ctrl | rtl/scivane_ctrl.sv | top: reset release, wcomp flag registers, thermometer fine code |
| scivane_fbcount | rtl/scivane_fbcount.sv | 8-bit Gray counter clocked by fb, captured on the falling reference edge, then a rising-edge stage and Gray to binary |
| scivane_window | rtl/scivane_window.sv | fb edges counted over back-to-back windows of W = 28 reference cycles |
| scivane_regs | rtl/scivane_regs.sv | register bus, registers 0 to 4 |
| scivane_seq | rtl/scivane_seq.sv | start-up and relock sequencer, acquisition time-out, retry and search failure |
| scivane_search | rtl/scivane_search.sv | binary band search, choice of the nearer bracketing band, fine preset from the count at vmid |
| scivane_lockdet | rtl/scivane_lockdet.sv | acquisition and lock detection: two matched windows, rail rule |
| scivane_lossdet | rtl/scivane_lossdet.sv | loss of lock from the window error and its running total |
| scivane_drift | rtl/scivane_drift.sv | drift tracking of the fine array while locked |

In lock fb's rising edges line up with the reference's rising edges, so the
fb-domain Gray count is captured on the falling reference edge, half a period
from any fb edge, and resolves for another half period before the rising-edge
stage. A window matches when its count is within one of W.

The logic bench also synthesises the RTL with Yosys (`read_slang rtl/*.sv
--top scivane_ctrl; synth -top scivane_ctrl -flatten; check -assert; stat`,
TMPDIR=/tmp) and fails if that fails. In the run of section 3 it gave 1800
generic cells, 233 of them flip-flops, and no problem from `check`. Verilator
`--lint-only -Wall` reports nothing. The stock OpenROAD flow was not run (not
part of this work).

### 1.2 Ports

The ports are those of architecture section 1, listed below. The port `ref`
is a SystemVerilog keyword, so the RTL names it as the escaped identifier
`\ref `.

| Port | Direction | Function |
|---|---|---|
| ref | input | 50 MHz reference, clocks the logic |
| rst_n | input | asynchronous reset, released to the logic through two reference flip-flops |
| fb | input | divided clock, counted in its own domain |
| hi, lo | input | wcomp flags, decided on the falling reference edge, registered on the rising edge |
| reg_addr[2:0], reg_wdata[7:0], reg_we | input | register bus, taken on the rising reference edge |
| reg_rdata[7:0] | output | read data, registered on the rising edge after the address |
| band[4:0] | output | coarse code, binary, 0 the fastest band |
| fine[11:0] | output | fine code, thermometer: code k turns f0 to f(k-1) on, mid code 6 |
| m[3:0] | output | divider ratio M = N/2 |
| hold | output | drives vctrl and the filter zero node to vmid, and selects the fast fine drive |
| gate_en | output | opens the output clock gate |
| lock | output | lock |

### 1.3 Registers

The registers are listed below. A cycle in which reg_addr is 4 and reg_we is
low is a read of STATUS, and the sticky bits clear on the edge that returns
them, so a bit set in that same cycle is kept.

| Address | Name | Access | Contents |
|---|---|---|---|
| 0 | N | read, write | divide ratio, even 8 to 16, 8 after reset. Any other value is refused, flags refused write and leaves N and the loop unchanged. A legal write restarts the relock, even with the same value. |
| 1 | CTRL | read, write | bit 0 override (band and fine codes from registers 2 and 3, no search), bit 1 restart (a write of 1 restarts the relock and reads back 0). Other bits must be 0. |
| 2 | BAND | read, write in override | reads the band code in use; a write in override sets the coarse code 0 to 31 and restarts the relock |
| 3 | FINE | read, write in override | reads the fine code in use (0 to 12); a write in override sets it and restarts the relock |
| 4 | STATUS | read | bit 0 lock, bit 1 loss of lock (sticky, cleared on read), bit 2 search failure, bit 3 refused write (sticky, cleared on read), bit 4 busy |

A write to BAND or FINE outside override, a value out of range, a write to
STATUS or to addresses 5 to 7 are refused writes too.

### 1.4 Control sequence

The sequence below runs after reset, and from its third step after every
legal write of N, a restart, or a code written in override. Times are in
reference cycles of 20 ns, and the values are parameters of scivane_ctrl.

| Step | Cycles | Action |
|---|---|---|
| 1 bias | 250 (5 us) | after reset only: hold asserted, gate closed, band 16, fine 6, N 8 |
| 2 ring check | windows of 28 | after reset only: two windows in a row with nonzero counts within one of each other. After 16 windows without, search failure is raised. |
| 3 gate | 1 | gate_en and lock cleared, codes unchanged |
| 4 preset | 25 (0.5 us) | hold asserted, fine code 6, M = N/2 |
| 5 search | 6 or 7 windows of 30 | five trial windows from band 16, each 2 cycles after the code change and 28 long; a window on band 0 when every trial was slow; the nearer of bands k and k + 1, and a final window on it |
| 6 fine | 15 (0.3 us) | fine code set to 6 plus the units the last count calls for, under the hold |
| 7 settling wait | 220 (4.4 us) | hold released; the two lock windows end with the wait |
| 8 lock | | if both lock windows matched and wcomp flags neither rail, lock and gate_en are set |
| 9 acquisition | up to 250 (5 us) | otherwise windows continue, and two matched windows with no rail flag give lock. The time-out counts from the end of the wait. |

Architecture section 5 asks for two equal nonzero counts before the search. A
ring whose count per window lies between two integers alternates between them,
so two counts within one of each other are taken as equal.

The search keeps a trial bit when the count is W or more, or when the count
fell as the search moved to a faster band (a divider dropping edges reads a
fast band as slow). Code k is then the last kept trial and k + 1 the last
rejected one, so both counts are known, unless every trial was slow and band 0
gets one window of its own. An end band is kept whatever the count says. The
fine preset is 6 + round((count - W) u(band) / 16), within 0 to 12, where
u(band) is the fine units per count in sixteenths from each band's fine step
at tt (27 at band 0 to 67 at band 31, from `tests/logic/params_tt.py`).

If two windows match while one rail is flagged, in the settling wait or in
acquisition, the fine array steps one unit toward the centre (hi steps to fewer
units) and nothing more is decided for 200 cycles (4 us).

While locked, drift tracking acts on a rail flag present on 4 consecutive
compares: the fine array steps one unit toward the centre (with the shaped
drive, since the hold is low) and wcomp is ignored for 200 cycles. A step past
code 0 or 12 is not made.

Loss of lock is raised when a window is two or more from W, or when the
running total of window errors since lock reaches two either way. Two
mismatched windows in a row need no rule of their own, because a mismatch is
already an error of two. On loss of lock, lock and gate_en clear on the same
edge, with every code and the hold unchanged, and acquisition restarts two
cycles later. An acquisition time-out reruns the search once, and a second
raises search failure: the gate stays closed and the hold asserted until N is
written or reset.

### 1.5 Relock

The logic bench's 40 changes of N (section 3) relock in 9.183 to 9.188 us
(model), within the 10 us of the specification. The plan's budget is 0.5 us of
hold, 3.7 us of search, 0.3 us of fine move and 4.4 us of settling wait.

## 2. Datasheet text: event-driven loop model

`scivane/plant.py` advances the charge-pump loop in reference-cycle events.
At each rising reference edge it takes the logic's codes. Between pfd events
the pump current is constant and the filter (R, C1, C2) follows its exact
solution. The ring phase advances in sub-steps of at most 0.5 ns through the
Kvco pole (exact for the static frequency of the sub-step), and a sub-step
that crosses an fb edge is integrated again to the crossing. The static
frequency is `params.frequency` (the band's quadratic through vl, vmid and vh,
scaled by (1 + fine_step_rel) per unit), and the pump currents are
`params.pump_current`, switched by a tri-state pfd with no reset pulse. The pump
gives no current past 0.45 or 1.35 V (compliance). fb comes every N ring
cycles plus the divider delay, and a new N is loaded at the terminal count.
The hold pulls vctrl and the zero node to vmid with one time constant,
hold_settle_s / ln(25) (the quoted time is from 0.25 V away to 10 mV). The
effective fine code follows the code with time constant fine_fast_s / ln 10
while the hold is asserted and fine_slow_s / ln 10 otherwise (a first-order
stand-in for the shaped driver, right at 90%). wcomp compares vctrl at the
falling edge. The first clk_out edge comes on the third ring edge after
gate_en rises (the gate's two flip-flops and latch).

The plant parameters of the logic bench are in `tests/cases/params_tt.json`,
generated by `python3 tests/logic/params_tt.py` from the typed-in tt figures
of the datasheet (schematic) listed below.

| Entry | Value | Source |
|---|---|---|
| vdd, fref_hz, vl, vmid, vh | 1.8 V, 50 MHz, 0.65, 0.90, 1.15 V | architecture section 2 |
| bands_hz, band 8 | 680.9, 804.6, 910.7 MHz | datasheet, Ring at 800 MHz (ring bench) |
| bands_hz, band 0 at vh | 1415 MHz | datasheet, Band tuning, tuning_f_high_mhz |
| bands_hz, band 31 at vl | 286.6 MHz | datasheet, Band tuning, tuning_f_low_mhz |
| bands_hz, other bands | see below | constructed |
| fine_step_rel | -0.328 times the step to the next band (band 31: -0.86%) | datasheet, Band tuning, tuning_fine_step_ratio and tuning_fine_range_min_pct |
| fine_slow_s | 2.28 us | datasheet, Capacitor arrays, finecap_delay_settle_us |
| fine_fast_s | 0.3 us | not measured (no bypass yet): the bound of architecture section 3 |
| kvco_pole_hz | 80.2 MHz | datasheet, Kvco(s) and the replica loop, kvco_pole_mhz |
| icp_up_a | 19.806, 19.80, 19.744 uA | datasheet, Charge pump, 2.3: 19.81, 19.80, 19.70 uA at 0.45, 0.90, 1.35 V, interpolated to vl and vh |
| icp_dn_a | 19.881, 20.07, 20.092 uA | same, 19.73, 20.07, 20.11 uA |
| r_ohm, c1_f, c2_f | 16.01 kohm, 60.04 pF, 1.526 pF | datasheet, Loop filter, 3.3 |
| div_delay_s | 278 ps | datasheet, Feedback dividers, divn_fb_delay_ps (divn alone; div2's delay is not in the datasheet) |
| hold_settle_s | 2.50 us | datasheet, Charge pump, cp_hold_settle_us |
| bias_start_s | 2.48 us | datasheet, Bias, bias_startup_us |

The datasheet gives only three points of the band table, so the other bands
are constructed. The relative gain runs linearly from 0.525 /V (band 0) to
0.656 /V (band 31), as the Band tuning section describes, and every band has
band 8's curvature relative to its gain. 1/f at vmid is a cubic in the band
code through bands 0, 8 and 31 and through the band 30 to 31 step of 2.62%
that the fine range and fine ratio give. The band 0 to 1 step is then 6.37%
(the datasheet gives 6.6%). Band 8 keeps its measured row.

Tests (`tests/test_plant.py`, `tests/test_plant_cosim.py`, 24 of the 142 in
`python3 -m pytest -q` after merging main): an open-loop count after a 5% frequency step, the
divider's ratio change at the terminal count, the tuning law against
`params.frequency`, the hold and fine slew against their quoted times, a 1 ns
reference step (sign of the first error, settling within 100 ps, final
frequency), the pump's charge for a 2 ns lead, garbled parameters, codes out
of range, time running back, the relock figure in both orders, the results
reader on garbled and short input, the failed flag of `relock_times` (a relock
over 10 us is a figure, a missing relock or a sequence miss is a failure), and
that `params_tt.json` equals its generator's output.

A divider clocked past `divider_max_hz` (infinite unless a case sets it) drops
every other edge, so a band past its reach reads slow.

## 3. Datasheet text: logic bench

The logic bench (`benches/logic.py`, bench `logic`) runs scivane_ctrl in Icarus
13 under cocotb 2.1.0 (`tests/logic/ctrl_tb.sv`, `tests/logic/bench_logic.py`)
with the event-driven loop as its plant (`tests/logic/harness.py`). Each
reference cycle the bench drives ref, reads the logic's outputs, runs the plant
for the period and delivers fb's edges and wcomp's flags at their times. Cases
that start in lock load the sequencer through the testbench (`preset_req`)
with the plant already locked at the same codes. Every case checks every
output for x or z on every cycle after reset. It prints `failures` (cases with
any miss), `cases`, `unknown_outputs` (output ports seen unknown, summed over
cycles) and `cpu_s`, and exits non-zero when Icarus or cocotb cannot run or the
results cannot be read.

Run `signoff sim signoff/scivane.toml logic` (model, tt parameters) gave
failures = 0, cases = 65, unknown_outputs = 0, relock_max_us = 9.188,
synth_cells = 1800 and cpu_s = 22.0. The cases and their results are listed below.

| Case | Checks | Result |
|---|---|---|
| reset | outputs known from the first cycle with the logic's state unknown before reset; cold start locks at N = 8 | pass, lock 15.46 us after reset |
| n_A_to_B_fine_F (40) | from lock at A with the fine code at F (0 or 12, the ring scaled so that the loop locked there), write B: gate closed on the next edge, hold and fine 6 on the one after, M = B/2 from then on, no gate before lock, no code move with the gate open, gate opening after the phase error's last entry into 100 ps, last 20 phase errors within 100 ps, ring within 0.2% of B fref, relock within 10 us | pass, relock 9.183 to 9.188 us |
| no_band | ring scaled to 0.45 (band 0 at vmid 568 MHz, out of reach of 800 MHz), write 16: gate never opens, search failure; then a write of 8 relocks and clears it | pass, failure 27.72 us after the write |
| ring_never_starts | no fb edge after reset: search failure, gate closed, no lock | pass, failure 14.1 us after reset |
| ring_starts_late | ring silent for 3 us after reset, then locks | pass |
| divider_unused_state | first fb edge after 2.7 N ring cycles, off the grid; locks | pass |
| illegal_writes | N = 12 in lock; writes of 0, 7, 9, 17, 255 each flagged, the flag cleared on read, N reads 12, lock, gate and codes unchanged | pass |
| restart_bit | N = 12 in lock: a CTRL write with bit 2 is refused and changes nothing; a write of restart relocks at 12 and CTRL reads back 0 | pass, relock 9.185 us |
| override_codes | register codes lock with no search, BAND and FINE read back, STATUS shows lock and not busy; a band 8 codes slow ends in search failure with the gate closed; override off and a write relock | pass |
| write_during_search | write 14, 80 cycles into a search for 10 | pass, relock 9.185 us |
| write_during_acquisition | write 8, 100 cycles into the settling wait of 16 | pass, relock 9.187 us |
| two_writes_one_cycle_apart | 12 then 16 on consecutive edges: one relock to 16 | pass, 9.203 us from the first write |
| reset_during_search | reset 80 cycles into a search: outputs known, a fresh start-up locks at N = 8 | pass |
| dr1_reference_step | N = 16 in lock: fb at the logic skewed -1, 0, +1.5, +3 ns, a 1 ns reference step each way, one fine unit over 1.5 us: no loss of lock, Gray count captured at least 5 ns from any change of it; a slip of about four cycles (pump off, ring +25% for 15 cycles) raises loss of lock | pass, capture margin 7.0 ns |
| dr2_drift_n16, dr2_drift_n8 | wcomp flagging hi on 2 compares moves nothing; locked with vctrl 50 mV under vh, the ring slows by 9.5% over 150 us (-40 to 125 C at an estimated -0.06%/K): lock holds, every fine move is one unit toward fewer units, at least 4 us apart | pass, fine 6 to 1 (N = 16), 6 to 0 (N = 8) |
| dr2_drift_n16_cooling | as above from 50 mV over vl, the ring speeding up by the same ratio: every move one unit toward more units | pass, fine 6 to 10 |
| rail_in_acquisition | 8 to 16, the ring moved at the hold release so that the loop settles 20 mV over vh: the counts match with hi flagged, the fine code steps once toward fewer units, lock with vctrl under vh and no search rerun | pass, lock 8.9 us after the release |
| divider_drops_edges | ring at 0.95, divider dropping every other edge above 900 MHz, 8 to 16: the trial of band 4 reads fewer counts than band 8 and is taken as too fast, lock at 800 MHz in band 7 | pass, band 7, 9.183 us |
| dr4_end_band_slow | every band scaled so that band 0 at vmid is 5% under 800 MHz; N from 8 to 16 locks in band 0 with the fine code below 6 | pass, band 0, fine 4, 9.183 us |
| dr4_end_band_fast | band 31 at vmid 5% over 400 MHz; N from 16 to 8 locks in band 31 with the fine code above 6 | pass, band 31, fine 10, 9.188 us |
| dr4_end_band_slow_20 | as dr4_end_band_slow with band 0 20% under 800 MHz at vmid, still within reach of fine code 0 and the window | pass, band 0, fine 0, 9.183 us |
| r1_loss_gate | slip in lock at N = 12: gate_en clears with every code and the hold unchanged, stays low until relock and opens with lock; loss of lock in STATUS, cleared on read | pass |
| r3_frequency_error | pump off and ring +2%: caught by the running total (no window off by two) | pass, 1.6 us |
| r4_l1_settling_wait | 8 to 16: lock at least 220 cycles after the release, gate opening after the phase error's last entry into 100 ps; then a slip 30 cycles before the end of the wait of a relock to 12: lock after the wait with no search rerun, more than 5 us after the release | pass, lock 5.54 us after the release |
| l4_alternate_drift | N alternates 16, 8 eight times while the ring slows 3% before each write (22% in all): each write relocks from mid code under the hold | pass, fine at lock 8, 6, 6, 6, 6, 6, 6, 3 |

The bench was also run on scratch copies with single slips planted by hand,
to see that its checks see them (not committed, not in CI): the hold asserted
together with the gate's closing (r1_loss_gate missed), the acquisition
time-out counted from the release (r4_l1_settling_wait missed: search rerun,
lock 14.16 us after the release), no return to mid code (every change of N
missed), no running total (r3 missed), no consecutive-flag rule and a 2-cycle
drift hold-off (dr2 missed), a missing reset of the fine register
(reset: 317 unknown outputs), no falling-count rule in the search
(divider_drops_edges: no lock) and the acquisition rail step in the wrong
direction (rail_in_acquisition: no lock).

## 4. Datasheet text: the logic in the transistor loop

`benches/cosim/scivane_cosim.sv` wraps scivane_ctrl for ngspice's d_cosim with
Icarus (`simulation="ivlng"`, timescale 1 ns / 1 ps) with one input vector
in_vec[4:0] = {ref, rst_n, fb, hi, lo} and one output vector out_vec[23:0] =
{band[4:0], fine[11:0], m[3:0], hold, gate_en, lock}. In the d_cosim instance
the nodes are listed most significant bit first:

    actrl [dref drstn dfb dhi dlo]
    +     [b4 b3 b2 b1 b0 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 m3 m2 m1 m0 dhold dgate dlock] ctrl
    .model ctrl d_cosim simulation="ivlng" sim_args=["scivane_cosim.vvp"]

The register bus is tied idle. An adc_bridge passes through unknown between
in_low and in_high, and Icarus counts 0 to x and x to 1 as two rising edges,
so the wrapper takes only a known 1 as high.

d_cosim starts every output at 0 and sends the co-simulator's values after its
`delay` parameter (1 ns by default, at least 1 ps), and only on a change. The
deck's operating point and its first `delay` therefore see every code at 0
(band 0, fine 0, M = 0, hold 0, gate_en 0), whatever the preset. The loop deck
should set `delay` on the d_cosim model and either start with `uic` and `.ic`
on the code nets or hold the code nets at the preset until the first values
arrive.

With PRESET = 1 the wrapper starts the controller locked at PRESET_N,
PRESET_BAND and PRESET_FINE: a 1 ps internal reset clears every flip-flop,
then the sequencer is loaded as locked with gate_en high and hold low, the
outputs hold these values from time 0 (no x), and the count window restarts
on the fourth reference edge so that the first window counts W. The deck must
hold rst_n high from time 0. The .vvp is built by

    python3 -m scivane.cosim build OUT.vvp --n 16 --band 8 --fine 6

which prints and runs `iverilog -g2012 -o OUT.vvp -s scivane_cosim
-Pscivane_cosim.PRESET=1 -Pscivane_cosim.PRESET_N=16
-Pscivane_cosim.PRESET_BAND=8 -Pscivane_cosim.PRESET_FINE=6
benches/cosim/scivane_cosim.sv rtl/*.sv` (the sources in sorted order;
`scivane.cosim.build_cosim()` does the same from Python).

`python3 -m scivane.cosim check` builds it and runs `benches/cosim/check.sp`
in build/cosim: a 50 MHz reference and fb pulses on the same grid for 2 us,
then fb stops. It read gate_en 0 at 0.5 ns and 1 at 1.5 ns (d_cosim's 1 ns
delay), band 01000, fine f5 on and f6 off (code 6), M = 8, hold 0, gate_en 1
and lock 1 at 1.9 us, and gate_en 0 and lock 0 at 2.9 us (loss of lock once
fb stopped). ngspice 45 ran it.

## 5. Fault

`tests/faults/logic_capture_edge.patch` (entry `fault_logic`, fails
`spec:logic_bench`) moves the capture of the Gray count to the rising
reference edge. Applied by hand to a scratch copy of the branch and run with
`python3 benches/logic.py`, it gave failures = 1 (dr1_reference_step: Gray
count captured 0.00 ns from an fb edge) and every other case passing.
`signoff run signoff/scivane.toml --only faults` was not run, because it could
not be shown beforehand that it runs no other bench.

## 6. Design-review rows

The rows below give the covering runs for doc/design_review.rst.

| Case | Covered by |
|---|---|
| DR1 | logic bench dr1_reference_step: fb skew -1 to +3 ns, 1 ns reference steps each way and a fine unit raise no loss of lock, capture margin 7.0 ns, a slip of several cycles raises it (model, tt). The transistor loop with the logic is the loop helper's. |
| DR2 | logic bench dr2_drift_n16, dr2_drift_n8 and dr2_drift_n16_cooling: a 2-compare flag moves nothing, drift followed one unit at a time at least 4 us apart in both directions, no loss of lock, N = 16 (band 8) and N = 8 (band 26), tt. |
| DR4 | logic bench dr4_end_band_slow and dr4_end_band_fast (5% short of the end band at vmid: lock in the end band with the fine code moved toward the target) and no_band (target out of reach: search failure, clk_out held low). The review's 20% case (dr4_end_band_slow_20) now locks in band 0 at fine code 0, because the fine preset of L3 adds about 14% of reach there, so it is no longer a failing case. |
| DR5 | logic bench reset, ring_never_starts, ring_starts_late, divider_unused_state and override_codes (a wrong band ends in a flagged failure). Only one divider start state is modelled. divider_drops_edges covers the search's falling-count rule of architecture section 4. |
| DR6 | the 40 changes of N from fine codes 0 and 12 (fine back to mid under the hold before the search), and rail_in_acquisition (the rail rule with matching counts). |
| DR7 | windows of 28 cycles; no case with the target 10.5% from the nearest band, because at tt the largest band step is 6.4% and no target lies that far. |
| R1 | logic bench r1_loss_gate and dr1_reference_step. |
| R3 | logic bench r3_frequency_error: a lasting 2% error caught in 1.6 us by the running total. |
| R4 | logic bench r4_l1_settling_wait and every relock case (the gate opens after the phase error's last entry into 100 ps); the relock of every change of N is measured by the R4 definition (`scivane.plant.relock_time`, used by `scivane.cosim.relock_times` for model.relock_us). |
| L1 | logic bench r4_l1_settling_wait: lock 5.54 us after the release with no rerun. |
| L2 | hold wait 0.5 us and lock windows in the last 56 cycles of the wait in the RTL; relock 9.188 us at most (model, tt). The plant uses the datasheet's 2.5 us hold settling, and the search still finds the right band. |
| L3 | the fine preset under the hold; dr4 cases at the slow and fast ends. |
| L4 | logic bench l4_alternate_drift and the 40 changes of N from both end codes. |

## 7. Failure notes (doc/failures.rst)

| Failure | Cause | Fix |
|---|---|---|
| In the d_cosim check deck the logic lost lock at once with fb exactly on the reference grid. | The adc_bridge outputs unknown between in_low and in_high, and Icarus counts 0 to x and x to 1 as two rising edges, so every fb pulse counted twice. | The wrapper takes only a known 1 as high. |
| With the preset in lock the first count window read W - 1 and the running total started at -1. | The window's base was loaded before the capture pipeline held whole reference cycles. | The preset restarts the window through the sequencer on the fourth reference edge. |
| The logic bench's CPU time grew with every case, to 2 minutes for 58 cases. | Each case's plant started at time 0 and integrated up to the case's first edge in 0.5 ns steps. | The plant starts at the case's first edge (t_start). The bench with 65 cases and the synthesis takes 22.0 s of CPU. |
| A frequency excursion of 20% for 0.3 us in lock raised no loss of lock. | With the pump on, the proportional path (20 uA through 16 kohm, about 18% of frequency) cancels most of it, so fb never slipped. | The bench's forced slip opens the loop (pump off) while the ring runs 25% fast. |
| The first R4/L1 case locked 4.42 us after the release and did not exercise the time-out's start. | A 5% step late in the wait was pulled in within the lock windows. | A slip late in the wait: lock comes 5.54 us after the release, after the wait. |

## 8. Pending and open items

Rows the logic now covers, to be removed from signoff/pending once merged
(run `signoff sim signoff/scivane.toml logic` above): `scivane:spec:logic_bench`,
`scivane:spec:logic_cases`, `scivane:spec:logic_reset`, `logic`, `scivane_ctrl`,
`fault_logic` (patch and entry exist; caught on a scratch copy, not yet by
`signoff run`), `logic_loss_of_lock_gate` (R1), `logic_frequency_error` (R3).

Still open:

- `scivane:spec:flow_slack_slow`, `flow_slack_fast`, `flow_routing`, `flow`:
  the stock OpenROAD flow was not run on scivane_ctrl.
- `fine_slew_bound`: the logic has no fixed wait for a slow fine slew before
  the search, because the code moves to mid under the hold with the bypass
  (0.3 us planned, not measured; the plant uses 0.3 us). The search starts
  0.5 us after the write.
- `model_relock_end`: relock_times measures by the R4 definition; the model
  bench that calls it is the model helper's.
- The plant's band table is constructed from three datasheet points; the model
  bench's measured tt parameters can replace `tests/cases/params_tt.json`. The
  fine preset table in `rtl/scivane_search.sv` is from the same tt steps.
- The temperature drift of DR2 uses an estimated -0.06%/K; no temperature run
  of the ring exists.
- hold_settle_s at tt is 2.5 us (cp bench), over the 0.5 us that L2 and the
  logic's hold wait assume (V4).

For the integrator:

- CI needs iverilog and vvp (Icarus 13), yosys with read_slang, cocotb 2.1.0
  (pinned already) and, for the d_cosim check, ngspice with ivlng.
- Suggested Makefile targets: `logic` (`signoff sim signoff/scivane.toml
  logic`) and `cosim-check` (`python3 -m scivane.cosim check`).
- If the model bench's measured tt parameters replace
  `tests/cases/params_tt.json`, its generator `tests/logic/params_tt.py` and
  `test_tt_parameters_match_their_generator` in `tests/test_plant.py` must go
  with it, and the fine preset table in `rtl/scivane_search.sv` should be
  rechecked against the new fine steps.

Findings in files I do not own: none in analog files. The loop bench's d_cosim
instance needs the wrapper's port order and the note on unknown levels above.
