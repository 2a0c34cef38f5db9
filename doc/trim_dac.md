# trim_dac: the channel's bipolar 5-bit trim DAC

`trim_dac` trims the offset of the channel's OTA. It steers 31 unit currents
between the OTA's two folding nodes, so the net current it adds to one side
is (2c - 31) units at code c. The trim is bipolar: codes 0 to 15 push the
offset one way, codes 16 to 31 the other, and no code leaves the DAC idle. It
is built by `make` from `cells/trim_dac.toml` with the `dac` primitive.

```
 vdd ─┬──────┬──────┬─ ... ─┬──────────────┐
     MR     MU0    MU1     MU4 (16 units)   │   units: sg13_hv_pmos 8u/2u, gate on iref
 iref ┘      │b0    │b1     │b4             │
   (diode)   ├─MSA0─┴─MSA1 ... MSA4─> out_a (A side's folding node, dp)   gate d<k>b
             └─MSB0───MSB1 ... MSB4─> out_b (B side's folding node, dn)   gate d<k>
```

Bit k owns 2^k units, which share the node b<k>. Its two switches (1u/1u
PMOS) send their current to `out_a` when d<k> is high (d<k>b low), and to
`out_b` otherwise. The conducting switch works as the units' cascode: its
gate is at 0 V, so the node b<k> sits one switch V_SG above ground whichever
side conducts. Each unit sees the same V_SD in both states, and the steering
adds no code-dependent error. The folding nodes hardly move, so no separate
cascode is drawn.

## Ports

| port | direction | what it is |
|---|---|---|
| `iref` | in | gate of every unit and drain of the 4 reference units: draw 7.0 nA out of it |
| `d0` ... `d4` | in | code bits, 0 or vdd; high sends the bit's current to `out_a` |
| `d0b` ... `d4b` | in | their complements |
| `outa`, `outb` | out | the two outputs, to the pair's drains `dp` and `dn` |
| `b0` ... `b4` | out | the bits' nodes (for probing; leave them open) |
| `vdd` | inout | sources, the well, dummies and the ntap ring with its four bars |
| `vss` | inout | the ptap ring outside |

The channel's pin list gains the five complements `d0b` ... `d4b`, because
the DAC holds no inverters. The trim register that drives the bits supplies
both levels, as the clocks come in pairs already (`rst` and `rstb`).

## Sizing

| item | value |
|---|---|
| unit | `sg13_hv_pmos` W/L = 8u/2u, 1.75 nA, weak inversion (gm/Id 25.19 /V at tt) |
| reference | 4 units, 7.0 nA |
| switch | `sg13_hv_pmos` W/L = 1u/1u, one pair a bit |
| LSB | two units, 3.5 nA of net current a code |
| full scale | net output from -31 to +31 units (-54.25 to +54.25 nA) |
| pattern | `342A434/434A424/4310134/424A434/434A243`: bit 0 in the centre, every bit point-symmetric about it |
| dummies | 1 at each end of every row |
| ring | ntap on `vdd` with 4 tap bars across it, ptap on `vss` outside |
| size | 48.95 x 100.52 um (LEF), 4937.96 um² (signoff's area) |

The gm/Id is the dac bench's and the size is signoff's, both from the
`.ci/run` of commit d878f62 on a clean clone.

The units were 4u/4u until finding S4 of `doc/design_review.rst`. That array
was 66.95 um wide and did not fit the channel's 50 um. The 8u/2u units keep
the same 16 um² of gate, so their mismatch is as before, and the 9 columns
take 48.95 um. At L = 2 um, channel-length modulation lifts the full scale 1
to 3.4 % above the reference ratio. With the former reference of 7.2 nA the
full scale reached 114.4 nA at ss_hot and 115.4 nA at ff and 125 °C, past the
114.7 nA of `dac_full_scale` (S4). The reference is therefore 7.0 nA, 4 units
of 1.75 nA.

Without bars, some units would lie more than 20 um from the ntap ring (the
kit's latch-up rule LU.a). Four ntap bars cross the ring, one between each
pair of unit rows, so they are symmetric about the middle row and every bit
keeps its centroid. Two bars were enough for the 4u/4u units, but the taller
rows of the 8u/2u units broke LU.a at 2 points with two bars (S4). The rings
check takes the ring with its bars as one loop with five holes, and it fails
a bar that carries no Cont joining its diffusion and Metal1.

## The LSB table

The LSB must be small enough that the nearest code leaves at most 0.8 mV of
bias error (the specification's 1.0 mV less 20 %), and large enough that 15.5
LSB a side cover 4 sigma of the OTA's whole offset before trim. One LSB moves
the input offset by the LSB current over the pair's gm of one side, so it is
widest in millivolts at ss_hot and narrowest at ff_cold.

The residual budget of a corner is half an LSB, plus the largest step's excess
over one LSB, plus the drift over theta:

    residual = LSB/2 + (DNL_max + 3 sigma_MSB) LSB + 0.05 mV

The drift of 0.05 mV was the plan's estimate: 60 dB of OTA gain against some
20 mV of change in M_inj's V_GS over the 1.5 V swing gives 20 uV. The
channel's trim bench measures 0.22 to 0.40 mV (`doc/bdi_channel.md`, trim
calibration), because as `int` falls the OTA must also ramp its output, and
that takes an input error of its own. With the measured drift the budget
reaches about 0.94 mV at ss_hot, over its 0.8 mV but within the row's
1.0 mV. The trim bench meets the row with 0.535 mV at worst, because its
search weighs the drift when it chooses between the last two codes. The
table still carries the 0.05 mV of the estimate.

The offset before trim adds the pair's sigma, the sinks' match sigma times
0.5 uA and the load's ratio sigma times 0.2 uA, each over gm, in quadrature.
These three are population sigmas from Pelgrom's law with the kit's mismatch
parameters (`escra/figures/sizing.py`), each at its own units' gm/Id from the
pair, nsink and pload benches at that corner. The range is never judged on
30-sample sigmas, because the pair's 30-sample sigma reads 16 % under its
300-sample figure (finding C-minor of the channel review). The DAC's own
mismatch at mid-scale adds sigma_MSB LSB, under 0.1 mV, and is left out.

Generated by `python -m escra.figures.trim table`, which `make test` runs
after `signoff run`, and which also writes the LSB and the sigma before trim
of each corner to `build/trim/lsb_table.csv` for the calibration's summary.
The table below is what it printed in the `.ci/run` of 149ea5f on a clean
clone. Its gm and gm/Id come from the pair bench, its LSB from the dac bench,
and the range and the halved offsets from the reach bench (all nominal, on the
extracted netlists). The MSB step sigmas are the 30-sample rows of the same
run's `signoff run`.

| corner | gm/Id of the pair (/V) | gm (uS) | LSB (nA) | LSB (mV) | MSB step sigma (LSB) | residual (mV) | pair sigma (mV) | sinks' match sigma (%) | load's ratio sigma (%) | offset sigma before trim (mV) | range a side (mV) | range over 4 sigma | halved pair A / B (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 23.75 | 7.125 | 3.539 | 0.497 | 0.131 | 0.494 | 1.129 | 1.460 | 1.145 | 1.559 | 7.72 | 1.238 | +29.3 / -29.3 |
| ss_hot | 17.29 | 5.188 | 3.590 | 0.692 | 0.090 | 0.586 | 1.133 | 1.165 | 0.914 | 1.634 | 10.76 | 1.647 | +40.5 / -40.5 |
| ff_cold | 30.85 | 9.254 | 3.546 | 0.383 | 0.176 | 0.444 | 1.128 | 1.698 | 1.378 | 1.484 | 5.96 | 1.004 | +22.3 / -22.3 |
| sf | 23.87 | 7.161 | 3.540 | 0.494 | 0.132 | 0.493 | 1.129 | 1.447 | 1.160 | 1.549 | 7.68 | 1.239 | +29.0 / -29.0 |
| fs | 23.60 | 7.079 | 3.537 | 0.500 | 0.131 | 0.496 | 1.129 | 1.473 | 1.126 | 1.568 | 7.76 | 1.237 | +29.7 / -29.7 |

Every corner meets the budget. The residual is largest at ss_hot (0.586 mV).
The range keeps the least margin at ff_cold, 5.96 mV a side against 4
population sigmas of 5.94 mV. That 0.4 % margin is smaller than the scatter
of a 300-sample sigma, so at ff_cold the range holds 4 sigma with no margin to
spare. If a corner falls short, the step prints the corner and fails. Of the
150 trim samples of the same run none needed more than codes 6 to 19.

The Pelgrom figures were held once against 300-sample runs of the pair, nsink
and pload benches at every corner (`signoff sim ... --samples 300`, outside
CI, on fad25a7). The pair reads 1.6 % under Pelgrom, the sinks 0.3 % over and
the load 2 to 3 % over, and the net 4 sigma reads 0.5 to 0.8 % under the
Pelgrom figure. `tests/test_trim.py` keeps those figures
(`tests/cases/trim_population300.csv`) and holds the code to them within
0.12. The 300-sample MSB step sigmas (0.140, 0.097, 0.187, 0.141 and 0.140
LSB) read about 7 % over the 30-sample ones, and would raise the residual at
ss_hot to 0.600 mV.

The halved pair is the planted fault
`input_pair_halved`: one side's four units at 4u instead of 8u. It moves the
offset at least 3.75 times past the range on its own side at every corner, so
a halved device cannot be trimmed out. On the channel, every one of the 150 trim samples
of the faulted copy ends at code 31 with −11.7 to −31.5 mV left, and
`bias_error` fails (signoff's faults check, `.ci/run` of 0b96877).

## Benches and rows

`benches/tb_dac.sch` holds both outputs at 0.3 V (the folding nodes' level),
draws 7.0 nA from `iref`, and sets the code sources at each of the 32 codes.
`benches/tb_reach.sch` puts the DAC on the drains of `ota_inpair` under the
pair bench's servo, and forces codes 0, 7, 8, 15, 16, 23, 24 and 31.

| figure | bench | what it is |
|---|---|---|
| `i_code0` ... `i_code31` | dac | each code's net current I = I(out_a) - I(out_b), in nA |
| `fs_na`, `lsb_na` | dac | full scale I(31) - I(0), and the end-point LSB, full scale / 31 |
| `dnl_min`, `dnl_max` | dac | smallest and largest step over the LSB, minus 1 |
| `inl_max` | dac | largest distance from the end-point line, in LSB |
| `msb_step_lsb` | dac | the 15 to 16 step over the LSB |
| `gm_over_id` | dac | of the units, from a 1 % step of the reference |
| `range_low_mv`, `range_high_mv` | reach | offset at codes 0 and 31 less the mid-scale offset |
| `shift_c7_mv`, `shift_c24_mv` | reach | offset at codes 7 and 24 less the mid-scale offset |
| `step_c7_mv`, `step_c24_mv` | reach | the 7 to 8 and 23 to 24 steps |
| `halved_a_mv`, `halved_b_mv`, `halved_over_range` | reach | offsets of two halved pairs of kit devices, and the smaller of their ratios to the range on their own side |

The rows are the project's own, in `signoff/escra.toml`, each with its reason.
The figures below come from the `signoff run signoff/escra.toml` step of the
same `.ci/run` of d878f62 (extracted netlists, seeds 1 to 30).

| row | limit | worst | where |
|---|---|---|---|
| `dac_dnl_min` | at least -0.5 LSB | -0.0229 LSB | ss_hot |
| `dac_dnl_max` | at most 0.02 LSB | 0.0048 LSB | ss_hot |
| `dac_inl` | at most 0.5 LSB | 0.0123 LSB | ss_hot |
| `dac_full_scale` | 105.4 to 114.7 nA (31 LSB of 3.4 to 3.7 nA) | 111.29 nA | ss_hot |
| `dac_step_sigma_hot` | sigma at most 0.175 LSB | 0.090 LSB | ss_hot |
| `dac_step_sigma` | sigma at most 0.30 LSB | 0.176 LSB | ff_cold |
| `trim_range_pos` | at least 5.7 mV | 5.96 mV | ff_cold |
| `trim_range_neg` | at most -5.7 mV | -5.96 mV | ff_cold |
| `trim_halved_past_range` | at least 1.0 | 3.75 | ff_cold |

The full scale lies between 109.65 nA (fs) and 111.29 nA (ss_hot) at the
five corners.

The net current of a few codes, nominal (nA), from the `trim_table` step of
the same `.ci/run` of d878f62 (its dac runs are kept in
`build/trim/dac_<corner>/`):

| corner | code 0 | code 15 | code 16 | code 31 |
|---|---|---|---|---|
| tt | -54.851 | -1.764 | +1.764 | +54.851 |
| ss_hot | -55.646 | -1.754 | +1.754 | +55.646 |
| ff_cold | -54.965 | -1.769 | +1.769 | +54.965 |
| sf | -54.878 | -1.765 | +1.765 | +54.878 |
| fs | -54.825 | -1.763 | +1.763 | +54.825 |

The small negative DNL at ss_hot comes from the switches' leakage at 125 °C.
A step shorter than an LSB narrows the gap between two codes, so it does not
add to the residual. The planted fault `dac_msb_deleted` draws one MSB unit as
an off dummy, so code 16 gives the same current as code 15. signoff's faults
check in the same run caught it in `dac_dnl_min` at -1.022 LSB (ss_hot). A
check for codes that only never decrease would pass it.

## Hand comparisons

**LSB and MSB step.** A steered unit leaves one output and joins the other, so
one code moves the net current by two units, 3.5 nA.
`python -m escra.figures.trim table` holds the dac bench's LSB and its 15 to
16 step (in nA) against that at every corner, within 5 %. A factor of 2 or a
wrong sign fails. The figures are from the `trim_table` step of the `.ci/run`
of d878f62. The LSB sits 1.1 to 2.6 % above two units because of the units'
channel-length modulation.

| corner | LSB (nA) | ratio | MSB step (nA) | ratio |
|---|---|---|---|---|
| tt | 3.5388 | 1.0111 | 3.5287 | 1.0082 |
| ss_hot | 3.5901 | 1.0257 | 3.5077 | 1.0022 |
| ff_cold | 3.5462 | 1.0132 | 3.5383 | 1.0109 |

**Trim reach, a second simulation.** The same command holds the reach bench's
offsets against the LSB current over gm from the other two benches, at every
corner, within 5 %. A code on each side of mid-scale is checked, so both signs
are tested. A higher code sends more current into A's folding node, so the
servo asks B for more and the offset falls.

| corner | shift at code 7 (reach / hand, mV) | step 7 to 8 | shift at code 24 | step 23 to 24 |
|---|---|---|---|---|
| tt | +4.2254 / +4.2220 | -0.4973 / -0.4967 | -4.2254 / -4.2220 | -0.4973 / -0.4967 |
| ss_hot | +5.8802 / +5.8817 | -0.6846 / -0.6920 | -5.8802 / -5.8817 | -0.6846 / -0.6920 |

**MSB step sigma.** `escra.figures.sizing` gives the step's Pelgrom figure:
the MSB step moves all 31 units, so its sigma is sqrt(31) times a unit's
current sigma, in LSB. `make test` (`tests/run_all.sh`) compares the tt and
ss_hot rows within 0.25, with the units' gm/Id from the dac bench (25.19 and
17.75 /V). The tt and ss_hot lines are from the `dac_step30` and
`dac_step30_hot` steps of the `.ci/run` of d878f62. The ff_cold line comes
from `python -m escra.figures.sizing compare-values` on the same run's values,
with the units' gm/Id of that run's ff_cold dac bench.

| corner | hand (LSB) | 30 samples (LSB) | ratio |
|---|---|---|---|
| tt | 0.1581 | 0.1311 | 0.829 |
| ss_hot | 0.1117 | 0.0900 | 0.806 |
| ff_cold (gm/Id 33.97, not in make test) | 0.2130 | 0.1757 | 0.825 |

A sigma of 30 samples scatters by about 13 %, so read these figures with
that in mind. At tt the sigma moved from 0.179 LSB (`.ci/run` of 6aa2d3e,
with two tap bars) to 0.131 LSB here, although the units did not change.
The extra bars changed the order in which the extraction lists the devices,
so the 30 fixed seeds fall on other devices. The hand figure is the better
estimate of the step's sigma, and the rows' limits leave room for it.

## Crossings

The corners' crossings were run once outside CI on the build of commit
d878f62, with `signoff sim signoff/crossings.toml BENCH --corner C` for the
dac bench (nominal and 30 samples) and the reach and pair benches (nominal,
`--samples 0`), on the extracted netlists. The offset before trim uses the
mirrors' crossing sigmas of `doc/ota_mirrors.md` and a pair sigma of
0.93 mV, and the halved pair is the reach bench's.

| corner | gm (uS) | LSB (nA) | LSB (mV) | MSB step sigma (LSB) | residual (mV) | range a side (mV) | 4 sigma before trim (mV) | halved past range |
|---|---|---|---|---|---|---|---|---|
| ss, -40 °C, 3.0 V | 9.033 | 3.529 | 0.391 | 0.173 | 0.448 | 6.07 | 5.07 | 3.88 |
| ff, 125 °C, 3.0 V | 5.292 | 3.621 | 0.684 | 0.091 | 0.582 | 10.63 | 5.75 | 3.66 |
| ss, 125 °C, 3.0 V, res and cap bcs | 5.188 | 3.590 | 0.692 | 0.090 | 0.586 | 10.76 | 5.69 | 3.76 |
| ff, -40 °C, 3.6 V, res and cap wcs | 9.254 | 3.546 | 0.383 | 0.176 | 0.444 | 5.96 | 5.13 | 3.75 |

Every budget holds at each crossing. The residual stays within 0.8 mV, the
range covers 4 sigma of the offset before trim, and the halved pair lands
past the range. The smallest step is -0.026 LSB (ff, 125 °C), and the full
scale lies between 109.40 nA (ss, -40 °C) and 112.25 nA (ff, 125 °C). The DAC
holds no resistor or capacitor, so the bcs and wcs lines equal ss_hot and
ff_cold. At ff and 125 °C, 4 sigma of the offset before trim is 5.75 mV, just
above the 5.7 mV that the range rows take from the five corners, and the range
there is 10.63 mV.

One row misses. The crossing runs apply both step rows at every crossing,
and `dac_step_sigma_hot` (sigma at most 0.175 LSB) misses at ff, -40 °C,
3.6 V, res and cap wcs with 0.1757 LSB. Its limit is set for the LSB of
0.70 mV at ss_hot. At that crossing an LSB is 0.383 mV, so the step's sigma
is 0.067 mV, and the residual of 0.444 mV already holds 3 sigma of it. The
row of the nearest corner (ff_cold), `dac_step_sigma` with at most 0.30 LSB,
is met. At ss and -40 °C, `dac_step_sigma_hot` is met with 0.1728 LSB. Every
other DAC and trim row is met at the four crossings.

## Description keys

A DAC's description (`primitive = "dac"`) has `[device]` (the units' type, w
and l), `[switch]` (w, l), `[array]` with `bits`, `unit_current` (such as
`"1.75n"`), `pattern` and `dummies`, `[ring]` with an optional `bars` count,
and `[nets]` with `reference`, `rail`, `bulk`, `dummy`, `out_a`, `out_b`,
`bit_node` (the prefix of b0 ... b4) and `code` (the prefix of d0 ... d4 and
d0b ... d4b). In the pattern, `A` is a reference unit and the digit k a unit
of bit k. Bit k must have exactly 2^k units, and each bit's centroid must
fall on A's. Tap bars are placed symmetrically between unit rows, so an odd
count among an odd number of rows is refused, as is a count above the number
of gaps.
