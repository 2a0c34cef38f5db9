# bdi_channel: rules and floorplan of the part not built yet

The readout channel (`../shared/architecture.md` section 5 holds the plan) is
not built: no schematic, layout or bench of it exists, and every row of the
specification that names it stands in `signoff/pending`. Its parts are built
(`doc/ota_inpair.md`, `doc/ota_mirrors.md`, `doc/trim_dac.md`,
`doc/channel_parts.md`), except the OTA's tail and its cascode bias. This page
holds the rules the channel must keep beyond the plan, each with where it
came from, and the first floorplan.

## Rules

1. **Reset after hold, until the next integration.** From the end of
   integration (hold opens) until the next integration starts, the reset
   switch holds `C_int` at `vrst`. Otherwise `M_inj` drains `C_int` to `in`
   within about 7 us, the loop loses control and the OTA winds up into the
   next frame. The reset current in that phase counts in `power`. Bench row
   to add: the frame after a 20 us select slot against a first frame.
   (Second review, case 1: `doc/design_review.rst`.)
2. **Lowest usable integration level from the follower.** The lowest usable
   `int` level is where the follower's sink leaves saturation or the
   follower's gain leaves its straight part, not where `M_inj` runs out. Size
   the follower and its sink so that the 1.5 V sweep from the dark level stays
   above it at every corner. Bench row to add: bus voltage against injected
   charge over the 1.5 V swing, end-point nonlinearity, at every corner.
   (Second review, case 2: `doc/design_review.rst`,
   `doc/studies/follower_low_end.sp`.)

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
