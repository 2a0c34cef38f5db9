# The channel's capacitors, switches and lone devices

Every capacitor and transistor of the channel outside the OTA and the trim DAC
comes from two primitives. `caparray` draws `cap_cmim` unit arrays, and
`switch` draws one MOS device with its row dummies, its ring and, for a
sampling switch, a dummy of half its width. `make` builds each cell from its
description in `cells/`.

```
 in ── m_inj ── int ──┬── c_int (1 pF) ── vss          vrst ── sw_rst ── int
                      │                                 (half dummy on int)
                      └── sw_thn ∥ sw_thp ── hold ──┬── c_hold (0.5 pF) ── vss
                          (half dummies on hold)    │
 OTA out (og) ── c_comp (2.5 pF) ── vss             └── m_fol ── fo ── sw_sel ── bus
                                                                 │             │
                                                       fbias ── m_fsink      sw_pch ── vss
```

## Capacitor arrays

A unit is the kit's `cmim` PCell at 9.075 × 9.075 um, 125.0 fF from the kit's
1.5 fF/um² and 0.04 fF/um of perimeter. The bottom plates of an array form one
Metal5 sheet on `vss`, and the top plates of a column of units form one
TopMetal1 strip, so the signal sits on the top plate and the sheet shields it
from whatever lies below. A ring of dummy units, with both plates on `vss`,
surrounds the active units, and a row of TopVia1 above and below the array
ties the dummies' top plates to the sheet.

| cell | capacitor | top net | units | pattern | dummy units | size (um) | hand value (tt) |
|---|---|---|---|---|---|---|---|
| `c_int` | C_int | `int` | 8 | `AA/AA/AA/AA` | 16, a full ring | 42.87 × 61.91 | 0.99988 pF |
| `c_hold` | C_hold | `hold` | 4 | `AA/AA` | 12, a full ring | 42.87 × 42.56 | 0.49994 pF |
| `c_comp` | C_comp | `og` | 20 | `AA/AA/.../AA` (10 rows) | 28, a full ring | 42.87 × 119.96 | 2.4997 pF |

The arrays carry no ptap ring of their own. The floorplan places them on
Metal5 and TopMetal1 over the DAC and the folding sinks (`doc/bdi_channel.md`),
whose rings tie the substrate below. The primitive draws a ptap ring where a
description asks for one, and its tests build and check such an array.
Signoff's drc and lvs were run once outside CI on that test array
(`tests/cases/build/good_cap_shared.toml`: three capacitors in `ABCBA/ABCBA`,
two of them joined by bars, with a full dummy ring and a ptap ring) and on
the same array with two dummy rows a side and no ring, and both were clean.

Each capacitor has an array of its own. A trial array that shared C_int and
C_hold (pattern `ABA`, signoff's pex run once outside CI) extracted 6.9 fF
between the `int` and `hold` strips.
After hold opens, reset lifts `int` back to `vrst` (rule 1 of
`doc/bdi_channel.md`), and 6.9 fF against 0.5 pF would carry 1.4 % of that
step onto the held level. The full ring still fits the 50 um width, since two
active columns and two dummy columns take 42.87 um.

## Switches

| cell | device | W/L | half dummy | gate | dummy's gate | drain | source | ring |
|---|---|---|---|---|---|---|---|---|
| `sw_rst` | `sg13_hv_pmos` | 1u/0.5u | 0.5u/0.5u on `int` | `rstb` | `rst` | `int` | `vrst` | ntap on `vdd` |
| `sw_thn` | `sg13_hv_nmos` | 1u/0.45u | 0.5u/0.45u on `hold` | `th` | `thb` | `hold` | `int` | ptap on `vss` |
| `sw_thp` | `sg13_hv_pmos` | 1u/0.45u | 0.5u/0.45u on `hold` | `thb` | `th` | `hold` | `int` | ntap on `vdd` |
| `sw_sel` | `sg13_hv_nmos` | 2u/0.45u | none | `sel` | | `bus` | `fo` | ptap on `vss` |
| `sw_pch` | `sg13_hv_nmos` | 2u/0.45u | none | `pch` | | `bus` | `vss` | ptap on `vss` |

The reset switch is a PMOS because it must pass `vrst` (2.8 V). The
track-and-hold switch is a transmission gate of `sw_thn` and `sw_thp`,
because the held level runs from 0.88 V to the dark level 2.38 V and neither
device alone conducts over that range at 3.0 V. Each half dummy sits on the
sampling side (`int` for reset, `hold` for the gate), with its source and
drain on that node and its gate on the inverse clock, so it takes up the
channel charge that the switch leaves there. The dummies check of `make check`
fails a half dummy whose gate width, read from the GDS, is not exactly half
the switch's. The select and precharge switches pass only low levels (the bus
runs up to about 1.5 V) and carry no dummy.

## Lone devices

| cell | device | W/L | gate | drain | source | why this size |
|---|---|---|---|---|---|---|
| `m_inj` | `sg13_hv_nmos` | 4u/1u | `og` | `int` | `in` | weak inversion at the 162.5 nA of iph and rd (gm/Id 27.5 /V at tt), gate at 1.23 V |
| `m_fol` | `sg13_hv_nmos` | 10u/1.2u | `hold` | `vdd` | `fo` | W·L of 12 um² for the dark-spread study, wide for a low V_GS at the low end |
| `m_fsink` | `sg13_hv_nmos` | 10u/8u | `fbias` | `fo` | `vss` | saturated down to `fo` = 0.2 V at 1 uA |

The follower and its sink are sized by the second review's case R2.2. The
sizes come from `doc/studies/follower_sizing.sp`, which tried eight pairs. Over
the hold range the follower's gain at 0.88 V stays within 8 % of its gain at
2.38 V, and the sink's current at 0.88 V stays within 1.1 % of its
channel-length line (follower bench, below). The bulk of every HV NMOS is the
substrate, so the follower's gain is 0.76 to 0.84 and its output is bent by
the body effect (0.70 to 0.93 % end-point nonlinearity over the range).

## Ports

| cell | ports, in the symbol's order |
|---|---|
| `c_int`, `c_hold`, `c_comp` | top net (`int`, `hold`, `og`), `vss` |
| `sw_rst` | `rstb`, `rst`, `int`, `vrst`, `vdd` |
| `sw_thn` | `th`, `thb`, `hold`, `int`, `vss` |
| `sw_thp` | `thb`, `th`, `hold`, `int`, `vdd` |
| `sw_sel` | `sel`, `bus`, `fo`, `vss` |
| `sw_pch` | `pch`, `bus`, `vss` |
| `m_inj` | `og`, `int`, `in`, `vss` |
| `m_fol` | `hold`, `vdd`, `fo`, `vss` |
| `m_fsink` | `fbias`, `fo`, `vss` |

## Benches

| bench | cells | what it does |
|---|---|---|
| `caps` | `c_int`, `c_hold`, `c_comp` | 1 V of ac at 100 kHz on each top plate, bottom plates on ground. The capacitance is the top plate's current over ω, so the wiring to ground counts. |
| `switch` | every switch | Each switch opens onto 1 pF with a 1 ns gate edge, once with its half dummy clocked and once with the dummy's gate held off. The charge is the step times 1 pF, positive when the node rises. The droop is read on 0.5 pF over 20 us after the gate opens, with `int` stepped to `vrst` as reset closes, at 0.88 V and 2.38 V, and the row takes the larger move by size. On-resistance comes from 10 mV across each closed switch. |
| `follower` | `m_fol`, two `m_fsink` | The hold node is swept from 0.88 V to 2.38 V at 1 uA, with the sink's gate from a second `m_fsink` as its diode. |
| `minj` | `m_inj` | The source sits on `in` at 0.525 V and the drain on `int` at 1.6 V. The gate is swept, and the bench reads its level at 162.5 nA and at the dark 62.5 nA, with gm/Id at 162.5 nA. |

## Results

The rows stand in `signoff/escra.toml`, each with the reason for its limit.
The figures below are from `signoff run` in the `.ci/run` of 4c453c0 on a
clean clone, on the extracted netlists, and the worst corner is named.

| row | limit | worst | corner |
|---|---|---|---|
| `c_int_value` | 0.87 to 1.13 pF | 1.116 pF (0.918 pF the least) | ss_hot (ff_cold) |
| `c_hold_value` | 0.435 to 0.565 pF | 0.5599 pF (0.4608 pF the least) | ss_hot (ff_cold) |
| `c_comp_value` | 2.175 to 2.825 pF (was 0.87 to 1.13 pF at 1 pF) | 2.784 pF (2.289 pF the least), 0e36b89 | ss_hot (ff_cold) |
| `c_int_sigma` | at most 0.0024 | 0.000471 | ss_hot |
| `c_hold_sigma` | at most 0.0024 | 0.000519 | ss_hot |
| `c_comp_sigma` | at most 0.0024 | 0.000254 (0.000428 at 1 pF), 0e36b89 | ss_hot |
| `rst_inject` | -1.5 to 1.5 fC | -0.251 fC | ff_cold |
| `rst_dummy_ratio` | -0.5 to 0.5 | -0.103 | ff_cold |
| `th_inject` | at most 1.5 fC | 0.078 fC | ff_cold |
| `th_inject_spread` | at most 0.75 fC | 0.154 fC | ff_cold |
| `rst_ron` | at most 100 kohm | 9.54 kohm | ss_hot |
| `th_ron` | at most 20 kohm | 13.12 kohm | ss_hot |
| `sel_ron` | at most 10 kohm | 4.53 kohm | ss_hot |
| `pch_ron` | at most 9 kohm | 1.13 kohm | ss_hot |
| `th_droop` | at most 1.0 mV | 0.381 mV | ss_hot |
| `fol_gain_ratio` | at least 0.9 | 0.924 | ss_hot |
| `fol_sink_knee` | at least -1.5 % | -1.090 % | sf |
| `inj_gate` | 0.9 to 2.0 V | 1.181 V (1.253 V the most) | ss_hot (sf) |

The `th_droop` row runs at every corner from bc3f7a1 on. Its figure is
from `signoff run signoff/escra.toml --only spec` at bc3f7a1, where it passed
at all five corners, from 0.0002 mV at tt to 0.381 mV at ss_hot (section
Droop of a held level).

The ss_hot corner takes the kit's cap wcs (10 % more capacitance per area) and
ff_cold its cap bcs (10 % less), so those two bound the values. Without the
half dummy the reset switch leaves +2.31 to +2.44 fC, and the
track-and-hold gate -2.06 to +0.53 fC over the hold range. With the dummies
clocked both fall below 0.26 fC.

After the gate opens, the held level also steps as `int` jumps to `vrst`,
through the gate's own capacitance and its wiring (4.5 fF). The switch bench
prints this as `th_kick_lo_mv` and `th_kick_hi_mv`: +17.5 mV at 0.88 V and
+3.8 mV at 2.38 V at tt. The step is proportional to `vrst` minus the held
level, so it scales the held swing by 0.991 and adds no bend. It still moves
the held level of a dark pixel, so the channel's hold bench must measure it.

## Hand figures

`make test` compares each kind of figure once with a hand figure. The
measured figures are from the same `.ci/run` of 4c453c0.

| figure | measured (tt) | hand | ratio | step of `tests/run_all.sh` |
|---|---|---|---|---|
| `c_int_pf` | 1.0168 pF | 0.99988 pF from 658.845 um² and 290.4 um of plate | 1.017 | `c_int_value`, tolerance 0.05 |
| `c_hold_pf` | 0.5103 pF | 0.49994 pF | 1.021 | `c_hold_value` |
| `c_comp_pf` | 1.0168 pF (the 1 pF array; see `doc/ota.md` for 2.5 pF) | 0.99988 pF | 1.017 | `c_comp_value` |
| `c_int_sigma` | 0.000471 | 0.000390, 1 % over the square root of 82.36 um², over the square root of 8 | 1.208 | `c_int_sigma30`, tolerance 0.25 |
| `c_hold_sigma` | 0.000518 | 0.000551 | 0.941 | `c_hold_sigma30` |
| `c_comp_sigma` | 0.000427 | 0.000390 | 1.096 | `c_comp_sigma30` |
| `rst_q_nodummy_fc` | +2.352 fC | +2.641 fC | 0.891 | `rst_charge`, tolerance 0.35 |

The capacitance is read from the built GDS by
`python -m escra.figures.capacitance`, with the kit's specific capacitance
and mismatch read from its model files. The extraction adds 16 fF of wiring
to ground on `c_int`, which is the 1.7 % between the two. The charge comes
from `python -m escra.figures.charge`. For the
reset switch (1u/0.5u, `int` at 2.8 V, gate from 0 to 3.3 V), half of the
channel charge W·L·Cox·(V_SG − |V_T|) is 2.405 fC, with Cox 4.972 fF/um² from
the model's TOXO and |V_T| 0.865 V from the op. The overlap term adds 0.236
fC, from 0.173 fF/um of overlap times the 1.365 V of gate swing after the
channel is gone. A PMOS that opens pushes holes onto the node, so the figure
must be positive, and the comparison fails on a sign swap.

The benches' own arithmetic is tested apart from the devices.
`tests/test_bench_figures.py` runs each of the four decks with the cells
replaced by ideal stand-ins (`tests/cases/standins/`), such as switches with
known on and off resistance and known gate capacitance, or a follower with a
known quadratic transfer. It holds every printed figure against its
closed-form value, written beside each assertion, tightly enough that a
factor of 2, a wrong sign or a swapped level fails. A second switch stand-in
moves the largest charge and droop to the other end of the hold range, so
each pick of a worst value is tested both ways.

## Crossings

The caps, switch, follower and minj benches were run once at the crossings,
outside CI, with `signoff sim signoff/crossings.toml BENCH --corner C
--samples 0` on the extracted netlists of d878f62 (the minj bench's of
bc45017). The crossing at ff, 125 °C and 3.6 V (`ff_hot_hv`) came later, and
only the switch bench was run there, on the extracted netlists of 10108a2.
The switch bench's figures at the other four crossings were run again on
10108a2 and came out as below.

| row | ss, -40 °C, 3.0 V | ff, 125 °C, 3.0 V | ss, 125 °C, 3.0 V, res and cap bcs | ff, -40 °C, 3.6 V, res and cap wcs | ff, 125 °C, 3.6 V |
|---|---|---|---|---|---|
| `c_int_value` (pF) | 1.0166 | 1.0172 | 0.9183 | 1.1154 | not run |
| `c_hold_value` (pF) | 0.5102 | 0.5105 | 0.4610 | 0.5596 | not run |
| `c_comp_value` (pF), the 1 pF array | 1.0166 | 1.0172 | 0.9183 | 1.1154 | not run |
| `rst_inject` (fC) | -0.209 | -0.230 | -0.207 | -0.251 | -0.244 |
| `rst_dummy_ratio` | -0.094 | -0.091 | -0.090 | -0.103 | -0.097 |
| `th_inject` (fC) | 0.061 | 0.083 | 0.063 | 0.078 | 0.072 |
| `th_inject_spread` (fC) | 0.057 | 0.076 | 0.043 | 0.154 | 0.082 |
| `rst_ron` (kohm) | 6.83 | 6.77 | 9.54 | 5.34 | 7.76 |
| `th_ron` (kohm) | 10.64 | 8.75 | 13.12 | 5.04 | 6.87 |
| `sel_ron` (kohm) | 2.17 | 3.14 | 4.53 | 0.85 | 1.69 |
| `pch_ron` (kohm) | 0.63 | 0.98 | 1.13 | 0.52 | 0.88 |
| `th_droop` (mV) | 0.0001 | 0.4643 | 0.381 | 0.0027 | 0.5801 |
| `fol_gain_ratio` | 0.930 | 0.931 | 0.924 | 0.943 | not run |
| `fol_sink_knee` (%) | **-2.176, missed** | -0.485 | -0.739 | -1.056 | not run |
| `inj_gate` (V) | 1.332 | 1.083 | 1.181 | 1.231 | not run |

Every row that was run holds at every crossing but one. At ss and -40 °C the
follower's sink falls 2.18 % under its channel-length line at hold = 0.88 V,
against the row's -1.5 %. The follower's V_GS is largest there, so `fo` sits
at 0.15 V, only 6 mV above the sink's V_DSAT
(`doc/studies/follower_sizing.sp`). A longer sink does not help. Raising the
lowest held level by about 0.3 V would, and that is for the channel to decide.
The miss is finding S3 of `doc/design_review.rst`, and it stands in
`signoff/pending` as `todo:crossing:fol_sink_knee_ss_cold`. The follower's
gain at that end still holds (0.930).

The droop is largest at ff, 125 °C and 3.6 V (0.580 mV), as the next section
explains, and it meets the row's 1.0 mV there. The capacitance rows follow the
passives' corner alone: the two crossings with typical passives read the tt
value, and the bcs and wcs ones swap the ss_hot and ff_cold values. The
mismatch rows were not run at the crossings.

## Droop of a held level

While a held level waits for its select slot, the p+ diffusions on `hold`
(the drain of `sw_thp` and both sides of its half dummy) leak into their
n-well at `vdd`, and the level rises. The table gives the switch bench's
droop at every corner and crossing, from `signoff sim signoff/escra.toml
switch --corner C --samples 0` and `signoff sim signoff/crossings.toml switch
--corner C --samples 0` on the extracted netlists of 10108a2. The current
into `hold` at the low level is from `doc/studies/hold_leakage.sp`, run at the
same process, temperature and vdd. The switch cells hold no resistor or MIM
capacitor, so the bcs and wcs crossings read the figures of ss_hot and
ff_cold.

| corner | process, temperature, vdd | at 0.88 V (mV) | at 2.38 V (mV) | `th_droop` (mV) | current at 0.88 V (pA) |
|---|---|---|---|---|---|
| tt | tt, 27 °C, 3.3 V | +0.0002 | 0.000 | 0.0002 | 0.007 |
| ss_hot | ss, 125 °C, 3.0 V, res and cap wcs | +0.3810 | +0.144 | 0.381 | 9.78 |
| ff_cold | ff, -40 °C, 3.6 V, res and cap bcs | +0.0027 | 0.000 | 0.0027 | 0.068 |
| sf | sf, 27 °C, 3.3 V | +0.0008 | 0.000 | 0.0008 | 0.020 |
| fs | fs, 27 °C, 3.3 V | +0.0002 | -0.001 | 0.001 | 0.005 |
| ss_cold (crossing) | ss, -40 °C, 3.0 V | +0.0001 | 0.000 | 0.0001 | 0.004 |
| ff_hot (crossing) | ff, 125 °C, 3.0 V | +0.4643 | +0.181 | 0.4643 | 11.92 |
| ss_hot_bcs (crossing) | ss, 125 °C, 3.0 V, res and cap bcs | +0.3810 | +0.144 | 0.381 | 9.78 |
| ff_cold_wcs (crossing) | ff, -40 °C, 3.6 V, res and cap wcs | +0.0027 | 0.000 | 0.0027 | 0.068 |
| ff_hot_hv (crossing) | ff, 125 °C, 3.6 V | +0.5801 | +0.285 | 0.5801 | 14.89 |

`signoff run signoff/escra.toml --only spec` at bc3f7a1 gave the same
figures at the five corners and passed the row at each. A single
capacitance, 0.513 pF (C_hold and 13 fF of the two cells), turns the study's
currents into the bench's droop at every corner, within 0.0004 mV at 0.88 V
and within the bench's 0.001 mV step at 2.38 V.

At 125 °C the junction leak of the p+ diffusions is most of the current,
and most of it flows along the gate edge of those junctions. The study splits
the current at 0.88 V as follows (pA, positive into `hold`).

| part | ss_hot | ff_hot | ff_hot_hv |
|---|---|---|---|
| p+ junctions into the n-well | 9.89 | 11.29 | 13.53 |
| of which along the gate edge | 8.75 | 10.10 | 12.14 |
| GIDL of `sw_thp` on the `hold` side | 0.001 | 0.40 | 1.50 |
| subthreshold current of `sw_thp` from `int` | 0.036 | 0.37 | 0.000 |
| n+ junctions into the substrate | -0.155 | -0.149 | -0.149 |
| total | 9.78 | 11.92 | 14.89 |

The n-well is at `vdd`, so the junctions are reverse-biased by `vdd` less the
held level. This is why the low level leaks most, and why a higher `vdd`
raises the droop. At 3.6 V the gate of `sw_thp`, also at `vdd`, adds GIDL
on the `hold` side, while its subthreshold current vanishes because the gate
sits 0.8 V above `int`. The ff models raise all three parts against ss at
the same temperature and `vdd`. The hot corner alone does not bound the row,
so the row runs at every corner.

At 27 °C and -40 °C the current stays under 0.07 pA. At ff_cold it is
nearly all GIDL of `sw_thp` (0.064 of 0.068 pA), which is why ff_cold reads
more than tt. Note that ngspice keeps a measured value to seven digits, so
the bench resolves 0.0001 mV at 0.88 V and 0.001 mV at 2.38 V, and the
figures at 27 °C and -40 °C are a few of those steps. The -0.001 mV at fs is
one step, and the row takes its size.

The schematic netlists read more at ff. `signoff sim` with `--schematic` on
10108a2 gave 0.4865 mV at ff_hot, 0.7009 mV at ff_hot_hv and 0.3645 mV at
ss_hot. The extracted devices carry the kit's `pre_layout=0`, which shortens
the HV PMOS's modelled gate overlap (LOV) from 34.7 nm to 10.7 nm and cuts
the GIDL of `sw_thp` by about three times (1.50 pA at ff_hot_hv in the study,
4.87 pA with `pre_layout=0` taken out of its devices). The row is judged on
the extracted netlists, and the schematic's 0.701 mV also meets 1.0 mV.

## Description keys

A capacitor array (`primitive = "caparray"`) has `[device]` with `type =
"cap_cmim"`, `w` and `l` of a unit, `[array]` with `pattern`, `dummies` and
`dummy_ring` (`"full"`, or `"rows"` for dummy rows above and below only, where
the width forbids dummy columns), `[ring]` with `type` `"ptap"` (its net must
be the bottom net) or `"none"`, and `[nets]` with `bottom` and a table for
each capacitor letter (A, B, C) holding `top` and `units`. Every row of the
pattern must be alike, because the top plates join by columns. At most two
capacitors may have columns apart from each other, joined by a TopMetal1 bar
below the array and one above. A unit needs a top-plate pad of at least
1.64 um (TopMetal1 width), which the PCell gives from 2.4 um.

A switch (`primitive = "switch"`) has `[device]` (an HV MOS type, `w`, `l`),
`[array]` with `dummies`, `[ring]` as for the other primitives, `[nets]` with
`gate`, `drain`, `source`, `bulk` and `dummy`, and an optional `[half_dummy]`
with `side` (`"drain"` or `"source"`, the sampling side) and `gate` (the
inverse clock). Half of `w` must lie on the 5 nm grid and at or above the
PCell's minimum width. The gate may share the drain's net only in a lone
device without a half dummy, which is then a diode (`m_fbias`), and it never
shares the source's.

Refused descriptions stop `escra build` with one line naming the cell and the
parameter, exit code 2 and no GDS. The cases are in `tests/cases/build`
(`bad_cap_*`, `bad_switch_*`) and `tests/test_caparray.py` runs them.
