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
1.89 V -40 C with both low). Transistor figures are from the schematic
(junction areas and estimated wire loads; nothing is extracted yet), model
figures from the phase-domain model with block parameters measured at the same
corner. Every figure comes from the sign-off run `signoff run
signoff/scivane.toml` named in the [datasheet](doc/datasheet.rst), which gives
each block's figures and runs. Jitter is an estimate from .noise and
impulse-sensitivity runs, not a measurement.

RESULTS_TABLE

The sign-off run ends in SIGNOFF OPEN: every row that fails is on
`signoff/pending` with its best figure and the attempts made.
[doc/design_review.rst](doc/design_review.rst) gives the review of the plan
and of the first transistor loop, and [doc/failures.rst](doc/failures.rst) the
design failures. The ring core is not drawn yet, so no figure here is from an
extracted layout.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit per block, and `scivane.spice`, the analog top |
| `rtl/` | `scivane_ctrl` and its modules in SystemVerilog |
| `benches/` | ngspice testbenches of each block, the osc, psr, duty, model and loop benches, the logic bench's driver, the d_cosim wrapper (`benches/cosim/`) |
| `scivane/` | measurement code, the loop parameters and tuning law, the linear and event-driven phase-domain models, the noise estimate, the co-simulation driver |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `sweeps/` | a configuration of sweeps and crossing corners outside sign-off |
| `tests/` | unit tests, the cocotb logic bench (`tests/logic/`), planted faults (`tests/faults/`), test inputs (`tests/cases/`) |
| `doc/` | datasheet, design review, design failures and plots |

## Use

The project needs ngspice 45 (with its ivlng co-simulation library), Icarus
Verilog 13, Yosys, Python 3.11, the SKY130 kit under `$PDK_ROOT` (`sky130A`)
and `signoff`, the sign-off command installed on the design machines. The
Python packages (NumPy, SciPy, Matplotlib, cocotb, pytest) are pinned in
`requirements.txt`. Only a run whose last line reads `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means every failure is on `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the pinned Python packages, then runs the closed transistor loop at the typical corner and prints its figures |
| `make check` | the test command: runs the unit tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make test` | the unit tests alone (`python3 -m pytest -q`) |
| `make benches` | every block testbench at the typical corner (`CORNER=ss` for another) |
| `make logic` | the logic bench around the event-driven model |
| `make cosim-check` | the d_cosim wrapper of the logic in a small ngspice deck |
| `make tuning` | ring-core tuning curves of all 32 bands (`doc/tuning.png`), outside sign-off |
| `make -j8 crossings` | each block bench at the crossings of the specification's ranges, outside sign-off |
| `make behave` | the behavioural loop and its linear AC deck |
| `make plots` | the lock transient and phase-noise plots from the tt loop and model runs |

CI (`.ci/run`) checks the tools, installs the pinned packages and calls
`make check`.
