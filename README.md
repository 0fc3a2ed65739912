# Scivane clock generator

Scivane is a per-tile clock generator IP for SKY130. A charge-pump PLL around a
banded three-stage differential ring multiplies a 50 MHz reference by an even N
from 8 to 16 and delivers 400 to 800 MHz from one 1.8 V supply. The ring is
tuned three ways: a 5-bit binary MIM array selects one of 32 bands, a 12-unit
thermometer MIM array tracks drift, and the control voltage trims the tail
current within a band. The control logic `scivane_ctrl` (SystemVerilog, run by
the reference) holds the start-up sequencer, the band search, lock and
loss-of-lock detection, drift tracking and the register bus.

The tail current is I0 + (vctrl - vmid) / Rdeg, and the pump current is a fixed
mirror ratio of I0. The loop bandwidth is therefore a mirror ratio times the
ratio of two high-resistance poly resistors (R / Rdeg), and tracks neither N,
band, process, supply nor temperature.

```
 ref --+-------------------------------------------------------------+
       |                                                             |
       v     up/dn          vctrl                   o1..o3           |
     [pfd] ------> [cp] ----+----> [ringbias] ---> [ringcore] --+    |
       ^            ^ hold  |       vbn, vbp      coarse 5b,    |    |
       |            |     [lpf]                   fine 12u      |    |
       |            |       +----> [wcomp] -- hi, lo --+        |    |
       |            |                                  v        v    |
     fb <-- [divn /4..8] <-- [div2] <--+      [scivane_ctrl] <--+----+
                                       |      band, fine, m, hold, gate_en
                                       +-- ck -- [d2s] <-- o3p, o3n
                                       |
                                       +--> [cgate] --> clk_out
 [bias]: every current, vl, vmid, vh
```

The feedback is taken from the CMOS clock ahead of the clock gate, so gating
the output never opens the loop. While the hold is asserted the fine array's
drivers bypass their shaping, so a fine move under the hold settles in well
under 0.3 us.

## Results

The table below gives every row of the specification at the three sign-off
corners (tt 1.8 V 27 C; ss 1.71 V 125 C with resistors and capacitors high; ff
1.89 V -40 C with both low), and after it the project's own rows. Transistor
figures are from the schematic (junction areas and estimated wire loads;
nothing is extracted yet), model figures from the phase-domain model with
block parameters measured at the same corner. Each figure comes from one
`signoff sim signoff/scivane.toml BENCH --corner C` run of its bench on the
split-tail ring core and its quiet bias, duty over 20 mismatch samples a
corner: the loop rows at tt and ff and the psr, model, replica rows from
commit 66fa322, the loop rows at ss from 25168b1, the osc rows
from 25168b1 and the duty rows from 23e37a8 (their netlists differ from
66fa322 only in the replica amplifier's input pair and the start-up bypasses,
which are off once the bias is up), and the logic rows from 96f4fff. The loop
judges lock by the movement still to come against R C1, and an unlocked run
prints no spur or power. The psr figure is the error added by the tone
against a quiet run from the same start. The [datasheet](doc/datasheet.rst)
gives each block's figures and runs. Jitter is an estimate from .noise and
impulse-sensitivity runs, not a measurement.

| Row | Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| range_low | `osc.f_low_mhz` | at most 400 MHz | 286.79 | 218.31 | 357.14 | schematic, osc bench |
| range_high | `osc.f_high_mhz` | at least 800 MHz | 1346.5 | 1052.1 | 1693.5 | schematic, osc bench |
| band_overlap | `osc.overlap_min_pct` | at least 10 % | 65.83 | 61.11 | 72.37 | schematic, osc bench |
| supply_jitter | `psr.tie_pp_ps` | at most 25 ps pp | 5.66 | 8.41 | 12.18 | schematic, psr bench (added error) |
| jitter | `model.jitter_rms_ps` | at most 14 ps rms | 13.21 (estimate) | 16.65 (estimate) | 11.92 (estimate) | model estimate |
| relock | `model.relock_us` | at most 10 us | 9.188 | 9.420 | 9.188 | model, logic in Icarus |
| bandwidth_low | `model.bw_min_mhz` | at least 1 MHz | 1.917 | 1.804 | 2.349 | model |
| bandwidth_high | `model.bw_max_mhz` | at most 4 MHz | 2.541 | 2.100 | 3.883 | model |
| peaking | `model.peaking_max_db` | at most 2 dB | 1.103 | 0.954 | 1.212 | model |
| duty_low | `duty.duty_min_pct` | at least 45 %, 20 samples | 47.79 | 48.23 | 46.78 | schematic, duty bench |
| duty_high | `duty.duty_max_pct` | at most 55 %, 20 samples | 50.84 | 52.47 | 49.82 | schematic, duty bench |
| lock_typical | `loop.locked` | 1 at tt | 1 (remaining -2.63 ps) | tt only | tt only | schematic, loop bench, one `signoff sim` run a corner |
| lock | `loop.locked` | 1 | 1 (remaining -2.63 ps) | 0 (remaining 15.26 ps) | 1 (remaining 7.85 ps) | schematic, loop bench, one `signoff sim` run a corner |
| ref_spur | `loop.spur_dbc` | at most -32 dBc | -53.33 | not measured | -61.65 | schematic, loop bench, one `signoff sim` run a corner |
| power | `loop.power_mw` | at most 12 mW at tt | 10.503 | tt only | tt only | schematic, loop bench, one `signoff sim` run a corner |
| model_settling | `loop.settling_error_pct` | at most 20 % | 4.12 | 4.21 | 7.81 | model against the settling run, loop bench |
| model_peak_phase | `loop.peak_error_pct` | at most 20 % | 1.25 | 4.72 | 3.48 | model against the settling run, loop bench |
| logic_bench | `logic.failures` | 0 | 0 | no corner | no corner | logic bench, model plant |
| logic_cases | `logic.cases` | at least 20 | 97 | no corner | no corner | logic bench |
| logic_reset | `logic.unknown_outputs` | 0 | 0 | no corner | no corner | logic bench in Icarus |
| flow_slack_slow | `flow.slack_slow_ns` | at least 0 ns | not built |  |  | stock flow |
| flow_slack_fast | `flow.slack_fast_ns` | at least 0 ns | not built |  |  | stock flow |
| flow_routing | `flow.violations` | 0 | not built |  |  | stock flow |
| supply_jitter_stretch | `psr.tie_pp_ps` | at most 15 ps pp (stretch) | 5.66 | 8.41 | 12.18 | schematic, psr bench (added error) |
| jitter_stretch | `model.jitter_rms_ps` | at most 10 ps rms (stretch) | 13.21 (estimate) | 16.65 (estimate) | 11.92 (estimate) | model estimate |

The project's own rows, on the `replica` bench (each corner with its crossing):

| Row | Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| replica_vbp | `replica.vbp_min_v` | at least 0.25 V | 0.471 | 0.279 | 0.467 | schematic, replica bench, with the crossing |
| replica_error | `replica.replica_error_max_mv` | at most 20 mV | 2.16 | 4.74 | 2.40 | schematic, replica bench, with the crossing |
| replica_sink_margin | `replica.sink_margin_min_mv` | at least 50 mV | 133.9 | 89.6 | 68.3 | schematic, replica bench, with the crossing |

Sign-off ends in SIGNOFF OPEN: every row that fails (jitter and lock at ss,
the spur at ss that an unlocked run does not print, and the flow rows) is on
`signoff/pending` with its best figure and the attempts made.
[doc/design_review.rst](doc/design_review.rst) gives the reviews of the plan,
of the first transistor loop, of the design at three corners, of the ring
core before drawing and of the logic's sequences, and [doc/failures.rst](doc/failures.rst) the
design failures. The ring core is not drawn yet, so no figure here is from an
extracted layout.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit per block, and `scivane.spice`, the analog top |
| `rtl/` | `scivane_ctrl` and its modules in SystemVerilog |
| `layout/` | the ring core's Magic scripts, which place the kit's device generators and wire them, and the layout picture's generator |
| `benches/` | ngspice testbenches of each block, the osc, psr, duty, model and loop benches, the logic bench's driver, the d_cosim wrapper (`benches/cosim/`) |
| `scivane/` | measurement code, the loop parameters and tuning law, the linear and event-driven phase-domain models, the noise estimate, the co-simulation driver |
| `signoff/` | the sign-off configurations (`scivane.toml`, the whole clock generator; `ringcore.toml`, the drawn ring core), the locked limits and the pending list |
| `sweeps/` | a configuration of sweeps and crossing corners outside sign-off |
| `tests/` | unit tests, the cocotb logic bench (`tests/logic/`), planted faults (`tests/faults/`), test inputs (`tests/cases/`) |
| `doc/` | datasheet, design review, design failures and plots |

## Use

The project needs ngspice 45 (with its ivlng co-simulation library), Icarus
Verilog 13, Yosys, Magic, Netgen, KLayout (with its Python module, named by
`$PYTHON_EXE`, for the layout picture), Python 3.11, the SKY130 kit under `$PDK_ROOT` (`sky130A`)
and `signoff`, the sign-off command installed on the design machines. The
Python packages (NumPy, SciPy, Matplotlib, cocotb, pytest) are pinned in
`requirements.txt`. Only a run whose last line reads `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means every failure is on `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the pinned Python packages, then runs the closed transistor loop at the typical corner and prints its figures |
| `make check` | the test command: runs the unit tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | draws the ring core in Magic (`build/layout/ringcore.mag` and `.gds`); `make check` and the benches build it first |
| `make test` | the unit tests alone (`python3 -m pytest -q`) |
| `make benches` | every block testbench at the typical corner (`CORNER=ss` for another) |
| `make logic` | the logic bench around the event-driven model |
| `make cosim-check` | the d_cosim wrapper of the logic in a small ngspice deck |
| `make noise-split` | the ring bias's part of the jitter estimate by device at `CORNER` (default tt), outside sign-off |
| `make loop-logic` | the loop bench with the logic under d_cosim driving the codes, hold and gate (`CORNER=tt`), outside sign-off |
| `make supply-sweep` | the open-loop oscillator and buffer under 2, 10, 25 and 50 MHz supply tones and a 50 mV step at `CORNER`, outside sign-off (`SUPPLY_TONES_MHZ` picks tones) |
| `make tuning` | ring-core tuning curves of all 32 bands (`doc/tuning.png`), outside sign-off |
| `make -j8 crossings` | each block bench at the crossings of the specification's ranges, outside sign-off |
| `make behave` | the behavioural loop and its linear AC deck |
| `make plots` | the lock transient and phase-noise plots from the tt loop and model runs, and the layout picture |

CI (`.ci/run`) checks the tools, installs the pinned packages and calls
`make check`.
