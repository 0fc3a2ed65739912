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
mirror ratio of I0, so Kvco / N, and with it the loop bandwidth, depends little
on N or band. The relative gain is 1 / (Itail Rdeg), Itail the tail current,
which rises toward vl and moves with the corner, so the bandwidth spans 1.74
to 3.32 MHz over the corners, N and the control window (model, clean-clone CI
run of ffe1072).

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
1.89 V -40 C with both low), and after it the project's own rows. The ring
core (ring, both capacitor arrays and the fine drivers) is drawn, and every
transistor figure below simulates its extracted netlist (capacitance only);
the other blocks are schematics with junction areas. Model figures come from
the phase-domain model with block parameters measured on the same netlists at
the same corner. Unless the Source column says otherwise, each figure is from
the clean-clone CI run of commit ffe1072 (`.ci/run`, `signoff run
signoff/scivane.toml` at nearly two runs a core), duty over 20 mismatch
samples a corner. The loop bench uses the specification's two-run form: run 1
on transistors, started in lock, is judged on its count, its errors within
100 ps and the sign of its correction after a 1 ns step, and run 2, the
settling run with a behavioural oscillator fitted at the corner, on the
movement still to come against R C1; an unlocked run prints no spur or power.
The psr figure is the error added by the tone against a quiet run from the
same start. The [datasheet](doc/datasheet.rst) gives each block's figures and
runs. Jitter is an estimate from .noise and impulse-sensitivity runs, not a
measurement.

| Row | Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| range_low | `osc.f_low_mhz` | at most 400 MHz | 252.39 | 192.86 | 314.09 | extracted, osc bench |
| range_high | `osc.f_high_mhz` | at least 800 MHz | 1221.33 | 961.06 | 1533.81 | extracted, osc bench |
| band_overlap | `osc.overlap_min_pct` | at least 10 % | 78.32 | 74.52 | 83.09 | extracted, osc bench |
| supply_jitter | `psr.tie_pp_ps` | at most 25 ps pp | 7.92 | 11.51 | 10.29 | extracted, psr bench (added error) |
| jitter | `model.jitter_rms_ps` | at most 14 ps rms | 13.16 (estimate) | **16.43** (estimate) | 11.45 (estimate) | model estimate |
| relock | `model.relock_us` | at most 10 us | 9.188 | 9.460 | 9.188 | model, logic in Icarus |
| bandwidth_low | `model.bw_min_mhz` | at least 1 MHz | 1.888 | 1.743 | 2.233 | model |
| bandwidth_high | `model.bw_max_mhz` | at most 4 MHz | 2.515 | 2.135 | 3.319 | model |
| peaking | `model.peaking_max_db` | at most 2 dB | 1.112 | 0.970 | 1.243 | model |
| duty_low | `duty.duty_min_pct` | at least 45 %, 20 samples | 47.84 | 49.49 | 47.10 | extracted, duty bench |
| duty_high | `duty.duty_max_pct` | at most 55 %, 20 samples | 50.51 | 51.88 | 50.21 | extracted, duty bench |
| lock_typical | `loop.locked` | 1 at tt | 1 | tt only | tt only | extracted, loop bench (run 1 and run 2) |
| lock | `loop.locked` | 1 | 1 (run 2 remaining -1.98 ps) | 1 (-5.36 ps) | 1 (-0.54 ps) | extracted, loop bench (run 1 and run 2) |
| ref_spur | `loop.spur_dbc` | at most -32 dBc | -59.01 | -73.71 | -61.01 | extracted, loop bench (run 1) |
| power | `loop.power_mw` | at most 12 mW at tt | 10.12 | tt only | tt only | extracted, loop bench (run 1) |
| model_settling | `loop.settling_error_pct` | at most 20 % | 5.64 | 2.42 | 6.96 | model against the settling run, loop bench |
| model_peak_phase | `loop.peak_error_pct` | at most 20 % | 2.85 | 4.10 | 3.22 | model against the settling run, loop bench |
| logic_bench | `logic.failures` | 0 | 0 | no corner | no corner | logic bench, model plant |
| logic_cases | `logic.cases` | at least 20 | 97 | no corner | no corner | logic bench |
| logic_reset | `logic.unknown_outputs` | 0 | 0 | no corner | no corner | logic bench in Icarus |
| flow_slack_slow | `flow.slack_slow_ns` | at least 0 ns | 0.2797 at the flow's slow corner (setup; hold 0.3381) | no corner | no corner | stock flow, flow bench |
| flow_slack_fast | `flow.slack_fast_ns` | at least 0 ns | 0.1290 at the flow's fast corner (hold; setup 0.7821) | no corner | no corner | stock flow, flow bench |
| flow_routing | `flow.violations` | 0 | 0 | no corner | no corner | stock flow, flow bench |
| supply_jitter_stretch | `psr.tie_pp_ps` | at most 15 ps pp (stretch) | 7.92 | 11.51 | 10.29 | extracted, psr bench (added error) |
| jitter_stretch | `model.jitter_rms_ps` | at most 10 ps rms (stretch) | 13.16 (estimate) | 16.43 (estimate) | 11.45 (estimate) | model estimate |

The psr figures leave the charge pump and window comparator off vctrl.

The drawn ring core alone is signed off by `signoff run signoff/ringcore.toml`
(SIGNOFF PASS in the same CI run): DRC in the kit's KLayout deck and Magic's
full rules, LVS (904 devices, 29 ports), and the row core_reach, the fastest
band at vh on the extracted core, at least 800 MHz at every corner: 1229.64,
967.79 and 1538.74 MHz at tt, ss and ff.

The project's own rows, on the `replica` bench (each corner with its crossing):

| Row | Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| replica_vbp | `replica.vbp_min_v` | at least 0.25 V | 0.471 | 0.279 | 0.467 | replica bench with the crossing (operating points; the stage tails read on the ring schematic beside the extracted core) |
| replica_error | `replica.replica_error_max_mv` | at most 20 mV | 2.16 | 4.74 | 2.40 | replica bench with the crossing (operating points; the stage tails read on the ring schematic beside the extracted core) |
| replica_sink_margin | `replica.sink_margin_min_mv` | at least 50 mV | 133.9 | 89.6 | 68.3 | replica bench with the crossing (operating points; the stage tails read on the ring schematic beside the extracted core) |

Sign-off ends in SIGNOFF OPEN: the one row that fails (jitter at ss, a model
estimate) is on
`signoff/pending` with its best figure and the attempts made.
[doc/design_review.rst](doc/design_review.rst) gives the reviews of the plan,
of the first transistor loop, of the design at three corners, of the ring
core before drawing and of the logic's sequences, and [doc/failures.rst](doc/failures.rst) the
design failures.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit per block, and `scivane.spice`, the analog top |
| `rtl/` | `scivane_ctrl` and its modules in SystemVerilog |
| `layout/` | the ring core's Magic scripts, which place the kit's device generators and wire them, and the layout picture's generator |
| `benches/` | ngspice testbenches of each block, the osc, psr, duty, model and loop benches, the logic bench's driver, the d_cosim wrapper (`benches/cosim/`) |
| `scivane/` | measurement code, the loop parameters and tuning law, the linear and event-driven phase-domain models, the noise estimate, the co-simulation driver |
| `flow/` | the stock OpenROAD flow's config, SDC and hooks for `scivane_ctrl`, and `run.sh` |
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
| `make flow` | `scivane_ctrl` through the stock OpenROAD flow on sky130hd (`flow/`), into `build/flow` |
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
