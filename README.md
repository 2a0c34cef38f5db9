# ESCRA

ESCRA is a Python layout-primitive library for the 3.3 V devices of IHP
SG13G2 (`sg13_hv_nmos`, `sg13_hv_pmos`, `cap_cmim`, `rppd`). A cell is a TOML
description (`cells/<cell>.toml`: primitive, device sizes, unit pattern such
as `ABBA/BAAB`, dummies, guard ring, nets); ESCRA draws it from the kit's own
`SG13_dev` PCells under `klayout -zz`, adds gate contacts, wiring, rings and
pins with `klayout.db`, and writes the GDS and the cell's xschem schematic and
symbol. The library proves itself on one block: a buffered-direct-injection
readout channel for a linear infrared photodiode array, with a per-channel
5-bit trim of the detector bias.

Built so far: every primitive of the first release (the common-centroid
pair, the cascoded mirror with ratio, the binary-weighted current DAC, the
`cap_cmim` unit array and the switch with a half-size dummy, with their guard
rings) and twenty cells of the channel. They are the PMOS input pair
`ota_inpair` (`doc/ota_inpair.md`), the NMOS folding sinks `ota_nsink` and the
cascoded PMOS load `ota_pload` (`doc/ota_mirrors.md`), the bipolar 5-bit trim
DAC `trim_dac` (`doc/trim_dac.md`), and the capacitors `c_int`, `c_hold` and
`c_comp`, the switches `sw_rst`, `sw_thn`, `sw_thp`, `sw_sel` and `sw_pch`,
and the lone devices `m_inj`, `m_fol` and `m_fsink`
(`doc/channel_parts.md`). The OTA's tail `ota_tail`, its bias cells
`bias_feed`, `bias_ncas`, `m_tref` and `m_fbias`, and the OTA itself, a
drawn schematic of these cells (`schematics/ota.sch`), are in `doc/ota.md`.
The channel `bdi_channel` is drawn from the cells (`schematics/bdi_channel.sch`)
and is not laid out yet. Its frame, its benches and their figures on the
schematic, its trim calibration, and its first floorplan are in
`doc/bdi_channel.md`. What is not
built or not met yet stands in `signoff/pending`.

## Tools it needs

- KLayout (with the kit's PCells: `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`),
  ngspice, xschem, Magic and Netgen, on PATH;
- the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`);
- a Python 3.11 or newer with the `klayout` module (`$PYTHON_EXE`); `make`
  makes a venv from it (`build/venv`) and installs pytest there;
- `signoff`, the project's sign-off command (`signoff help`). It runs the kit's
  DRC deck, LVS and extraction with Magic and Netgen, every specification row
  at every corner and over mismatch, the rebuilt views and the planted faults.
  Only a last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that
  everything that failed is on the pending list `signoff/pending`.

## Two commands

    make          # builds every cell's views and the drawn schematics' netlists: build/gds, build/xschem, build/spice, build/lef, build/benches
    make test     # pytest, the geometry checks (make check), then signoff run signoff/escra.toml, whole

Both do their own set-up on a fresh machine (the venv, `$HOME/.xschem`).
`make test` ends with `N passed, N failed`; `.ci/run` is what CI runs: it
checks the tools, runs `make` and `make test`, and prints `signoff/pending`.
`make` also writes each cell's LEF abstract with Magic (`lef write -hide`) and
merges every cell into the library GDS `build/gds/escra.gds`, where each cell
is a top cell and a sub-cell whose name another cell took is renamed.

Other targets: `make check` (the project's own geometry checks: centroid,
dummies with a switch's half-dummy width, rings with Cont on every side and
tap bar, reading the built GDS), `make update-views` (copies freshly
written schematics, symbols and LEFs into `xschem/` and `lef/`, which are
committed and held equal to a fresh build by signoff's `rebuilt` check).

`python -m escra.figures.sizing paper` prints the readout paper's injection
and kTC conditions at the specification's point (`doc/sizing_conditions.md`).
`python -m escra.figures.trim table` prints the trim DAC's LSB table from
fresh nominal runs and the last `signoff run`, and checks its budgets
(`doc/trim_dac.md`). `python -m escra.figures.capacitance` holds a capacitor
array's measured value and mismatch against its drawn plates and the kit's
model, and `python -m escra.figures.charge` a switch's injected charge
against the channel charge and overlap of its device
(`doc/channel_parts.md`). `python -m escra.figures.ota` holds the OTA's
open-loop gain and the injection loop's crossover against their hand
figures (`doc/ota.md`). `python -m escra.figures.inject`,
`python -m escra.figures.integ`, `python -m escra.figures.power` and
`python -m escra.figures.bus` hold the channel benches' figures against hand
figures: the plain direct-injection case against the large-signal efficiency
and the channel's loss against 1/(1 + g_in·rd), the integrator's slope
against 1/(C_int + C_hold), each phase's mean current against the static
current plus the charge the phase carries, and the bus settling against the
follower's charging current into 2 pF (`doc/bdi_channel.md`).
`python -m escra.figures.hold` holds the hold bench's memory against the
share of the last frame that a hold without tracking keeps, and
`python -m escra.figures.transfer` the transfer bench's bus slope against the
follower's gain over C_int + C_hold. `python -m escra.figures.normality`
holds the dark levels of the dark bench's 16 samples against a normal spread
by their mean absolute deviation over sigma. `make test` runs all twelve.

`python -m escra.calibration trim` is the channel's trim calibration, which
signoff runs as the `trim` bench once per corner and mismatch sample: it
searches the 5-bit code on the operating point, keeps it, and prints the bias
error over θ. `python -m escra.calibration dark` does the same and prints the
dark output level, and `python -m escra.calibration summary` gathers every
sample's row into `build/trim/trim_table.csv` (`doc/bdi_channel.md`).

`python -m escra build CELL` builds one cell. Bad input stops with one line
naming the cell and the parameter, exit code 2, and leaves no GDS. Bad input
is an unknown primitive, an unbalanced pair pattern, a mirror pattern whose
sides cannot share A's centroid, a side with no units, a size that is not
positive, off the 5 nm grid or below the PCell minimum (a cascode's too),
`dummies < 1`, an unknown ring, a kit path that is not ihp-sg13g2, or a PCell
that comes back empty. The mirror's description keys are in
`doc/ota_mirrors.md`, the DAC's in `doc/trim_dac.md`, and the capacitor
array's and the switch's in `doc/channel_parts.md`.

## Layout of the repository

    escra/        the library (runs inside klayout -zz and under $PYTHON_EXE)
      checks/     the project's own geometry checks (make check)
      figures/    hand figures held against the kit's models and signoff's runs
    cells/        one TOML per cell
    xschem/       generated schematics and symbols (committed; first line says so)
    schematics/   drawn schematics and symbols of blocks made of cells (the OTA)
    lef/          generated LEF abstracts (committed; first line says so)
    scripts/      build scripts: Magic's LEF writer, the library GDS merge
    benches/      xschem testbenches; their .control scripts print "name = value"
    signoff/      escra.toml, escra.limits.toml and pending (copies of the lock)
    tests/        pytest; tests/cases (inputs written here), tests/fixtures
                  (taken from elsewhere), tests/faults (deliberate test bugs)
    doc/          datasheets, studies and doc/design_review.rst, the one review table
