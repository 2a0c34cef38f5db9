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
    A: 2 diode      B: 12 units    A: 1 unit       B: 2 units      load, gate pd,
    stacks (q, pcas) tail 0.5 uA   ncas stack feed fbias feed      cascodes on pcas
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
| `out` | out | to `M_inj`'s gate and `C_comp` |
| `fbias` | out | gate of the follower's sink `m_fsink` (1.0 uA) |
| `vdd`, `vss` | inout | supplies |

## The cells

| cell | primitive | devices | what it does | size (um, LEF) |
|---|---|---|---|---|
| `ota_tail` | mirror, PMOS | 1u/2u units and cascodes, `BBBABBB/BBBABBB` | A: two stacks of two diodes, which set `q` and `pcas`. B: the tail, 12 units | 40.55 x 27.97 |
| `bias_feed` | mirror, PMOS | as `ota_tail`, `BAB` | A feeds the `ncas` stack (1 unit), B feeds `m_fbias` (2 units) | 27.75 x 16.67 |
| `bias_ncas` | mirror, NMOS | 2u/2u units, 0.3u/4u cascodes, `AAABAAA` | A: six stacks of two diodes, which set `nd` and `ncas`. B: one unit pulls `iref` out of the DAC | 55.43 x 13.85 |
| `m_tref` | switch (lone), NMOS | 2.7u/8u | the tail reference: `ibias`'s mirror pulls the `ota_tail` stacks | 33.23 x 8.40 |
| `m_fbias` | switch (lone), NMOS diode | 1u/8u | the follower sink's diode, 1:10 to `m_fsink` (10u/8u) | 32.63 x 6.70 |

The lone devices come from the `switch` primitive. A lone device may now be a
diode (gate on its drain); a switch with a half dummy still may not.

## Bias

`ibias` feeds the sink reference of `ota_nsink` directly. `m_tref` copies it
in the ratio 2.7u/8u to 2 x 4u/8u and pulls the two stacks of `ota_tail`. Each
stack is a diode unit on `q` under a diode cascode on `pcas`, so `pcas` sits
two PMOS V_SG under vdd. The tail and the feeds mirror the stacks on `q` with
their cascodes on `pcas`. A cascode at the stack cascode's density leaves its
unit one V_SG of V_SD, about 0.5 V above V_DSAT, at every corner (finding M3
left 0.128 V with `pcas` fixed at vdd - 1.0 V).

`bias_feed` A feeds the six stacks of `bias_ncas`: each is a diode unit on `nd`
under a diode cascode on `ncas`, so `ncas` sits two NMOS V_GS above ground, and
the folding sinks' units keep V_DS = V_GS of a stack unit. `bias_ncas` B is a
seventh unit and cascode on the same gates: it pulls one sixth of the stack
current out of the DAC's `iref`. `bias_feed` B feeds `m_fbias`.

The bias bench (`benches/tb_bias.sch`) joins the bias cells as the OTA does,
with an ammeter in every branch. Figures of the `signoff run --only spec` of
commit df151fa (extracted netlists):

| branch | drawn ratio | tt | ss_hot | ff_cold | sf | fs | ratio error at tt |
|---|---|---|---|---|---|---|---|
| tail reference (`m_tref`) | 0.3375 of `ibias` | 83.8 nA | 84.2 | 83.8 | 83.9 | 83.8 | -0.66 % |
| tail | 6 x the reference | 503 nA | 505 | 503 | 503 | 503 | 0.00 % |
| `ncas` stack | 1/2 of the reference | 41.9 nA | 42.1 | 41.9 | 41.9 | 41.9 | 0.00 % |
| `fbias` diode | 1 x the reference | 83.8 nA | 84.2 | 83.8 | 83.9 | 83.8 | 0.00 % |
| `iref` | 1/6 of the `ncas` stack | 6.99 nA | 7.02 | 7.00 | 7.00 | 6.99 | +0.11 % |
| follower sink | 10 x `fbias` | 0.986 uA | 0.943 | 1.035 | 0.984 | 0.989 | +17.7 % |

The follower sink runs 12 to 24 % above its drawn 1:10, because the 1u wide
diode has a higher threshold than the 10u wide sink. The diode current of
84 nA was chosen with that error, so the sink lands within 6 % of 1.0 uA. The
PMOS ratios are exact because every cascode source sits at `q`.

The tail is 0.5 uA, not the plan's 0.6 uA. At 0.6 uA the loop kept 59.65° in
the dark at ff_cold with 2 pF of `C_comp`, and more capacitance does not fit
the capacitor column. At 0.5 uA the pair's gm falls by about 17 %, so the
trim LSB in mV rises by as much (0.83 mV at ss_hot by the LSB table's
scaling, residual about 0.71 mV against its 0.8 mV budget), the range widens
to about 7.1 mV at ff_cold, and the OTA draws 0.1 uA less.

## Supply current

The OTA with its bias draws 1.467 to 1.468 uA from vdd at every corner,
`ibias` included and the follower sink excluded (row `ota_idd`, at most
1.61 uA). The parts: tail 0.50, folding branches about 0.54, sink reference
0.25, DAC 0.06, tail reference 0.084, `ncas` stack 0.042 and `fbias` diode
0.084 uA. The plan's budget of architecture section 5.1 is 1.25 uA for the
tail, folding branches and reference, 0.06 uA for the DAC and at most
0.1 uA for each other reference branch (finding C2). Every reference branch
stays under 0.1 uA (row `bias_ref_max`, 0.0842 uA worst).

## Benches and rows

| bench | figures |
|---|---|
| `ota` | `gain_db`, `cm_low_v`, `cm_high_v`, `out_low_v`, `out_high_v`, `idd_ua`, `sat_margin_v` and its parts |
| `offset` | `offset_mv`, the input offset at code 16 with the output at 1.2 V |
| `bias` | every branch current and its ratio error, `ref_max_ua` |
| `loop` | `pm_deg`, `gain_db` and `fc_hz` at iph = 0 and 2.5 iph, `step_overshoot_pct`, `recover_us` |

The OTA has no layout of its own yet, so its benches hold the drawn schematic
with every cell's extracted netlist. The wiring between the cells is not in
these figures.

Results of the `signoff run --only spec` of commit df151fa:

| row | limit | worst | corner |
|---|---|---|---|
| `ota_gain` | at least 60 dB | 99.64 dB | ss_hot |
| `ota_cm_low` | at most 0.325 V | 0.035 V | sf |
| `ota_cm_high` | at least 0.725 V | 2.03 V | ss_hot |
| `ota_out_low` | at most 0.9 V | 0.545 V | ff_cold |
| `ota_out_high` | at least 2.0 V | 2.70 V | ss_hot |
| `ota_sat_margin` | at least 0.1 V | 0.233 V (sinks) | ss_hot |
| `ota_idd` | at most 1.61 uA | 1.468 uA | ss_hot |
| `ota_offset_sigma` | at most 2.5 mV | 1.506 mV | ss_hot |
| `bias_ref_max` | at most 0.1 uA | 0.0842 uA | ss_hot |
| `bias_tail` | 0.45 to 0.55 uA | 0.505 uA | ss_hot |
| `bias_iref` | 6.72 to 7.28 nA | 6.988 to 7.022 nA | fs, ss_hot |
| `bias_fsink` | 0.9 to 1.1 uA | 0.943 uA (1.035 most) | ss_hot (ff_cold) |
| `pm_deg` | at least 60° | 63.7° | ff_cold, iph = 0 |
| `loop_gain` | at least 60 dB | 79.3 dB | ss_hot, iph = 0 |
| `loop_overshoot` | at most 10 % | 1.78 % | ff_cold |

The offset sigma is 1.29 to 1.51 mV over the corners, against the stretch
row's 2.5 mV. The Pelgrom figures of the parts at tt are 1.13 mV for the pair
(`doc/ota_inpair.md`) and 1.46 % for the sinks' match and 1.15 % for the
load's ratio (`doc/ota_mirrors.md`), which the pair's gm turns into offset.

## The injection loop

The loop is broken at `M_inj`'s gate with Tian's probe. `C_comp` is two
`c_comp` arrays in parallel, 2 pF and 16 units (finding C1). With 1 pF the
dark case at ff_cold kept only 45.5° in a schematic run. The phase margin and
crossover of the same run as above:

| corner | iph = 0 | fc | iph = 2.5 iph | fc | overshoot | recovery |
|---|---|---|---|---|---|---|
| tt | 70.9° | 168 kHz | 71.2° | 282 kHz | 0.05 % | 9.1 us |
| ss_hot | 77.3° | 95 kHz | 75.5° | 176 kHz | 0 % | 8.5 us |
| ff_cold | 63.7° | 269 kHz | 66.3° | 420 kHz | 1.78 % | 9.6 us |
| sf | 70.9° | 169 kHz | 71.1° | 283 kHz | 0.06 % | 9.1 us |
| fs | 71.0° | 168 kHz | 71.3° | 281 kHz | 0.05 % | 9.1 us |

The dark case at ff_cold keeps the least margin, 3.7°, as finding C1
predicted. The step from iph = 0 to 2.5 iph settles without ringing. In the
recovery case `int` falls to 0.45 V for 9 us, so `M_inj` can no longer feed
the detector and the output rails at 2.3 to 3.2 V. After `int` is reset to
2.8 V, `in` is back within 1 mV of its level after 8.5 to 9.6 us. The OTA
slews from the rail at the folding current into 2 pF. The frame must hold
reset for at least that long after a saturated frame.

## Crossings

The ota, offset, bias and loop benches were run once outside CI at the
crossings of `signoff/crossings.toml` with
`signoff sim signoff/crossings.toml BENCH --corner C --samples 0` on the
extracted cells of commit dc2bad7. Every own row holds at each
crossing.

| crossing | gain | sat. margin | out range | tail | iref | fsink | pm dark / lit | overshoot | recovery |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 °C, 3.0 V | 101.4 dB | 0.510 V | 0.62 to 2.80 V | 0.495 uA | 6.87 nA | 1.002 uA | 66.9° / 69.2° | 0.50 % | 9.2 us |
| ff, 125 °C, 3.0 V | 98.6 dB | 0.150 V | 0.35 to 2.70 V | 0.507 uA | 7.06 nA | 0.956 uA | 73.8° / 75.7° | 0 % | 8.4 us |
| ss, 125 °C, 3.0 V, bcs | 99.6 dB | 0.233 V | 0.42 to 2.70 V | 0.505 uA | 7.02 nA | 0.943 uA | 72.7° / 74.8° | 0 % | 8.3 us |
| ff, -40 °C, 3.6 V, wcs | 101.4 dB | 0.425 V | 0.54 to 3.39 V | 0.503 uA | 7.00 nA | 1.035 uA | 67.7° / 70.1° | 0.25 % | 9.8 us |
| ff, 125 °C, 3.6 V | 98.6 dB | 0.151 V | 0.35 to 3.16 V | 0.510 uA | 7.17 nA | 0.962 uA | 73.7° / 75.6° | 0 % | 8.5 us |

The saturation margin is smallest at ff and 125 °C, where the stack unit's
V_GS, and so the sinks' V_DS, is lowest. The input range reaches from 0 V or
below to at least 2.03 V at every crossing.

## Hand comparisons

`make test` runs two plain ngspice decks on the schematic netlists at tt
(`tests/cases/ota_gain.sp`, `tests/cases/ota_loop.sp`) and holds their
figures against hand figures with `python -m escra.figures.ota`, within 0.25
in ratio, so a factor of 2 fails. The figures below are what those steps
printed on commit 51b446d.

| figure | measured | hand | ratio |
|---|---|---|---|
| open-loop gain | 1.210e5 (101.66 dB) | gm·(R_C ∥ R_B) = 6.053 uS × (20.2 Gohm ∥ 4.03 Tohm), 1.216e5 (101.70 dB) | 0.995 |
| loop crossover, iph = 0 | 175.6 kHz | Gm/(2π·2.0 pF) × 0.3816 (m_inj's share of the `in` node's conductance), 183.8 kHz | 0.956 |

R_C is the sinks' C side with the pair's output conductance on `dn`. Without
that conductance the hand gain would be 1.755e5, so the pair's drain sets a
third of the output resistance. The `in` pole (cd) is left out of the
crossover figure.
