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
| recharge | 3.055 us, from `th` falling to `pch` rising | `rst` (from 55 ns after `th` falls) | `C_int` back to `vrst`: 1 pF × 1.08 V at iph (1.55 V at the integ sweep's top), and the detector's 0.16 uA from `vrst` |
| select slot | 4 us, from `pch` rising to `th` rising | `rst`; `pch` for 200 ns; after a 55 ns gap, `sel` until 55 ns before the slot ends | the bus from vss to the held level: 2 pF × up to 1.5 V (dark), and the detector's current from `vrst` |
| wait (a tile's other slots) | 4 us each | `rst` | the detector's current from `vrst` |
| preset | 2 us, from `th` rising to `rst` falling | `rst`, `th` | `C_hold` back to `vrst`: 0.5 pF × up to 1.55 V, and the detector's current from `vrst` |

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
carries cbus to ground. The lowest usable `int` level is set by the follower
and its sink, not by `M_inj` (second review, case R2.2). At 2.5 iph and
ff_cold the held level (0.54 V) is below the follower's range and the bus
sits at 8 mV, so that level is past the end of the swing there.

RESULTS_PLACEHOLDER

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
