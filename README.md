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

RESULTS_TABLE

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
