# ota: the channel's OTA with its tail and bias

The OTA holds the detector node against `vref` through `M_inj`. It is a
folded cascode with a PMOS input pair, drawn in xschem from cells only
(`schematics/ota.sch`, symbol `schematics/ota.sym`, netlisted by `make` to
`build/spice/ota.spice`). Every current in it is a ratio of the one input
current `ibias` (0.25 uA), and both cascode gates come from diode stacks
that track the thresholds.

```
 vdd ─┬──────────────┬──────────────┬───────────────┬──────────────┐
    ota_tail        ota_tail       bias_feed       bias_feed       ota_pload
    A: diode stack  B: 14 units    A: 1 unit       B: 2 units      load, gate pd,
    (q, pcas)       tail 0.6 uA    ncas stack feed fbias feed      cascodes on pcas
      │               │              │               │               │
    pcas ── m_tref   cs ── ota_inpair  ncas ── bias_ncas  fbias ── m_fbias
    (gate ibias)     (inp, inn)       A: 6 stacks (nd, ncas)      (diode, 1u/8u)
                      dp, dn ── ota_nsink, trim_dac   B: 1 unit ── iref (DAC)
 ibias ── ota_nsink reference (nbias), gate of m_tref
```

## Ports

| port | direction | what it is |
|---|---|---|
| `inp` | in | non-inverting input, `vref` (vdet + 25 mV) in the channel |
| `inn` | in | inverting input, the detector node `in` |
| `ibias` | in | 0.25 uA into the sink reference |
| `d0` ... `d4`, `d0b` ... `d4b` | in | trim code and its complement |
| `out` | out | to `M_inj`'s gate and `C_comp` (`c_comp`, 2.5 pF) |
| `fbias` | out | gate of the follower's sink `m_fsink` (1.0 uA) |
| `vdd`, `vss` | inout | supplies |

## The cells

| cell | primitive | devices | what it does | size (um, LEF) |
|---|---|---|---|---|
| `ota_tail` | mirror, PMOS | 2u/4u units and cascodes, `BBBBB/BBABB/BBBBB` | A: a stack of two diodes, which sets `q` and `pcas`. B: the tail, 14 units | 47.55 x 45.27 |
| `bias_feed` | mirror, PMOS | as `ota_tail`, `BAB` | A feeds the `ncas` stack (1 unit), B feeds `m_fbias` (2 units) | 37.75 x 18.67 |
| `bias_ncas` | mirror, NMOS | 4u/4u units, 0.3u/4u cascodes, `AAABAAA` | A: six stacks of two diodes, which set `nd` and `ncas`. B: one unit pulls `iref` out of the DAC | 55.43 x 15.85 |
| `m_tref` | switch (lone), NMOS | 1.73u/10u | the tail reference: `ibias`'s mirror pulls the `ota_tail` stack | 39.23 x 7.43 |
| `m_fbias` | switch (lone), NMOS diode | 1u/8u | the follower sink's diode, 1:10 to `m_fsink` (10u/8u) | 32.63 x 6.70 |

The lone devices come from the `switch` primitive. A lone device may now be a
diode (gate on its drain); a switch with a half dummy still may not.

## Bias

`ibias` feeds the sink reference of `ota_nsink` directly. `m_tref` copies it
in the ratio 1.73u/10u to 2 x 4u/8u and pulls the stack of `ota_tail`. The
stack is a diode unit on `q` under a diode cascode on `pcas`, so `pcas` sits
two PMOS V_SG under vdd. The tail and the feeds mirror the stack on `q` with
their cascodes on `pcas`. A cascode at the stack cascode's density leaves its
unit one V_SG of V_SD, 0.31 to 0.67 V above V_DSAT over the corners and
crossings (finding M3 left 0.128 V of V_SD with `pcas` fixed at vdd - 1.0 V).

`bias_feed` A feeds the six stacks of `bias_ncas`: each is a diode unit on `nd`
under a diode cascode on `ncas`, so `ncas` sits two NMOS V_GS above ground, and
the folding sinks' units keep V_DS = V_GS of a stack unit. `bias_ncas` B is a
seventh unit and cascode on the same gates: it pulls one sixth of the stack
current out of the DAC's `iref`. `bias_feed` B feeds `m_fbias`.

The bias bench (`benches/tb_bias.sch`) joins the bias cells as the OTA does,
with an ammeter in every branch. Figures of the `signoff run --only spec` of
commit 214bd33 (extracted netlists):

| branch | drawn ratio | tt | ss_hot | ff_cold | sf | fs | ratio error at tt |
|---|---|---|---|---|---|---|---|
| tail reference (`m_tref`) | 0.173 of `ibias` | 41.8 nA | 42.8 | 40.9 | 41.8 | 41.8 | -3.4 % |
| tail | 14 x the reference | 585 nA | 599 | 573 | 585 | 585 | 0.00 % |
| `ncas` stack | 1 x the reference | 41.8 nA | 42.8 | 40.9 | 41.8 | 41.8 | 0.00 % |
| `fbias` diode | 2 x the reference | 83.6 nA | 85.5 | 81.9 | 83.6 | 83.5 | 0.00 % |
| `iref` | 1/6 of the `ncas` stack | 6.97 nA | 7.13 | 6.84 | 6.98 | 6.97 | +0.11 % |
| follower sink | 10 x `fbias` | 0.984 uA | 0.957 | 1.012 | 0.981 | 0.986 | +17.7 % |

`m_tref` carries 1 to 5 % less than its drawn ratio to the sink reference,
because its 1.73u width has a higher threshold than the reference's 4u. Its
width was chosen with that error, so the tail and `iref` land near 0.6 uA and
7.0 nA at tt. With a narrower `m_tref` (1.44u/8u) `iref` spread by 8.9 %
over the corners and crossings, against 8.1 % now (finding A4). The follower
sink runs 12 to 24 % above its drawn 1:10 for the same reason, and the fbias
diode current of 84 nA was chosen with it. The PMOS ratios are exact, because
every cascode source sits at `q`.

Over 30 mismatch samples at tt (`signoff sim signoff/escra.toml bias
--samples 30` on commit 214bd33), the bias currents spread as below. The
ratios are drawn from single units (2u/4u PMOS feeds, one 4u/4u NMOS unit
for `iref`). With 1u/2u and 2u/2u units `iref` spread by 15.3 % and the
fbias diode by 7.6 % (largest sample 0.0982 uA), so the units were enlarged.

| current | sigma over mean |
|---|---|
| tail | 3.6 % |
| `ncas` stack | 4.9 % |
| `fbias` diode | 4.1 % (largest sample 0.0911 uA) |
| `iref` | 6.7 % (5.85 to 7.90 nA) |
| follower sink | 4.9 % (0.858 to 1.105 uA) |

The `iref` spread scales each channel's trim LSB and range (finding A3). The
nominal rows hold, but no row holds these spreads yet, and the follower
sink's spread reaches past the 0.9 to 1.1 uA of `bias_fsink` in two of the 30
samples. The channel's trim bench holds their effect in `bias_error`.

## Supply current

The OTA with its bias draws 1.422 to 1.429 uA from vdd at every corner,
`ibias` included and the follower sink excluded (row `ota_idd`, at most
1.61 uA). The parts at tt are:

| branch | current |
|---|---|
| tail | 0.585 uA |
| folding branches | 0.36 uA (the total less the other branches) |
| sink reference (`ibias`) | 0.25 uA |
| DAC | 0.061 uA |
| tail reference | 0.042 uA |
| `ncas` stack | 0.042 uA |
| `fbias` diode | 0.084 uA |

The plan's budget of architecture section 5.1 is 1.25 uA for the tail,
folding branches and reference, 0.06 uA for the DAC and at most 0.1 uA for
each other reference branch (finding C2). Every reference branch stays under
0.1 uA (row `bias_ref_max`, 0.0855 uA worst).

## Benches and rows

| bench | figures |
|---|---|
| `ota` | `gain_db`, `cm_low_v`, `cm_high_v`, `out_low_v`, `out_high_v`, `idd_ua`, and `sat_margin_v`, each unit kind's margin |
| `offset` | `offset_mv`, the input offset at code 16 with the output at 1.2 V |
| `bias` | every branch current and its ratio error, and `ref_ua`, each reference branch again |
| `loop` | `pm_deg`, `gain_db` and `fc_hz` at iph = 0, 0.25, 0.5, 0.75, 1, 1.25, 1.5, 2 and 2.65 iph, `step_overshoot_pct`, `recover_us` |

The OTA has no layout of its own yet, so its benches hold the drawn schematic
with every cell's extracted netlist. The wiring between the cells is not in
these figures.

Results of the `signoff run --only spec` of commit 214bd33. The four range
rows were read again (`signoff sim`, every corner) after the scans were
changed to report the last level that keeps 60 dB rather than the first that
loses it, and the three loop rows after the ac pass was given nine levels
(`signoff sim signoff/escra.toml loop --corner C`, every corner, commit
2ad87db):

| row | limit | worst | corner |
|---|---|---|---|
| `ota_gain` | at least 60 dB | 100.87 dB | ss_hot |
| `ota_cm_low` | at most 0.325 V | 0.020 V | sf |
| `ota_cm_high` | at least 0.725 V | 2.060 V | ss_hot |
| `ota_out_low` | at most 0.9 V | 0.535 V | ff_cold |
| `ota_out_high` | at least 2.0 V | 2.74 V | ss_hot |
| `ota_sat_margin` | at least 0.1 V | 0.223 V (sinks) | ss_hot |
| `ota_idd` | at most 1.61 uA | 1.429 uA | ss_hot |
| `ota_offset_sigma` | at most 2.5 mV | 1.283 mV | ss_hot |
| `bias_ref_max` | at most 0.1 uA | 0.0855 uA | ss_hot |
| `bias_tail` | 0.54 to 0.66 uA | 0.573 uA (0.599 most) | ff_cold (ss_hot) |
| `bias_iref` | 6.72 to 7.28 nA | 6.84 nA (7.13 most) | ff_cold (ss_hot) |
| `bias_fsink` | 0.9 to 1.1 uA | 0.957 uA (1.012 most) | ss_hot (ff_cold) |
| `pm_deg` | at least 60° | 64.56° | ff_cold, 0.25 iph |
| `loop_gain` | at least 60 dB | 78.95 dB | ss_hot, iph = 0 |
| `loop_overshoot` | at most 10 % | 1.21 % | ff_cold |
| `c_comp_value` | 2.175 to 2.825 pF | 2.784 pF (2.289 least) | ss_hot (ff_cold) |
| `c_comp_sigma` | at most 0.0024 | 0.000254 | ss_hot |

The offset sigma is 1.16 to 1.28 mV over the corners, against the stretch
row's 2.5 mV. The Pelgrom figures of the parts at tt are 1.13 mV for the pair
(`doc/ota_inpair.md`) and 1.46 % for the sinks' match and 1.15 % for the
load's ratio (`doc/ota_mirrors.md`), which the pair's gm of 7.0 uS turns into
1.04 mV and 0.33 mV, 1.57 mV in quadrature without the DAC. The measured
1.23 mV at tt is 0.78 of that. The pair alone reads 0.93 mV over the same 30
samples against its 1.13 mV (`pair_offset_sigma`), and a 30-sample sigma
scatters by about 13 %.

## The injection loop

The loop is broken at `M_inj`'s gate with Tian's probe. `C_comp` is `c_comp`
resized to 2.5 pF, 20 units in one array (finding C1). With 1 pF the dark case
at ff_cold kept only 45.5° in a schematic run. With 2 pF (two 8-unit arrays)
and the 0.6 uA tail the extracted cells kept 59.65°. One 20-unit array is
119.96 um tall, shorter than two 8-unit arrays (123.82 um), so the capacitor
column stays inside 250 um (`doc/bdi_channel.md`).

The bench runs the loop at nine levels of iph: 0, 0.25, 0.5, 0.75, 1, 1.25,
1.5, 2 and 2.65 iph, and steps iph from 0 to 2.65 iph in its transient. The
bench picks no worst pass, and sign-off judges each of the nine values of
`pm_deg` and `gain_db`, so the rows hold the range from the dark to the top of
the integ sweep and not only its ends. The last level lies above the integ
sweep's top (the multiple of iph that takes `int` 1.55 V under its dark level)
at every corner and crossing. That top is 2.142 (ff_cold) to 2.606 iph
(ss_hot) over the corners and 2.146 (ss_hot_bcs) to 2.602 iph (ff_cold_wcs)
over the crossings, as `k_top` of `signoff sim signoff/escra.toml integ
--corner C` and `signoff sim signoff/crossings.toml integ --corner C` on the
channel's schematic at commit 955dee4. The figures below are from
`signoff sim signoff/escra.toml loop --corner C` on the extracted cells of
commit 2ad87db:

| corner | least pm | at | pm, iph = 0 | pm, 2.65 iph | fc, iph = 0 | fc, 2.65 iph |
|---|---|---|---|---|---|---|
| tt | 70.16° | 0.75 iph | 71.38° | 71.43° | 157 kHz | 263 kHz |
| ss_hot | 74.86° | 1.5 iph | 77.19° | 75.09° | 90 kHz | 168 kHz |
| ff_cold | 64.56° | 0.25 iph | 64.98° | 67.47° | 246 kHz | 384 kHz |
| sf | 70.09° | 0.75 iph | 71.32° | 71.35° | 157 kHz | 264 kHz |
| fs | 70.23° | 0.75 iph | 71.44° | 71.50° | 156 kHz | 263 kHz |

| corner | gain, iph = 0 | gain, 2.65 iph | overshoot | recovery |
|---|---|---|---|---|
| tt | 83.8 dB | 88.3 dB | 0.10 % | 11.1 us |
| ss_hot | 79.0 dB | 84.4 dB | 0 % | 11.5 us |
| ff_cold | 87.5 dB | 91.3 dB | 1.21 % | 10.5 us |
| sf | 83.8 dB | 88.3 dB | 0.11 % | 11.0 us |
| fs | 83.7 dB | 88.3 dB | 0.09 % | 11.1 us |

The gain is read at 10 Hz and rises with iph, so the dark pass holds the
least gain at every corner. The margin falls from the dark level to a minimum
and rises again towards 2.65 iph. The minimum lies at 0.25 iph at ff_cold,
4.56° over the row and 0.42° under the dark pass, at 0.75 iph at tt, sf and
fs, and at 1.25 to 1.5 iph at ss_hot (74.860° and 74.856°). These match the
one-off scan in steps of 0.25 iph on commit ec52edf, and the dark and 2.65 iph
passes read as they did on that commit. Between two levels the margin can
fall slightly below the least pass. A parabola through the least pass and its
two neighbours puts the minimum at most 0.021° lower (ff_cold, near
0.32 iph). The steps above 1.5 iph are coarser (0.5 and 0.65 iph), because
the margin only rises over them at every corner and crossing.

The nine passes double the bench's run time. Its ngspice run takes 48 to
57 s a corner (50.4 s at tt, 56.9 s at ff_cold), against 24 to 27 s with the
three passes of commit 068f649, about 4.3 s for each added pass. These are
wall times of `ngspice -b run.sp` with one thread, rerun in the folders that
`signoff sim signoff/escra.toml loop --corner C` wrote. The three-pass times
at sf and fs are from the nine-pass `run.sp` with the old `foreach` line.

The step from iph = 0 to 2.65 iph settles without ringing. In the recovery
case `int` falls to 0.45 V for 9 us, so `M_inj` can no longer feed the
detector and the output rails at 2.3 to 2.7 V. After `int` is reset to 2.8 V,
`in` is back within 1 mV of its level after 10.5 to 11.5 us. The OTA slews
from the rail at the folding current into 2.5 pF. The frame must hold reset
for at least that long after a saturated frame.

## Crossings

The ota, bias and caps benches were run once outside CI at the crossings of
`signoff/crossings.toml` with
`signoff sim signoff/crossings.toml BENCH --corner C --samples 0` on the
extracted cells of commit 214bd33, and the ota bench again after the range
scans changed. Every own row holds at each crossing but `bias_iref` at ff,
125 °C and 3.6 V, which reads 7.2825 nA against at most 7.28 nA (finding A4,
`todo:crossing:bias_iref_ff_hot_hv` in `signoff/pending`).

| crossing | gain | sat. margin | out range | tail | iref | fsink | C_comp |
|---|---|---|---|---|---|---|---|
| ss, -40 °C, 3.0 V | 102.4 dB | 0.498 V | 0.62 to 2.82 V | 0.566 uA | 6.74 nA | 0.983 uA | 2.536 pF |
| ff, 125 °C, 3.0 V | 99.7 dB | 0.139 V | 0.34 to 2.74 V | 0.601 uA | 7.17 nA | 0.971 uA | 2.537 pF |
| ss, 125 °C, 3.0 V, bcs | 100.9 dB | 0.223 V | 0.42 to 2.74 V | 0.599 uA | 7.13 nA | 0.957 uA | 2.290 pF |
| ff, -40 °C, 3.6 V, wcs | 102.4 dB | 0.412 V | 0.53 to 3.41 V | 0.573 uA | 6.84 nA | 1.012 uA | 2.783 pF |
| ff, 125 °C, 3.6 V | 99.7 dB | 0.140 V | 0.34 to 3.28 V | 0.604 uA | 7.28 nA | 0.976 uA | 2.537 pF |

The loop bench was run at the crossings with
`signoff sim signoff/crossings.toml loop --corner C` on the extracted cells of
commit 2ad87db, at the nine levels of iph. Its three rows hold at each
crossing.

| crossing | least pm | at | pm, iph = 0 | pm, 2.65 iph | gain, iph = 0 | gain, 2.65 iph | overshoot | recovery |
|---|---|---|---|---|---|---|---|---|
| ss, -40 °C, 3.0 V | 67.62° | 0.25 iph | 68.00° | 70.16° | 86.4 dB | 90.3 dB | 0.31 % | 11.2 us |
| ff, 125 °C, 3.0 V | 73.02° | 1.25 iph | 75.58° | 73.31° | 79.9 dB | 85.3 dB | 0 % | 11.4 us |
| ss, 125 °C, 3.0 V, bcs | 71.91° | 1.5 iph | 74.64° | 72.21° | 80.5 dB | 85.9 dB | 0.03 % | 11.2 us |
| ff, -40 °C, 3.6 V, wcs | 68.47° | 0.25 iph | 68.82° | 70.98° | 86.1 dB | 89.9 dB | 0.15 % | 10.8 us |
| ff, 125 °C, 3.6 V | 72.87° | 1.5 iph | 75.44° | 73.15° | 79.9 dB | 85.4 dB | 0 % | 11.6 us |

The cold crossings keep their least margin at 0.25 iph, as ff_cold does, and
the hot ones at 1.25 to 1.5 iph, as ss_hot does. At the three hot crossings
the passes at 1.25 and 1.5 iph differ by less than 0.003°. The least loop
gain is the dark pass's at every crossing, 79.9 dB at ff and 125 °C. The dark
and 2.65 iph passes read as they did on commit 955dee4.

The saturation margin is smallest at ff and 125 °C, where the stack unit's
V_GS, and so the sinks' V_DS, is lowest. The input range reaches from below
0 V to at least 2.06 V at every crossing.

## Hand comparisons

`make test` runs two plain ngspice decks on the schematic netlists at tt
(`tests/cases/ota_gain.sp`, `tests/cases/ota_loop.sp`) and holds their
figures against hand figures with `python -m escra.figures.ota`, within 0.25
in ratio, so a factor of 2 fails. The figures below are what those steps
printed on commit 214bd33.

| figure | measured | hand | ratio |
|---|---|---|---|
| open-loop gain | 1.375e5 (102.77 dB) | gm·(R_C ∥ R_B) = 6.974 uS × (19.9 Gohm ∥ 5.27 Tohm), 1.383e5 (102.81 dB) | 0.995 |
| loop crossover, iph = 0 | 162.8 kHz | Gm/(2π·2.5 pF) × 0.3819 (m_inj's share of the `in` node's conductance), 169.6 kHz | 0.960 |

R_C is the sinks' C side with the pair's output conductance on `dn`. Without
that conductance the hand gain would be 2.069e5, so the pair's drain sets a
third of the output resistance. The `in` pole (cd) is left out of the
crossover figure.
