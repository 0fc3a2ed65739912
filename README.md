# Scivane clock generator

Scivane is a per-tile clock generator IP for SKY130. A charge-pump PLL around a
banded three-stage differential ring multiplies a 50 MHz reference by an even N
from 8 to 16 and delivers 400 to 800 MHz from one 1.8 V supply. The ring is
tuned three ways: a 5-bit binary MIM array selects one of 32 bands, a 12-unit
thermometer MIM array tracks drift, and the control voltage trims the tail
current within a band.

The tail current is I0 + (vctrl - vmid) / Rdeg, and the pump current is a fixed
mirror ratio of I0. The loop bandwidth is therefore a mirror ratio times the
ratio of two high-resistance poly resistors (R / Rdeg), and tracks neither N,
band, process, supply nor temperature.

```
 ref --+------------------------------------------------------------+
       |                                                            |
       v     up/dn          vctrl                   o1..o3          |
     [pfd] ------> [cp] ----+----> [ringbias] ---> [ringcore] --+   |
       ^                    |       vbn, vbp      ring, coarse  |   |
       |                  [lpf]                   5b, fine 12u  |   |
       |                    +----> [wcomp] --> hi, lo           |   |
       |                                                        v   v
     fb <-- [divn /4..8] <-- [div2] <--+-- ck -- [d2s] <-- o3p, o3n
                                       |
                                       +--> [cgate] --> clk_out
 [bias]: every current, vl, vmid, vh
```

The feedback is taken from the CMOS clock ahead of the clock gate, so gating
the output never opens the loop. The control logic (band search, drift
tracking, lock detection and registers) is not built yet; until it is, the
benches drive the band, fine and divider codes from sources through kit
inverters.

## Results

The table below gives the figures of this version. Schematic figures are from
transistor netlists with junction areas and estimated wire loads (nothing is
extracted yet); model figures are from the behavioural loop. The
[datasheet](doc/datasheet.rst) gives every block's figures and the runs that
made them, [doc/design_review.rst](doc/design_review.rst) the review of the
plan, and [doc/failures.rst](doc/failures.rst) the design failures.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| closed loop locked after a 1 ns step, N = 16 | 1 at tt, 1 at ff, 0 at ss | 1 | schematic, `signoff run signoff/scivane.toml` (bench `loop`) |
| reference spur at 800 MHz | -54.4 dBc at tt (-58.7 ss, -61.2 ff) | -32 dBc | schematic, same run |
| power at 800 MHz | 7.437 mW at tt | 12 mW | schematic, same run |
| settling to 50 ps after the step | 282.2 ns at tt | model agreement pending | schematic, same run |
| CPU time of the loop bench | 559 s at tt | 25 min | same run |
| lowest and highest band | 286.6 MHz at vl, 1415 MHz at vh, tt | 400, 800 MHz | schematic, `signoff sim signoff/scivane.toml tuning --corner tt` |
| smallest band overlap | 60.8 % at tt | 10 % | schematic, same run |
| replica loop bandwidth | 126 MHz, 70 deg at tt | 20 MHz, 60 deg | schematic, `signoff sim signoff/scivane.toml kvco_step --corner tt` |
| closed-loop bandwidth, peaking (Kvco +-15%) | 2.09 to 3.18 MHz, 1.08 dB | 1 to 4 MHz, 2 dB | model, `python3 benches/behave.py` |
| output duty at 400 and 800 MHz | 50.6 %, 51.4 % at tt, no mismatch | 45 to 55 % | schematic, `signoff sim signoff/scivane.toml cgate --corner tt` |

The sign-off run ends in SIGNOFF OPEN: every row that fails is on
`signoff/pending` with its reason. The rows met are `lock_typical`,
`ref_spur` and `power`. The logic, the phase-domain model, the supply,
duty and oscillator benches at every corner, the faults and the ring-core
layout are not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit per block, and `scivane.spice`, the analog top |
| `benches/` | ngspice testbenches of each block, the behavioural loop and the closed transistor loop (`loop.py`) |
| `scivane/` | measurement code (`measure.py`) and the linear phase-domain loop model (`linear.py`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the model; test inputs in `tests/cases/` |
| `doc/` | datasheet, design review, design failures and plots |

## Use

The project needs ngspice 45, Python 3.11, the SKY130 kit under `$PDK_ROOT`
(`sky130A`) and `signoff`, the sign-off command installed on the design
machines. Only a run whose last line reads `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every failure is on `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the pinned Python packages, then runs the closed transistor loop at the typical corner and prints its figures |
| `make check` | runs the tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make benches` | runs every block testbench at the typical corner (`CORNER=ss` for another) |
| `make tuning` | ring-core tuning curves of all 32 bands (`doc/tuning.png`) |
| `make behave` | the behavioural loop and its linear AC deck |

CI (`.ci/run`) installs the pinned packages and calls `make check`.
