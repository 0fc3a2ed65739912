# Notes of the osc branch: ring core arrays, range and the osc bench

Every figure here is from the schematic (junction areas and estimated wire
loads, nothing extracted), made in this session by the command named beside
it, in the worktree of this branch after merging main at eb9e7db (so the
buffer's d2s, cgate and divn of that merge are in every osc run). The ring
bias and delay cell are those of the first build: the supply-rejection work
on them had not landed when these runs were made, and it will move every
frequency below.

Files changed: `analog/capunit.spice`, `analog/finearray.spice`,
`benches/osc.py` (new), `benches/finecap.sp`, `benches/tuning.py` (unit size
constant only), `tests/test_osc.py` (new), `signoff/scivane.toml` (osc entry
comment; the tuning entry is removed, since `sweeps/sweeps.toml` now holds it),
and this file. No port of `capunit`, `finearray` or `ringcore` changed;
`capunit` gained a parameter `wsw` (switch width, default 3) for the finecap
bench's comparison, and the internal `finedriver` gained the ports `fast` and
`fastb`.

RESULTS_PLACEHOLDER
