# Design-review findings and what covers them

Every finding of the plan's design review (`../shared/design-review.md`)
with the test or run in this project that shows the fault absent, and its
status: **covered** (the test or run exists and passes in CI), or **open**
(its part is not built yet; the part stands in `signoff/pending`). The
second review's cases are in `doc/design_review.rst`.

| id | finding | test or run that covers it | status |
|---|---|---|---|
| O1, L1, B2 | Trim DAC corrects one sign only | trim bench with forced offsets of +10 and -10 mV; pair-halved fault with each device halved | open: no DAC, trim bench or channel (`todo:primitive:current_dac`, `escra:spec:bias_error*`) |
| O2, L2, B2 | The search leaves up to a whole LSB | case with an offset of (k + 0.9) LSB; trim bench at ss_hot printing err(c) and err(c+1) | open: no trim search (`todo:study:trim_calibration`) |
| B2 | LSB planned from a gm the kit's HV PMOS does not reach; offset sigma 2.5 mV | the input pair is sized for the pair's share of the 2.5 mV with the kit's A_VT (4.5 mV um, per device): `pair_offset_sigma` row in `signoff/escra.toml` (30 samples, every corner, sigma 1.5 mV max; 0.931 mV worst) and the Pelgrom comparisons in `make test` (30 samples a corner, and 300 at tt: 1.111 mV against 1.129 mV; `docs/ota_inpair.md`); the 32-code LSB sweep waits for the DAC | open in part: the pair's share is covered; the LSB sweep is not built (`todo:primitive:current_dac`) |
| O3 | Sign of vbias | one bench figure against a hand calculation with a known forced offset, both signs | open: no channel bench; the pair bench's own sign is held by `tests/test_views.py::test_bench_reads_forced_offset` (forced +5 and -5 mV) |
| O4, L4, B1 | Bus and reset charge missing from the current budget | power bench at 5 corners, bus preset to the far end, mean current per phase | open: no channel (`escra:spec:channel_current*`) |
| O5 | Injection loop uncompensated | `loop` bench (Tian probe) at 5 corners; iph step transient | open: no channel |
| L3, O-minor | Injection bench reads about 1 for any design | figure against g_in rd/(1 + g_in rd), plain-DI case reading about 0.72 | open: no channel (`escra:spec:injection_efficiency*`) |
| L5 | Sample switch shares charge with the last frame | `hold` bench: two frames, high then low | open: no channel |
| B3 | CI time | `.ci/run` prints its time: on a clean clone of e738bd3 with an empty HOME, 87 s on 8 cores and 134 s under `taskset -c 0,1` (in the 8-core run's build/signoff/escra/report.json: drc 5.5 s, spec 7.3 s for 150 samples, faults 3.9 s; a development run of the 300-sample `signoff sim` took 10.6 s on 8 cores) | open in part: timed for the pair only; the trim searches, which carry the budget, are not built |
| B4 | Detector resistor noise exceeds the noise row | noise bench at tt and ss_hot with rd noisy and noiseless | open: no channel (`todo:stretch:output_noise`) |
| B5 | Dark spread target needs a finer trim | dark bench, 16 samples, sigma and MAD/sigma | open: no channel (`todo:stretch:dark_spread`) |
| L-minor | A/B swap patch could stay centred | `tests/faults/centroid_ab_swap.patch` swaps one adjacent pair (ABBA to BABA in the first row); signoff's faults check runs it and `make check` fails with `FAIL centroid ota_inpair`; `tests/test_checks.py` also fails ABBA to BABA and passes BAAB | covered |
| L-minor | MSB deletion passes a monotonicity test | the DAC step row (every step at least half an LSB) | open: no DAC (`todo:fault:dac_msb_deleted`) |
| O-minor | xschem writes no .subckt for a cell | `make` netlists every cell with `--tcl 'set top_is_subckt 1'` and stops when the netlist has no `.subckt CELL` line; signoff's lvs matches `ota_inpair` against that netlist | covered |
