# bdi_channel: the readout channel

The channel reads one photodiode of a linear array by buffered direct
injection. The OTA holds the detector's cathode (`in`) at `vref` through
`M_inj`, whose drain carries the photocurrent onto the integration node
`int`. `C_int` and `C_hold` integrate it together while the track-and-hold
gate is closed, and the follower puts the held level on the column bus when
the channel is selected. The channel is drawn in xschem from the cells only
(`schematics/bdi_channel.sch`, symbol `schematics/bdi_channel.sym`), and
`make` netlists it to `build/spice/bdi_channel.spice`. It has no layout yet,
so signoff holds its rows on the schematic (the item `ROW/schematic`), and
the extracted item of each row waits in `signoff/pending`. Each channel's
5-bit trim code is found by the calibration code (`escra/calibration.py`),
which sets the detector bias within the specification's ±1 mV at the
temperature and supply at which the code was found.

```
 vdet (detector anode) ── iph, rd, cd ── in ── m_inj ── int ──┬── c_int (1 pF)
                                          │       │           ├── sw_rst ── vrst
                     vref ── ota (+)      │      og ── c_comp ├── sw_thn ∥ sw_thp ── hold ──┬── c_hold (0.5 pF)
                              ota (−) ────┘       │ (2.5 pF)  │                           └── m_fol ── fo ── sw_sel ── bus
                              ota out ────────────┘                                          │               │
                              ota fbias ──────────────────────────────────────────────────── m_fsink       sw_pch ── vss
```

## Ports

| port | direction | what it is |
|---|---|---|
| `in` | inout | the detector's cathode |
| `vref` | in | `vdet - vbias`, 25 mV above the detector's anode |
| `vrst` | inout | reset level of `int` and `hold`, 2.8 V |
| `rst`, `rstb` | in | reset clock and its complement (`sw_rst` closes while `rst` is high) |
| `th`, `thb` | in | track clock and its complement (the gate tracks while `th` is high) |
| `sel` | in | select: puts the follower on the bus |
| `selb` | in | complement of `sel`; no device of this release uses it |
| `pch` | in | precharge: pulls the bus to vss |
| `d0` ... `d4`, `d0b` ... `d4b` | in | trim code and its complement; code 16 is mid-scale |
| `ibias` | in | 0.25 uA, sunk by the OTA's sink reference |
| `bus` | out | column bus (2 pF in the benches) |
| `vdd`, `vss` | inout | supplies, 3.0 to 3.6 V |

Every clock swings from vss to vdd. Every current of the channel is a ratio
of `ibias` (`doc/ota.md`).

## The frame

A frame integrates for θ = 10 us with the gate tracking, so the held level
has no memory of the frame before, and `C_hold` adds to `C_int`. Reset then
holds `C_int` at `vrst` from the end of integration until the next one
starts, because a floating `int` would be drained to `in` by `M_inj` within
about 7 us and the OTA would wind up into the next frame (second review, case
R2.1). The recharge of `C_int` has a phase of its own, so it never falls into
a select slot (finding C2). In the slot, `pch` pulls the bus to vss, and after
a gap `sel` connects the follower. Before the next integration the gate
closes again with reset still closed, so `C_hold` starts from `vrst` too
(finding L5).

Every clock edge takes 5 ns, and every gap between two edges is 50 ns.

| phase | length | clocks high | charge it carries (budget) |
|---|---|---|---|
| integrate | θ = 10 us, from `rst` falling to `th` falling | `th` | none from the supplies: `C_int + C_hold` discharge into `M_inj` |
| recharge | 3.055 us, from `th` falling to `pch` rising | `rst` (from 55 ns after `th` falls) | `C_int` back to `vrst`: 1 pF × 1.06 V at iph and up to 1.95 V at the top of the swing, and the detector's current (62.5 nA plus iph) from `vrst` |
| select slot | 4 us, from `pch` rising to `th` rising | `rst`; `pch` for 200 ns; after a 55 ns gap, `sel` until 55 ns before the slot ends | the bus from vss to the held level: 2 pF × up to 1.5 V (dark), and the detector's current from `vrst` |
| wait (a tile's other slots) | 4 us each | `rst` | the detector's current from `vrst` |
| preset | 2 us, from `th` rising to `rst` falling | `rst`, `th` | `C_hold` back to `vrst`: 0.5 pF × up to 1.95 V, and the detector's current from `vrst` |

No two clocks overlap at an edge where charge could pass between the held
level and another node. The gate opens 55 ns before reset closes, `pch` falls
55 ns before `sel` rises, and `sel` falls 55 ns before the gate closes again
(finding C3 and the clock-overlap finding). The preset is the only phase with
two switches closed on `int`, and both hold it at `vrst`.

One channel's frame lasts 19.055 us. In a tile of 16 channels the other 15
slots are wait phases, so the frame lasts 79.055 us. The benches drive the
channel from `benches/frame.sch`, a bench-only subcircuit of pwl sources that
makes two frames and the integration of a third, and they find the phase
boundaries from the clock edges. The second frame's select slot lasts
`stretch` slots, a parameter of the frame's symbol that is 1 unless a bench
sets it. `frame.sch` is the one place that holds these times.

## Using it

The benches supply vdd, `vrst` at 2.8 V, `vref` at `vdet - vbias` with
`vdet` at 0.5 V, 0.25 uA into `ibias` from vdd, and code 16. The detector is
the specification's model (iph, rd and cd from `in` to `vdet`), and the bus
carries cbus to ground. The top of the swing is the multiple of iph
(`k_top`) that takes `int` 1.55 V below its dark level. The `integ`, `power`
and `bus` benches each find it from their own dark pass and a pass at 1 iph:
2.374 at tt, 2.606 at ss_hot and 2.142 at ff_cold, because it follows
`C_int + C_hold` over the capacitor corners. The lowest usable `int` level is
set by the follower and its sink, not by `M_inj` (second review, case R2.2).

## Benches

Every channel bench holds the channel in its frame with the detector model
and reads `iph`, `rd`, `cd`, `vbias`, `theta` and `cbus` from signoff.

| bench | row | what it does |
|---|---|---|
| `inject` | `injection_efficiency` | The photocurrent is held steady. A 0 V source between the detector and `in` measures the current into `M_inj`, the only path into `in`. Its integral over the window (from `rst` falling to `th` falling), lit minus dark, over iph·θ is the efficiency. An ac run gives the loop's conductance at `in` for the hand figure. |
| `plain` | none | `M_inj` alone on the detector, with its drain at 1.6 V and its gate fixed where the dark bias is vbias (62.5 nA through rd). It prints the plain direct-injection efficiency from two operating points. |
| `integ` | `integrator_swing`, `integrator_nonlinearity` | From a dark pass and a 1 iph pass it finds the top of the swing, the multiple of iph (`k_top`) that takes `int` 1.55 V below its dark level. It then sweeps seven equal steps from dark to the top and reads `int` 10 ns before `th` falls against the injected charge. The nonlinearity is the largest deviation from the line through the end points, over the swing. |
| `power` | `channel_current` | The mean of the vdd and `vrst` currents over each phase, dark, at 1 iph and at the swing's top, at 3.3 V, with the bus started at 1.6 V, above the dark level. Every phase's mean is printed and judged. `ibias` hangs from vdd, so its 0.25 uA is counted. The clock drivers' gate charge is not. |
| `bus` | `bus_settling` | The bus starts at 1.8 V, above the dark level at every corner, as the channel before left it. `pch` pulls it to vss and `sel` connects the follower. The figure runs from the 50 % point of `sel`'s rising edge until the bus stays within 1 mV of its level 10 ns before `sel` falls, in the dark, at 1 iph and at the swing's top. |
| `trim` | `bias_error`, `offset_sigma` (stretch) | The calibration code, run by signoff once per corner and mismatch sample (`command =`). It searches the code on the operating point and prints the offset before trim and the bias error over θ with the code it keeps (see Trim calibration below). |
| `dark` | `dark_spread` (stretch) | The same search, then one frame with iph = 0. It prints the bus 10 ns before `sel` falls, 16 samples at tt. |
| `hold` | `hold_memory` (stretch) | Two frames back to back, with the photocurrent stepping as `sel` rises in the first slot: 1 iph then dark, and dark then the swing's top. It prints `hold` minus `int` 10 ns before `th` falls at the end of the second frame. |
| `frame` | `long_slot` (stretch) | Three integrations at 1 iph. The first frame's slot is 4 us and the second's 20 us (`stretch` = 5). It prints `int` at the end of the integration after the long slot, less the same after the short one. |
| `transfer` | `bus_nonlinearity` (stretch) | Nine frames from dark to the swing's top. It prints the largest distance of the settled bus from the end-point line against the injected charge, over the bus swing. |

The rows on the `hold`, `frame` and `transfer` benches are the project's own.
They are stretch rows until the channel is laid out, because signoff fails the
extracted item of every row on the channel while it has no layout, and the
pending list takes no row of the project's own. Signoff prints each of them
against the schematic.

## Results

The rows hold on the schematic at every corner. The figures below are from
`signoff sim signoff/escra.toml BENCH --corner C` on the schematic netlists,
at the commits named under each table.

| row | limit | tt | ss_hot | ff_cold | sf | fs | worst, margin |
|---|---|---|---|---|---|---|---|
| `injection_efficiency` | at least 0.98 | 0.99546 | 0.99418 | 0.99627 | 0.99549 | 0.99544 | 0.99418 at ss_hot, 0.0142 |
| `integrator_swing` | at least 1.5 V | 1.5495 | 1.5484 | 1.5500 | 1.5494 | 1.5496 | 1.5484 V at ss_hot, 48 mV |
| `integrator_nonlinearity` | at most 0.5 % | 0.0206 | 0.0211 | 0.0325 | 0.0179 | 0.0228 | 0.0325 % at ff_cold, 0.47 points |
| `channel_current` | at most 4.0 uA | 3.341 | 3.405 | 3.273 | 3.334 | 3.346 | 3.405 uA at ss_hot, 0.595 uA |
| `bus_settling` | at most 1000 ns | 356.1 | 501.4 | 281.6 | 359.3 | 352.2 | 501.4 ns at ss_hot, 499 ns |
| `bias_error` (30 samples) | within ±1.0 mV | −0.388 | +0.535 | +0.332 | −0.390 | −0.397 | +0.535 mV at ss_hot, 0.465 mV |

The stretch rows on the channel:

| row | limit | tt | ss_hot | ff_cold | sf | fs | worst |
|---|---|---|---|---|---|---|---|
| `offset_sigma` (30 samples) | sigma at most 2.5 mV | 1.357 | 1.397 | 1.314 | 1.350 | 1.364 | 1.357 mV at tt, the row's corner |
| `dark_spread` (16 samples) | sigma at most 5 mV | 2.742 | | | | | 2.742 mV at tt |
| `hold_memory` | within ±0.73 mV | 0.198 | 0.392 | 0.117 | 0.206 | 0.191 | 0.392 mV at ss_hot |
| `long_slot` | within ±0.18 mV | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 mV |
| `bus_nonlinearity` | at most 0.5 % | 0.809 | 0.922 | 0.739 | 0.832 | 0.788 | 0.922 % at ss_hot, missed |

Every figure of this table and of `bias_error` above is from the `signoff
run` of the `.ci/run` of 0b96877.

The inject figures are from 3479db8, the integ figures from b05124e, and
the power and bus figures from a30dd07. At every corner the dark pass gives the
longest bus settling, and the recharge at the top of the swing the largest
current.

### Injection

The loop holds `in` within 0.18 mV of its dark bias when lit (−24.663 mV
dark and −24.489 mV lit at tt), so nearly the whole photocurrent reaches
`int`. The loss that remains comes from the window itself. As `int` falls,
`M_inj`'s drain conductance makes `og` ramp, and at 1/θ the OTA acts as an
integrator, so `in` must sit a little lower for the ramp. The lit ramp is
steeper, and rd takes about 0.45 % of iph at tt. With `int` held, the
loop's conductance at `in` (252 mS dark, 620 mS lit at tt) would leave a loss
of about 6·10⁻⁶. `python -m escra.figures.inject channel` holds the loss
against 1/(1 + g_in·rd), with g_in the loop's dc conductance in series with
this ramp term, within 25 % at tt and ss_hot (ratios 0.989 and 0.961, commit
3479db8).

Plain direct injection, `M_inj` alone with its gate fixed, shows what the
loop buys. With the gate fixed, the lit source falls by U_T·ln(I_lit/I_dark),
because the source drives the device, and the efficiency is the root of
η = 1 − (U_T/(iph·rd))·ln(1 + iph·η/I_dark) with I_dark = 62.5 nA. The
`plain` bench reads 0.559 at tt and 0.483 at ss_hot, against large-signal
figures of 0.577 and 0.498 (`python -m escra.figures.inject plain`, within
0.03). The small-signal figure g_s·rd/(1 + g_s·rd), 0.715 and 0.655, does
not apply, and the comparison fails a bench that reads it. The bench reads
0.014 to 0.024 below the large-signal figure at every corner and crossing,
because `M_inj` is in moderate inversion at 62.5 to 162.5 nA.

| corner | plain efficiency | large-signal | small-signal |
|---|---|---|---|
| tt | 0.5589 | 0.5771 | 0.7153 |
| ss_hot | 0.4826 | 0.4976 | 0.6545 |
| ff_cold | 0.6220 | 0.6442 | 0.7639 |
| sf | 0.5585 | 0.5771 | 0.7153 |
| fs | 0.5592 | 0.5771 | 0.7153 |

### Integrator

`C_int` and `C_hold` integrate together, and the slope of `int` against the
injected charge is 0.656 V/pC at tt (1.524 pF). It follows the capacitor
corner, from 0.598 V/pC at cap wcs to 0.727 V/pC at cap bcs, so the top of
the swing moves from 2.14 iph (ff_cold) to 2.61 iph (ss_hot).
`python -m escra.figures.integ slope` holds the slope within 5 % of
1/(C_int + C_hold) from the caps bench (0.65483 V/pC, ratio 1.0018 at tt).
The caps bench reads the extracted arrays with their wiring, while the
channel is on its schematic. Against the schematic's arrays (the caps bench
with `--schematic`, run once outside CI) the ratio is 0.984: the switches,
`M_inj`'s drain and the follower's gate add about 24 fF (1.6 %), so the close
agreement at tt is partly coincidence. An ac run at tt on a copy of the deck,
also outside CI, showed the capacitance on `int` changing by 0.23 % over the
swing. That change bows the line by about 0.03 %, against 0.021 % measured.

| corner | top (× iph) | dark level | lowest `int` | `M_inj` V_DS − V_DSAT at the lowest level |
|---|---|---|---|---|
| tt | 2.374 | 2.395 V | 0.845 V | 0.211 V |
| ss_hot | 2.606 | 2.433 V | 0.884 V | 0.217 V |
| ff_cold | 2.142 | 2.350 V | 0.800 V | 0.189 V |
| sf | 2.374 | 2.395 V | 0.846 V | 0.211 V |
| fs | 2.374 | 2.395 V | 0.845 V | 0.212 V |

Note that the lowest `int` level lies below 0.88 V, where the follower rows
are taken, at every corner but ss_hot. The transfer row (bus against charge)
must reach that far.

### Supply current per phase

While the channel integrates it draws about 2.42 uA from vdd at 3.3 V: the
OTA with its bias and the 0.25 uA of `ibias` take 1.43 uA (row `ota_idd`),
and the follower's sink 0.98 uA. Each other phase adds the charge it moves
over its length, as the frame's table budgets it. The table gives the largest
mean of each phase over the three levels (a30dd07, 3.3 V).

| corner | integrate | recharge | select slot | preset |
|---|---|---|---|---|
| tt | 2.415 | 3.341 | 3.196 | 3.261 |
| ss_hot | 2.395 | 3.405 | 3.205 | 3.297 |
| ff_cold | 2.437 | 3.273 | 3.212 | 3.226 |
| sf | 2.412 | 3.334 | 3.184 | 3.258 |
| fs | 2.418 | 3.346 | 3.214 | 3.264 |

`python -m escra.figures.power compare` holds each phase's mean, less the
static current, against the charge the phase carries over its length:
C_int·(vrst − `int` at the end of integration) plus the detector's current
from `vrst` in the recharge, cbus times the bus level in the slot, and
C_hold·(vrst − held level) in the preset, with C_int and C_hold from the caps
bench. `make test` runs it at every corner within 20 %. At tt:

| level | recharge | select slot | preset |
|---|---|---|---|
| dark | 0.1919 / 0.1980 uA (0.969) | 0.7787 / 0.7878 uA (0.988) | 0.1733 / 0.1654 uA (1.047) |
| 1 iph | 0.4999 / 0.5181 uA (0.965) | 0.6079 / 0.6174 uA (0.985) | 0.4547 / 0.4321 uA (1.052) |
| top (2.374 iph) | 0.9230 / 0.9576 uA (0.964) | 0.3758 / 0.3951 uA (0.951) | 0.8432 / 0.7985 uA (1.056) |

Each cell gives the phase's mean less the static current (2.4177 uA), the
hand figure, and their ratio, from the `.ci/run` of 80661ac. The
integrate phase reads within 0.5 % of the static current at every level.

The preset reads about 5 % above its hand figure, because the hand sum leaves
out the follower's source node and the junctions on `hold`.

Precharge and select must not overlap (finding C3). The fault
`pch_sel_overlap` raises `sel` 50 ns before `pch` falls, and the follower
then drives vss through both switches. The dark slot draws 8.43 uA at tt and
6.81 to 10.18 uA over the corners (about 21 pC more at tt), so
`channel_current` fails, and signoff's faults check holds that it does.

### Bus settling

When `sel` rises, the follower lifts the bus from vss. The rise starts as a
slew, limited by the follower's own V_GS and by `sw_sel`'s on-resistance,
and ends as a tail with the time constant cbus·(1/g_s + R_sel), where g_s is
the follower's source conductance at the sink's 1 uA (27.97 uS at tt in the
dark). The follower is driven at its source, so in weak inversion g_s is
I/U_T, not I/(n·U_T). `python -m escra.figures.bus` computes the settling
time from those figures, taken from `tests/cases/bus_follower.sp` at the
bench's dark level, and holds it within 25 % of the bench at tt: 319.1 ns
against 356.1 ns (ratio 1.116). The hand figure leaves out the capacitance of
`fo` and the kick onto `hold` at `sel`'s edge (about 44 mV at tt), so it reads
fast. The drift over the last microsecond before `sel` falls is at most
0.028 mV, and `pch` leaves the bus within 1.5 mV of vss.

| corner | dark | 1 iph | top of the swing | dark level of the bus |
|---|---|---|---|---|
| tt | 356.1 ns | 342.1 ns | 328.6 ns | 1.455 V |
| ss_hot | 501.4 ns | 470.4 ns | 443.7 ns | 1.501 V |
| ff_cold | 281.6 ns | 272.8 ns | 264.1 ns | 1.432 V |
| sf | 359.3 ns | 345.0 ns | 333.4 ns | 1.432 V |
| fs | 352.2 ns | 339.1 ns | 322.8 ns | 1.479 V |

### Trim calibration

The bias error is the OTA's input offset, so each channel has its own code.
`python -m escra.calibration trim` finds it on one mismatch sample, in one
ngspice process driven line by line, so the sample keeps its mismatch while
the code changes (`alter` on the code sources, no reset). The channel sits in
its frame's preset with the detector at iph.

1. A first process finds the operating point from scratch, with gmin
   stepping, and its node voltages become nodesets. From them every later
   operating point converges in about 50 iterations instead of 1,500, and the
   bias agrees with the run from scratch within 1 uV.
2. Five successive-approximation steps set the bits from the MSB down. A bit
   stays set while the bias error at the operating point stays at or below
   zero, because the bias rises with the code (about 0.5 mV a code at tt).
3. The last code and the one above it bracket the target. The search keeps
   the one with the smaller error at the operating point (finding O2), and
   the mean of codes 15 and 16 is the offset before trim.
4. The bias drifts up by 0.22 to 0.40 mV over θ, as `int` falls and `M_inj`'s
   drain conductance makes `og` ramp. One transient over θ at the kept code
   measures the bias from `rst` falling to `th` falling. Where that drift says
   that the other code of the pair could stay nearer the target, that code's
   window is run as well, and the code whose worst error over θ is smaller is
   kept. About a third of the samples take the second window.
5. The run prints `offset_pre_mv`, `code`, `error_op_mv` and `bias_error_mv`,
   the worst bias over θ minus −25 mV, taken as `V(vdet) - V(in)`. It writes
   its row of the trim table, `trim_table.csv`, in its run folder.

A search fails its sample when the last pair does not bracket the target, or
when it ends at code 0 or 31 with more than half a step left. A failed sample
still runs its window and prints its figure. Where that figure lies outside
the row's limits the row fails on it, and otherwise the run ends in error, so
the row fails either way and no sample is dropped.

`python -m escra.calibration summary` (step `trim_summary` of `make test`)
gathers the 150 rows into `build/trim/trim_table.csv` and prints the summary
below. It fails a corner that lacks a sample, a failed search, or a sigma
before trim more than 1.5 times off the LSB table's population figure
(`doc/trim_dac.md`). The 30-sample sigma reads 0.86 to 0.89 of the
population figure, as the pair's 30-sample sigma does. From the `.ci/run` of
0b96877:

| corner | codes used | worst bias error over θ | worst at the operating point | sigma before trim | population sigma | drift over θ |
|---|---|---|---|---|---|---|
| tt | 8 to 18 (11 codes) | −0.388 mV (sample 13) | 0.388 mV | 1.357 mV | 1.559 mV | 0.27 to 0.31 mV |
| ss_hot | 10 to 17 (8 codes) | +0.535 mV (sample 21) | 0.530 mV | 1.397 mV | 1.634 mV | 0.36 to 0.40 mV |
| ff_cold | 6 to 19 (11 codes) | +0.332 mV (sample 26) | 0.314 mV | 1.314 mV | 1.484 mV | 0.22 to 0.26 mV |
| sf | 8 to 18 (11 codes) | −0.390 mV (sample 13) | 0.390 mV | 1.350 mV | 1.549 mV | 0.27 to 0.31 mV |
| fs | 8 to 18 (11 codes) | −0.397 mV (sample 1) | 0.397 mV | 1.364 mV | 1.568 mV | 0.27 to 0.32 mV |

The drift is six to eight times the 0.05 mV that the LSB table's residual
budget assumed. With the measured drift the budget at ss_hot is about
0.94 mV, over its own 0.8 mV but within the row's 1.0 mV, and the 30 samples
reach 0.535 mV because the second window takes the drift into account.
Before that step the worst was 0.708 mV at ss_hot (`signoff sim`, outside
CI).

A code is known to hold the row only at the temperature and supply at which
it was found. The DAC's current is a fixed ratio of `ibias`, while the
pair's gm/Id falls as the temperature rises (23.75 /V at tt, 17.29 /V at
ss_hot), so the LSB in millivolts grows from 0.497 mV to 0.692 mV (the LSB
table in `doc/trim_dac.md`, `.ci/run` of 149ea5f). The pair's threshold
offset does not grow with it, so a code found at tt and kept at ss_hot
overcorrects by up to 0.195 mV for each step it lies from mid-scale. A code
found at 27 °C and 3.3 V and kept at 125 °C and 3.0 V fails ±1 mV on slow
samples with a large offset. Find the code under the conditions of use. The
trim bench searches it anew at every corner, and its figures hold only for
codes found there.

`tests/test_calibration.py` holds the search to its cases: an offset of
(k + 0.9) and (k + 0.1) steps for every k ends at the nearer code, a case
0.4 steps inside and 0.6 steps past each range end, a DAC that folds back,
and missing, garbled or questioning ngspice output. On the channel, with the
nominal models and `vref` moved by a known amount (`tests/cases/trim_forced.toml`):

| case | corner | code | offset before trim | bias error over θ | verdict |
|---|---|---|---|---|---|
| `vref` +10 mV | ss_hot | 29 (the LSB table predicts 30) | −10.01 mV | −0.454 mV | pass |
| `vref` −10 mV | ss_hot | 1 (predicted 1) | +9.99 mV | −0.282 mV | pass |
| `vref` +7.95 mV | tt | 31 | −7.96 mV | +0.212 mV | pass, inside the range |
| `vref` +8.25 mV | tt | 31 | −8.26 mV | −0.387 mV | fails: range end, the run ends in error |
| `vref` −7.95 mV | tt | 0 | +7.94 mV | +0.359 mV | pass, inside the range |
| `vref` −8.25 mV | tt | 0 | +8.24 mV | +0.657 mV | fails: range end, the run ends in error |

A higher `vref` pulls the bias negative and ends at a higher code, so both
signs are held (finding O3). At +10 mV the search brackets the target between
codes 29 and 30, and the window keeps 29, whose bias stays nearer over θ
(+0.258 mV at the operating point for code 30 drifts to +0.647 mV). The
figures are from `signoff sim tests/cases/trim_forced.toml` at 149ea5f, and
the test allows one code either side of the prediction.

The planted fault `input_pair_halved` draws the pair's four A units at 4 um
instead of 8 um, in the layout and the schematic. Every one of the 150
samples then ends at code 31 with its offset before trim at −18 to −42 mV,
and its bias error over θ reads −11.7 mV (ff_cold) to −31.5 mV (ss_hot), so
`bias_error` fails and signoff's faults check holds that it does (`.ci/run`
of 0b96877).

### Dark spread

The `dark` bench trims each sample as above, then runs one dark frame and
reads the bus 10 ns before `sel` falls. Over 16 samples at tt the dark level
is 1446.64 mV with a sigma of 2.742 mV, against the stretch row's 5 mV. Each
mV of bias error moves the dark level by θ/(rd·C) ≈ 17 mV on `int`, and the
follower passes about 0.81 of it, so the trim residual (sigma 0.15 to 0.2 mV
at tt) accounts for most of the spread. The follower's own mismatch adds the
rest.

`python -m escra.figures.normality` (step `dark_normality`) reads the 16
levels and prints sigma (over n − 1), the mean absolute deviation Θ about the
mean, and Θ/σ. A normal population gives Θ/σ = √(2/π) = 0.798 ("A study of
the characteristics of a semiconductor photodetector matrix", §2 and §4). A
set passes when its ratio lies in the central 95 % of the ratio over 20,000
normal sets of the same size, drawn with a fixed seed: 0.683 to 0.871 for 16
values. The paper's sets hold 68 to 106 values, so they scatter less. The
test catches clusters and outliers, but it cannot tell a uniform spread from
a normal one.

| set | N | Θ/σ, σ over N | Θ/σ, σ over N − 1 | verdict |
|---|---|---|---|---|
| paper, Table 1, sample 85 | 90 | 0.833 | 0.838 | |
| paper, Table 1, sample 30 | 68 | 0.823 | 0.829 | |
| paper, Table 1, sample 62 | 79 | 0.801 | 0.806 | |
| paper, Table 1, sample 94 | 90 | 0.747 | 0.751 | |
| paper, Table 2, −3 V to −15 V | 70 to 106 | 0.642, 0.832, 0.801, 0.821, 0.804, 0.821 | | |
| the dark bench, tt | 16 | 0.757 | 0.733 | pass |
| normal quantiles at (i − 0.5)/16 | 16 | 0.815 | 0.789 | pass |
| two values, 8 and 8 | 16 | 1.000 | 0.968 | fail |
| quantiles with the top at 10 σ | 16 | 0.538 | 0.521 | fail |
| uniform quantiles | 16 | 0.868 | 0.840 | pass |

The dark bench's line is from the `.ci/run` of 0b96877, and the test sets'
lines are from `tests/test_normality.py`.

### Hold memory

The gate tracks `int` through integration. At the end of integration `hold`
therefore sits above `int` only by the gate's lag, which is the detector
current times R_on·C_hold/(C_int + C_hold). The lag grows with the
photocurrent, so it is a gain error that every frame shares. It is largest at
the top of the swing at ss_hot, where it reaches 0.392 mV. The row allows
half an LSB of a 10-bit readout of the 1.5 V swing. A hold that sampled `int`
without tracking would keep C_hold/(C_int + C_hold) of the last frame's step,
which is 517.5 mV of the dark-to-top step at ss_hot (finding L5).
`python -m escra.figures.hold` holds the measured memory under 1 % of that
share at every corner, using the capacitors of the caps bench. The measured
memory is 2.3·10⁻⁴ to 1.1·10⁻³ of it. As the gate opens, the held level moves
by −0.17 to −0.22 mV in the dark and by +0.21 to +0.44 mV at the top.

| corner | `k_top` | memory, dark after 1 iph | memory, top after dark | first frame, 1 iph and dark | kick, dark and top | `history_mv` |
|---|---|---|---|---|---|---|
| tt | 2.3738 | 0.164 mV | 0.198 mV | 0.186, 0.164 mV | −0.212, +0.283 mV | +0.043 mV |
| ss_hot | 2.6076 | 0.212 mV | 0.392 mV | 0.547, 0.212 mV | −0.223, +0.215 mV | −0.319 mV |
| ff_cold | 2.1418 | 0.062 mV | 0.117 mV | 0.091, 0.062 mV | −0.175, +0.442 mV | +0.023 mV |
| sf | 2.3738 | 0.151 mV | 0.206 mV | 0.194, 0.151 mV | −0.222, +0.284 mV | +0.035 mV |
| fs | 2.3738 | 0.176 mV | 0.191 mV | 0.178, 0.175 mV | −0.206, +0.306 mV | +0.025 mV |

`history_mv` is the held dark level after a frame at 1 iph less that of a
first dark frame. At ss_hot it reads −0.319 mV, because `in` still sits
0.25 mV above its settled level when the next integration starts: after a
change of photocurrent the injection loop settles slowly. No row judges it.
The kick and history figures move by about 0.04 mV with the transient's step
(5 ns against 10 or 20 ns), so the bench keeps its 5 ns step.

### Long select slot

Reset holds `C_int` at `vrst` through the recharge and every slot. The
integration after a 20 us slot therefore ends where the one after a 4 us slot
ends, within the 1 uV to which the bench reads a level, at every corner. The
first integration, which starts from the operating point, ends within 10 uV
of the second. A copy with reset left open through the second frame's
recharge and slot was run once with `signoff sim` at ea78256: `int` then
drains into `in`, the OTA winds up, and the next integration ends 1281 mV
lower at tt (1377 mV at ss_hot, 1166 mV at ff_cold).

| corner | `int` after the 4 us slot | `long_slot_mv` | held level, same | after the 4 us slot less the first |
|---|---|---|---|---|
| tt | 1.741967 V | 0.000 mV | 0.000 mV | +0.007 mV |
| ss_hot | 1.837933 V | 0.000 mV | 0.000 mV | −0.002 mV |
| ff_cold | 1.626292 V | 0.000 mV | +0.001 mV | +0.010 mV |
| sf | 1.741961 V | 0.000 mV | +0.001 mV | +0.003 mV |
| fs | 1.741957 V | 0.000 mV | 0.000 mV | +0.001 mV |

### Bus transfer

The `transfer` bench sweeps the photocurrent over the integ bench's swing in
nine frames and reads the bus 10 ns before `sel` falls, after it has settled
in the select slot. Its figure is the largest distance of a bus level from the
end-point line against the injected charge, over the bus swing. The
project's row `bus_nonlinearity` holds it to 0.5 %, as for the integrator
alone, because the bus is what the column converter reads. The bench also
prints the integrator's share (`int` against the charge) and the follower's
(the bus against `hold`), and the same figure for each shortened sweep,
which gives the lowest usable `int` level.

The row is not met. The follower's body sits at vss, so its gain falls from
about 0.83 in the dark to about 0.78 at the top of the swing, and the bus
bows by 0.70 to 1.0 % of its swing. The integrator adds only 0.02 to 0.03 %.
A doubled sink (0.825 % at tt) or `vrst` at 3.0 V (0.699 %) does not mend it.
With the follower's body on its source in an isolated p-well the bow falls to
0.012 to 0.026 % at every corner and crossing, in a study on copies of the
run netlists that is not kept. That needs the kit's isolation box as a new
primitive, and it is not built. If you need 0.5 % with this follower, keep
`int` above the lowest usable level in the table.

| corner | bus nonlinearity | `int` nonlinearity | bus, dark to top | lowest usable `int` |
|---|---|---|---|---|
| tt | 0.809 % | 0.020 % | 1.455 to 0.197 V | 1.27 V |
| ss_hot | 0.922 % | 0.021 % | 1.501 to 0.264 V | 1.39 V |
| ff_cold | 0.740 % | 0.032 % | 1.432 to 0.160 V | 1.16 V |
| sf | 0.832 % | 0.020 % | 1.432 to 0.180 V | 1.29 V |
| fs | 0.788 % | 0.021 % | 1.479 to 0.216 V | 1.25 V |

The lowest usable level is interpolated between sweep points 0.19 V apart, and no step of `make test` computes it.
The bus slope against the charge at tt, 0.5323 V/pC, lies within 0.2 % of the
follower's mean gain over C_int + C_hold, 0.5314 V/pC
(`python -m escra.figures.transfer slope`, step `transfer_slope`). The bench
steps at 20 ns, which moves its figure by less than 0.001 points against a
5 ns step (0.80881 against 0.8087 % at tt).

## Crossings

Each bench was run once outside CI at the crossings of
`signoff/crossings.toml` (`signoff sim signoff/crossings.toml BENCH --corner
X`), on the schematic. `channel_current` is run at 3.3 V there too, as its
row asks.

| crossing | efficiency | swing | nonlinearity | current | bus settling |
|---|---|---|---|---|---|
| ss_cold (ss, -40 °C, 3.0 V) | 0.99619 | 1.5490 V | 0.0155 % | 3.310 uA | 305.0 ns |
| ff_hot (ff, 125 °C, 3.0 V) | 0.99422 | 1.5487 V | 0.0177 % | 3.346 uA | 478.9 ns |
| ff_hot_hv (ff, 125 °C, 3.6 V) | 0.99425 | 1.5494 V | 0.0163 % | 3.346 uA | 458.5 ns |
| ss_hot_bcs (ss, 125 °C, 3.0 V, bcs) | 0.99399 | 1.5489 V | 0.0169 % | 3.250 uA | 498.5 ns |
| ff_cold_wcs (ff, -40 °C, 3.6 V, wcs) | 0.99638 | 1.5497 V | 0.0241 % | 3.429 uA | 279.9 ns |

Every row holds at every crossing. The efficiency at the crossings comes from
5fe2daa, the swing and nonlinearity from b05124e, and the current and
settling from a30dd07. With the current row at 3.3 V, ff_hot_hv reads as ff_hot; at
3.6 V it reads 3.399 uA (db948d0, `--at vdd=3.6`, with the top at 2.5 iph).

The trim bench ran at the crossings with its 30 samples each (`signoff sim
signoff/crossings.toml trim --corner X` at 149ea5f), and the hold, frame and
transfer benches once each (ea78256 and ef7b38a). `bias_error` holds at every
crossing. `bus_nonlinearity` misses there as at the corners.

| crossing | bias error, worst of 30 | codes used | hold memory, dark and top | long slot | bus nonlinearity |
|---|---|---|---|---|---|
| ss_cold | +0.334 mV | 6 to 19 | 0.159, 0.181 mV | 0.000 mV | 0.810 % |
| ff_hot | +0.539 mV | 10 to 17 | 0.158, 0.298 mV | 0.000 mV | 0.883 % |
| ff_hot_hv | −0.547 mV | 10 to 17 | 0.109, 0.234 mV | 0.000 mV | 0.881 % |
| ss_hot_bcs | −0.540 mV | 10 to 17 | 0.224, 0.319 mV | 0.000 mV | 0.996 % |
| ff_cold_wcs | +0.325 mV | 6 to 19 | 0.071, 0.139 mV | +0.002 mV | 0.695 % |

## What is open

- The channel has no layout, so each row's extracted item waits in
  `signoff/pending`. The `channel_width` and `channel_height` rows are
  missed already, because the cells' LEF boxes take 15,621 um² at the
  transistor level against the outline's 12,500 um² (see Floorplan, LEF
  views of 5bfa45f). The cells must shrink first.
- The bus bows by 0.74 to 0.92 % over the swing against the 0.5 % of
  `bus_nonlinearity`, through the follower's body effect (case R2.2). The
  top of the swing also takes `int` to 0.80 to 0.88 V, and the held level
  with it, below the 0.88 V where the follower rows are taken at every corner
  but ss_hot.
- The rows on the hold, frame and transfer benches are stretch rows until the
  layout exists, so CI prints them but no regression of theirs fails it.
- The bias drifts by up to 0.40 mV over θ, against the 0.05 mV that the LSB
  table's budget assumes.
- After a change of photocurrent the injection loop settles slowly (the hold
  bench's `history_mv`, −0.319 mV at ss_hot). The efficiency row holds for
  steady light. A change of photocurrent across the whole swing just before
  an integration leaves that frame more than 2 % short (or long) at ss_hot,
  because the OTA slews `og` through `C_comp` while `in` moves off its bias.
  No row judges this image lag.
- `selb` is a pin of the plan that no device uses.

## Floorplan

The channel must fit 50 × 250 um. The sketch below places every cell built so
far at the size of its LEF at commit d878f62, in um from the channel's lower
left corner. The boxes were checked against the outline and against each
other with a short script, which is not kept.
Cells whose outer rings are of one kind abut, and their rings merge. A cell
with an ntap ring outside keeps 0.5 um from a ptap ring.

The transistors, with their wiring on Metal1 to Metal3, fill one level:

| cell | turned | x | y | width | height | x end | y end |
|---|---|---|---|---|---|---|---|
| `trim_dac` | no | 0.50 | 0.00 | 48.95 | 100.52 | 49.45 | 100.52 |
| `ota_nsink` | yes | 0.00 | 100.52 | 40.45 | 74.23 | 40.45 | 174.75 |
| `sw_sel` | yes | 41.00 | 100.52 | 8.30 | 11.18 | 49.30 | 111.70 |
| `sw_pch` | yes | 41.00 | 112.20 | 7.70 | 10.58 | 48.70 | 122.78 |
| `ota_pload` | yes | 0.00 | 174.75 | 18.67 | 66.65 | 18.67 | 241.40 |
| `ota_inpair` | yes | 19.20 | 174.75 | 30.67 | 24.05 | 49.87 | 198.80 |
| `m_fsink` | yes | 19.20 | 198.80 | 15.70 | 33.23 | 34.90 | 232.03 |
| `sw_thn` | no | 19.20 | 232.03 | 11.78 | 11.25 | 30.98 | 243.28 |
| `m_fol` | no | 35.40 | 198.80 | 13.43 | 16.30 | 48.83 | 215.10 |
| `m_inj` | no | 35.40 | 215.10 | 12.83 | 10.30 | 48.23 | 225.40 |
| `sw_rst` | no | 35.40 | 225.90 | 12.47 | 11.72 | 47.87 | 237.62 |
| `sw_thp` | no | 35.40 | 237.62 | 12.32 | 11.72 | 47.72 | 249.34 |

The capacitors stand on Metal5 and TopMetal1 over the DAC and the folding
sinks, in a column 42.87 um wide:

| cell | x | y | width | height |
|---|---|---|---|---|
| `c_int` | 0.00 | 0.00 | 42.87 | 61.91 |
| `c_comp` | 0.00 | 62.41 | 42.87 | 119.96 |
| `c_hold` | 0.00 | 182.87 | 42.87 | 42.56 |

```
 y 250 ┌──────────────────┬───────────────┬───────────────┐
       │                  │ sw_thn        │ sw_thp        │
       │  ota_pload       │               │ sw_rst        │
       │  (turned)        │ m_fsink       │ m_inj         │
       │  18.67 × 66.65   │ (turned)      │ m_fol         │
 y 199 │                  ├───────────────┴───────────────┤
       │                  │ ota_inpair (turned)           │
 y 175 ├──────────────────┴───────────────────┬───────────┤
       │                                      │ sw_sel    │
       │  ota_nsink (turned) 40.45 × 74.23    │ sw_pch    │
       │                                      │ wiring    │
 y 101 ├──────────────────────────────────────┴───────────┤
       │                                                  │
       │  trim_dac 48.95 × 100.52                         │
       │                                                  │
 y 0   └──────────────────────────────────────────────────┘
       x 0                                              x 50
       (c_int, c_comp and c_hold on Metal5 and TopMetal1 over y 0 to 225.4)
```

The transistor cells take 11,375 um² of the 12,500, which leaves 1,125 um²
(9 %) for wiring at that level. It lies in the strip beside the folding sinks
above the two bus switches (9.55 × 52 um), the corner above the load
(18.67 × 8.6 um), the space above the hold switch's NMOS half
(15.7 × 6.7 um), and the narrow margins between and beside the cells. Metal4 is free over the whole channel, and
Metal5 outside the capacitor column (x from 42.87 to 50). With `c_comp`
resized to 2.5 pF (20 units, `doc/ota.md`) the capacitors take 9,621 um² of
the upper level, and the column ends at y = 225.4 um.

The sketch has no room for the OTA's tail and bias cells, which are now built
(`doc/ota.md`). Their LEF sizes are `ota_tail` 47.55 × 45.27 um, `bias_ncas`
55.43 × 15.85 um, `bias_feed` 37.75 × 18.67 um, `m_tref` 39.23 × 7.43 um and
`m_fbias` 32.63 × 6.70 um, 4,246 um² in all, so the transistor level holds
15,621 um² against 12,500. `bias_ncas` is also wider than the channel and must
be turned. Before the channel is laid out, the cells must shrink: the lone
devices and switches can share one ring instead of nine, and the strap bundles
of the mirrors and the DAC take about a third of their cells (design review,
findings M4, D3 and A2).
