# ota_nsink and ota_pload: the OTA's cascoded mirrors

The channel's OTA is a folded cascode with a PMOS input pair (`ota_inpair`).
Its current sources come from the `mirror` primitive. `ota_nsink` holds the
NMOS folding sinks with their reference, and `ota_pload` holds the cascoded
PMOS mirror load. Both are built by `make` from `cells/ota_nsink.toml` and
`cells/ota_pload.toml`.

```
 vdd ─┬─────────────── ota_pload ─────────────┐
      │  A (diode side): pa ── cascode ── pd ─┐│ B: pb ── cascode ── out
      │                                       ││
 tail 0.6 uA ── ota_inpair ── dp, dn          pd         out
                               │  │           │           │
      ota_nsink:   B cascode (pd) │   C cascode (out)     (ncas)
                   B sink ── dp ──┘   C sink ── dn        (nbias)
                   A: reference, 0.25 uA into nbias
```

Each folding sink carries 0.5 uA: the pair's 0.3 uA and a folding current
I_f of 0.2 uA, which flows up through the NMOS cascode into the load. The
trim DAC will move up to 0.1 uA on each folding node, so I_f stays positive
with room to spare. The OTA then draws 0.6 uA (tail) plus 0.4 uA (two folding
branches) plus the 0.25 uA reference, 1.25 uA in all before its cascode bias
branch.

## Ports

| cell | port | direction | what it is |
|---|---|---|---|
| ota_nsink | `nbias` | in | gate of every sink unit, and the reference's cascode drain (0.25 uA goes in here) |
| ota_nsink | `ncas` | in | gate of every NMOS cascode (about 1.0 V) |
| ota_nsink | `na` | out | reference's mid node (between its unit and its cascode) |
| ota_nsink | `dp`, `dn` | out | folding nodes: the B and C sinks' drains, where the pair's drains join |
| ota_nsink | `pd` | out | B cascode's drain, to the load's diode side |
| ota_nsink | `out` | out | C cascode's drain, the OTA output |
| ota_nsink | `vss` | inout | sources, substrate, dummies and the ptap ring |
| ota_pload | `pd` | in | gate of every load unit, and the diode side's cascode drain |
| ota_pload | `pcas` | in | gate of every PMOS cascode (about vdd - 1.0 V) |
| ota_pload | `pa`, `pb` | out | mid nodes of the diode side A and the output side B |
| ota_pload | `out` | out | B cascode's drain, the OTA output |
| ota_pload | `vdd` | inout | sources, the well, dummies and the ntap ring |
| ota_pload | `vss` | inout | the ptap ring outside |

The cascode gates `ncas` and `pcas` come from the level above. No bias cell is
built yet, so the benches hold them with voltage sources.

## Sizing

| item | ota_nsink | ota_pload |
|---|---|---|
| device | `sg13_hv_nmos` | `sg13_hv_pmos` |
| unit W/L | 4u/8u | 2u/8u |
| cascode W/L | 4u/2u | 2u/2u |
| pattern | `BCACB/CBABC` (A 2, B 4, C 4 units) | `ABBA` (A 2, B 2) |
| ratio | 2 (0.25 uA to 0.5 uA a sink) | 1 (0.2 uA) |
| current a unit | 0.125 uA | 0.1 uA |
| gm/Id of a unit at tt | 16.66 /V | 10.05 /V |
| dummies | 1 at each end of every row | 1 at each end of every row |
| ring | ptap on `vss` | ntap on `vdd` inside, ptap on `vss` outside |
| size (signoff's area) | 74.4 x 40.5 um, 3013.5 um² | 66.8 x 18.7 um, 1251.6 um² |

Both cells are wider than the channel's 50 um, so the channel will place
them turned by 90°. Each pattern row is built twice: a row of mirror units, and a row of cascodes
above it, column for column. A cascode narrower than its unit is centred in
the column, so each letter's cascodes share the unit row's centroid.

The offset budget of the OTA is 2.5 mV (design review, row B2). At tt, with
the pair's gm of 7.12 uS a side, it is split as follows.

| part | share | what it allows |
|---|---|---|
| input pair | 1.13 mV | (hand figure, `doc/ota_inpair.md`) |
| folding sinks, B against C | 1.6 mV | sigma of (I_B - I_C)/I of 1.6 mV × 7.12 uS / 0.5 uA = 2.28 % |
| load, B against A | 0.9 mV | 0.9 mV × 7.12 uS / 0.2 uA = 3.2 % |
| trim DAC | 0.9 mV | (next issue) |
| in quadrature | 2.36 mV | |

A unit's current error is gm/Id times its threshold error, so the sinks sit
in long channels (L = 8 um) with a large area. The 4u/8u unit gives 1.46 %
between B and C at tt by the Pelgrom figure below, inside the 2.28 %. The
current-factor term adds under 0.11 %.

The output resistance of either side is gm·ro·ro of its cascode, tens of
gigaohms. The OTA's gain of 60 dB at the ss_hot gm of 5.2 uS needs only
192 Mohm for both sides in parallel, so each side is held to 0.4 Gohm.

## Benches

`benches/tb_nsink.sch` holds `ota_nsink` where the OTA holds it. The bench
pushes 0.25 uA into `nbias`, sets `ncas` to 1.0 V, injects the pair's 0.3 uA
into `dp` and `dn`, and holds `pd` 1.0 V below vdd and `out` at 1.4 V. A sink's
current is its cascode's current plus the injection.

`benches/tb_pload.sch` draws 0.2 uA out of `pd`, sets `pcas` 1.0 V below vdd
and holds `out` at 1.4 V.

| figure | bench | what it is |
|---|---|---|
| `ratio_b_pct`, `ratio_c_pct` | nsink | 100 (I / (2 I_ref) - 1) of sink B and sink C |
| `match_pct` | nsink | 100 (I_B - I_C) / their mean |
| `ratio_b_pct` | pload | 100 (I_out / I_ref - 1) |
| `rout_b_gohm`, `rout_c_gohm` | both | 1 / I from an ac run at 1 Hz with 1 V on that output |
| `gm_over_id` | both | of the mirror units, from a 1 % step of I_ref |
| `mid_b_v` | both | V_DS of the output units (nsink: `dp`; pload: vdd - `pb`) |

## Rows and results

The rows are the project's own, in `signoff/escra.toml`, each with its reason
beside it. The figures below come from the `signoff run signoff/escra.toml`
step of `.ci/run` on a clean clone of commit 0b56ec4 (8 cores, extracted
netlists, seeds 1 to 30 at every corner).

| row | limit | worst | where |
|---|---|---|---|
| `nsink_ratio_b` | within ±5 % | 0.153 % | ff_cold |
| `nsink_ratio_c` | within ±5 % | 0.121 % | ff_cold |
| `nsink_ratio_b_sigma` | sigma at most 2.5 % | 2.158 % | ff_cold |
| `nsink_ratio_c_sigma` | sigma at most 2.5 % | 2.341 % | ff_cold |
| `nsink_match` | within ±0.5 % | 0.031 % | ff_cold |
| `nsink_match_sigma` | sigma at most 2.2 % | 1.558 % | ff_cold |
| `nsink_rout_b` | at least 0.4 Gohm | 1.908 Gohm | ff_cold |
| `nsink_rout_c` | at least 0.4 Gohm | 18.31 Gohm | ff_cold |
| `pload_ratio_b` | within ±2 % | 0.004 % | ss_hot |
| `pload_ratio_b_sigma` | sigma at most 3.2 % | 1.221 % | ff_cold |
| `pload_rout_b` | at least 0.4 Gohm | 118.0 Gohm | ss_hot |

The sinks' sigma is worst at ff_cold, where the units' gm/Id rises to 19.4.
`nsink_ratio_c_sigma` keeps 6 % of margin there. `rout_b` falls to 1.9 Gohm
at ff_cold because B's cascode then sees 2.2 V across it (pd at 2.6 V with a
3.6 V supply). In the OTA, `pd` is the load's diode node, so that resistance
does not set the gain.

## Hand comparisons

**Mismatch.** `escra.figures.sizing.mirror_ratio_terms` takes the kit's
mismatch parameters as for the pair. A unit's current sigma is
sqrt((gm/Id · A_VT/sqrt(WL))² + sigma_beta²), and a ratio between sides of
n_ref and n_out units has sqrt(1/n_ref + 1/n_out) times it. `make test` holds
the tt sigmas against it with the units' gm/Id at tt. A mirror's sigma grows
with gm/Id, so the other corners are not compared with the tt figure.

| row | hand figure | 30 samples (ratio) | 300 samples (ratio) |
|---|---|---|---|
| `nsink_ratio_b_sigma` (B 4 against A 2) | 1.789 % | 1.851 % (1.035) | 1.768 % (0.988) |
| `nsink_match_sigma` (B 4 against C 4) | 1.460 % | 1.340 % (0.918) | 1.464 % (1.003) |
| `pload_ratio_b_sigma` (B 2 against A 2) | 1.146 % | 1.016 % (0.887) | not run |

The 30-sample comparisons pass within 0.25 and the 300-sample ones within
0.12, so a factor of 2 fails both, and a factor of sqrt(2) fails the second.
The figures come from the same `.ci/run` of 0b56ec4: its `signoff run`
and its `signoff sim signoff/escra.toml nsink --corner tt --samples 300`.
The load has no 300-sample run in `make test`.

**Output resistance.** `tests/test_mirror.py` runs `tests/cases/rout_nsink.sp`
and `rout_pload.sp` in plain ngspice on the schematic netlists at tt. Each
deck prints the ac reading and the output side's gm, gmb and gds of its
cascodes and units, and the test computes R_out = r_c + r_u + (gm_c + gmb_c)
r_c r_u (`escra.figures.sizing.cascode_rout`). It must agree within 0.25. The
figures below are what the test printed under `pytest -s tests/test_mirror.py`
before commit 0b56ec4.

| side | ac reading | hand figure | ratio |
|---|---|---|---|
| ota_nsink C (4 units) | 26.05 Gohm | 26.06 Gohm | 1.000 |
| ota_pload B (2 units) | 761.0 Gohm | 769.1 Gohm | 0.989 |

## Crossings

The corners' crossings were run once outside CI with
`signoff sim signoff/crossings.toml BENCH --corner C`. That configuration
adds the four corners below to `signoff/escra.toml`. Each line
is the nominal run and the sigma of 30 mismatch samples on the extracted
netlists.

| corner | nsink ratio B / C | nsink sigma B / C / match | nsink rout B / C | pload ratio | pload sigma | pload rout |
|---|---|---|---|---|---|---|
| ss, -40 °C, 3.0 V | 0.154 / 0.146 % | 2.07 / 2.25 / 1.50 % | 11.3 / 15.7 Gohm | 0.014 % | 1.05 % | 29.6 Gohm |
| ff, 125 °C, 3.0 V | 0.158 / 0.155 % | 1.52 / 1.65 / 1.11 % | 40.4 / 45.1 Gohm | 0.005 % | 0.84 % | 118.8 Gohm |
| ss, 125 °C, 3.0 V, res and cap bcs | 0.095 / 0.092 % | 1.47 / 1.59 / 1.07 % | 32.3 / 41.0 Gohm | 0.004 % | 0.81 % | 118.0 Gohm |
| ff, -40 °C, 3.6 V, res and cap wcs | 0.153 / 0.121 % | 2.16 / 2.34 / 1.56 % | 1.9 / 18.3 Gohm | 0.001 % | 1.22 % | 856.3 Gohm |

Every row holds at each crossing. The mirrors have no resistor or capacitor,
so the res and cap settings change nothing: those two lines equal ss_hot and
ff_cold. At ss and -40 °C the load's units keep only 0.128 V of V_SD (pcas
held at vdd - 1.0 V), so a bias that tracks the load's threshold is needed
before the OTA is closed.

## Description keys

A mirror's description (`primitive = "mirror"`) has `[device]` (type, w, l
of the units), `[cascode]` (w, l), `[array]` (pattern, dummies), `[ring]`, and
`[nets]` with `gate`, `cascode_gate`, `rail` (the units' sources), `bulk`,
`dummy`, and a table `[nets.X]` for each letter with its `mid` and `out`
nets. `A` is the reference side. The letter `D` is kept for dummies. Every
letter's units must share A's centroid exactly in the pattern, and every
letter needs a mid net of its own.
