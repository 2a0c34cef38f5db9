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
the extracted item of each row waits in `signoff/pending`.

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
makes one frame and the start of the next, and they find the phase boundaries
from the clock edges. `frame.sch` is the one place that holds these times.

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
| `inject` | `injection_efficiency` | A 0 V source between the detector and `in` measures the current into `M_inj`, the only path into `in`. Its integral over the window (from `rst` falling to `th` falling), lit minus dark, over iph·θ is the efficiency. An ac run gives the loop's conductance at `in` for the hand figure. |
| `plain` | none | `M_inj` alone on the detector, with its drain at 1.6 V and its gate fixed where the dark bias is vbias (62.5 nA through rd). It prints the plain direct-injection efficiency from two operating points. |
| `integ` | `integrator_swing`, `integrator_nonlinearity` | From a dark pass and a 1 iph pass it finds the top of the swing, the multiple of iph (`k_top`) that takes `int` 1.55 V below its dark level. It then sweeps seven equal steps from dark to the top and reads `int` 10 ns before `th` falls against the injected charge. The nonlinearity is the largest deviation from the line through the end points, over the swing. |
| `power` | `channel_current` | The mean of the vdd and `vrst` currents over each phase, dark, at 1 iph and at the swing's top, at 3.3 V, with the bus started at 1.6 V, above the dark level. Every phase's mean is printed and judged. `ibias` hangs from vdd, so its 0.25 uA is counted. The clock drivers' gate charge is not. |
| `bus` | `bus_settling` | The bus starts at 1.8 V, above the dark level at every corner, as the channel before left it. `pch` pulls it to vss and `sel` connects the follower. The figure runs from the 50 % point of `sel`'s rising edge until the bus stays within 1 mV of its level 10 ns before `sel` falls, in the dark, at 1 iph and at the swing's top. |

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

## What is open

- The channel has no layout, so each row's extracted item waits in
  `signoff/pending`, and `channel_width` and `channel_height` are not
  measured.
- The top of the swing takes `int` to 0.80 to 0.88 V, and the held level
  with it, below the 0.88 V where the follower rows are taken at every corner
  but ss_hot. No row holds the bus against the charge yet (the transfer row
  of case R2.2), nor the frame after a long select slot (case R2.1), nor the
  two-frame `hold` bench (finding L5).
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
