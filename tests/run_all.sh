#!/usr/bin/env bash
# make test: every step
set -u
cd "$(dirname "$0")/.."
PY=build/venv/bin/python
mkdir -p build
results=build/test-steps
: > "$results"

step() {  # step NAME COMMAND...
  local name=$1; shift
  local began=$(date +%s)
  echo "=== $name: $*"
  "$@"
  local rc=$?
  echo "$name $rc" >> "$results"
  echo "=== $name: exit $rc, $(( $(date +%s) - began )) s"
}

# The Pelgrom comparisons read the sigma rows that signoff just measured. The
# 30-sample ones pass within 0.25 of the hand figure, so a factor of 2 fails.
# The 300-sample ones (scatter about 4 %) pass within 0.12, so a factor of
# sqrt(2) fails too. A mirror's hand figure is taken at tt with its units'
# gm/Id there (nsink 16.66 and pload 10.05 /V, from the benches' 1 % step of
# the reference current), because its sigma grows with gm/Id from corner to corner.
VALUES=build/signoff/escra/spec/values.csv
NSINK="cells/ota_nsink.toml --corner tt --gm-over-id 16.66"
PLOAD="cells/ota_pload.toml --corner tt --gm-over-id 10.05"
# The DAC's MSB step against Pelgrom with its units' gm/Id at 1.75 nA (dac
# bench: 25.19 /V at tt, 17.75 at ss_hot).
DAC="cells/trim_dac.toml --gm-over-id"

# Run the tests beside the checks and the sign-off: they read only the built
# views and write in temporary folders, and mostly keep one core busy.
step pytest "$PY" -m pytest -q -p no:cacheprovider --junitxml=build/pytest.xml tests > build/pytest.log 2>&1 &
tests_pid=$!
step check make --no-print-directory check
# signoff's faults check gives each fault an equal share of -j, so with five
# faults on eight cores every fault would run its simulations one at a time,
# and the pair-halved fault's 150 trim runs alone took 701 s (.ci/run of
# 0b96877). With -j at the cores times the faults each fault may run as wide
# as the machine, and the runs share its cores.
FAULTS=$(grep -c '^\[\[fault\]\]' signoff/escra.toml)
step signoff signoff run signoff/escra.toml -j $(( $(nproc) * FAULTS ))
wait $tests_pid
cat build/pytest.log

# hold the measured sigmas against the hand figures
step pelgrom30 "$PY" -m escra.figures.sizing compare-values $VALUES cells/ota_inpair.toml --tol 0.25
step nsink_ratio30 "$PY" -m escra.figures.sizing compare-values $VALUES $NSINK --row nsink_ratio_b_sigma --between B/A --tol 0.25
step nsink_match30 "$PY" -m escra.figures.sizing compare-values $VALUES $NSINK --row nsink_match_sigma --between B/C --tol 0.25
step pload_ratio30 "$PY" -m escra.figures.sizing compare-values $VALUES $PLOAD --row pload_ratio_b_sigma --between B/A --tol 0.25
step sim300 signoff sim signoff/escra.toml pair --corner tt --samples 300
step pelgrom300 "$PY" -m escra.figures.sizing compare-values build/signoff/escra.sim.pair/spec/values.csv cells/ota_inpair.toml --tol 0.12
step nsink_sim300 signoff sim signoff/escra.toml nsink --corner tt --samples 300
step nsink_ratio300 "$PY" -m escra.figures.sizing compare-values build/signoff/escra.sim.nsink/spec/values.csv $NSINK --row nsink_ratio_b_sigma --between B/A --tol 0.12
step nsink_match300 "$PY" -m escra.figures.sizing compare-values build/signoff/escra.sim.nsink/spec/values.csv $NSINK --row nsink_match_sigma --between B/C --tol 0.12

step dac_step30 "$PY" -m escra.figures.sizing compare-values $VALUES $DAC 25.19 --corner tt --row dac_step_sigma --tol 0.25
step dac_step30_hot "$PY" -m escra.figures.sizing compare-values $VALUES $DAC 17.75 --corner ss_hot --row dac_step_sigma_hot --tol 0.25

# The capacitors against the drawn plates: the value at tt within 5 % (the
# extraction adds up to 2 % of wiring), the sigma/mean within 0.25 of the
# kit's 1 % over the square root of a unit's area, summed over the plates.
CAPLOG=build/capvalue/spec/caps/tt/run.log
step caps_sim signoff sim signoff/escra.toml caps --corner tt --samples 0 --out build/capvalue
for cell in c_int c_hold c_comp; do
  step ${cell}_value "$PY" -m escra.figures.capacitance compare-value $CAPLOG cells/$cell.toml --figure ${cell}_pf --tol 0.05
  step ${cell}_sigma30 "$PY" -m escra.figures.capacitance compare-sigma $VALUES cells/$cell.toml --row ${cell}_sigma --corner tt --tol 0.25
done

# The reset switch's charge with its dummy held off against W L Cox (V_GS - V_T) / 2
# and the overlap term, within 35 %, so a factor of 2 or the wrong sign fails.
step switch_sim signoff sim signoff/escra.toml switch --corner tt --samples 0 --out build/charge
step rst_charge "$PY" -m escra.figures.charge compare build/charge/spec/switch/tt/run.log cells/sw_rst.toml \
  --figure rst_q_nodummy_fc --node 2.8 --gate-on 0 --gate-off 3.3 --tol 0.35

# The OTA's open-loop gain against gm (R_C || R_B) and the injection loop's
# crossover against Gm/(2 pi C_comp) times m_inj's share of in, within 0.25 at
# tt on the schematic netlists, so a factor of 2 fails.
OTALOGS=build/ota_figures
step ota_gain_sim "$PY" -m escra.figures.ota run tests/cases/ota_gain.sp $OTALOGS/gain/run.log
step ota_gain "$PY" -m escra.figures.ota gain $OTALOGS/gain/run.log --tol 0.25
step ota_loop_sim "$PY" -m escra.figures.ota run tests/cases/ota_loop.sp $OTALOGS/loop/run.log
step ota_crossover "$PY" -m escra.figures.ota crossover $OTALOGS/loop/run.log --tol 0.25

# the LSB table and its budgets, and the DAC and reach benches against hand figures
step trim_table "$PY" -m escra.figures.trim table

# Every trim sample of the signoff step in one table (build/trim/trim_table.csv),
# with the sigma before trim held against the LSB table's population figure.
step trim_summary "$PY" -m escra.calibration summary
step paper "$PY" -m escra.figures.sizing paper

# The channel benches' hand figures read the tt logs of the signoff step
# above, which empties its folder first, so a log it did not write is missing
# and the step fails.
SPECLOGS=build/signoff/escra/spec

# The bus's dark settling at tt against the follower's charging current into
# 2 pF, within 0.25 so a factor of 2 fails. The current is EKV's law set by
# m_fol's gm + gmb and current at the settled level, with sel's on-resistance
# in series, from a deck that puts the follower at the bench's dark level.
BUSLOG=$SPECLOGS/bus/tt/run.log
FOLLOWERLOG=build/bus_figures/follower/run.log
step bus_follower_sim "$PY" -m escra.figures.bus run tests/cases/bus_follower.sp $BUSLOG $FOLLOWERLOG
step bus_settling "$PY" -m escra.figures.bus compare $BUSLOG $FOLLOWERLOG --tol 0.25

# The integrator's slope against 1/(C_int + C_hold) of the caps bench at tt,
# within 5 %, so a missing C_hold (50 % high) fails. The caps bench reads the
# extracted arrays (wiring included) and the integ bench the channel's
# schematic, whose switches, m_inj's drain and follower gate add about 1.6 %.
step integ_slope "$PY" -m escra.figures.integ slope $SPECLOGS/integ/tt/run.log $CAPLOG --tol 0.05

# The channel's phase means at each corner, each less the static vdd current,
# against the charge the phase carries over its length, within 20 %, so a
# factor of 2 or a swapped edge fails. C_int and C_hold come from the caps run
# above at tt and from the signoff step's caps runs at the other corners.
step power_charge "$PY" -m escra.figures.power compare $SPECLOGS/power/tt_vdd_3.3/run.log $CAPLOG --tol 0.2
for corner in ss_hot ff_cold sf fs; do
  step power_charge_$corner "$PY" -m escra.figures.power compare $SPECLOGS/power/${corner}_vdd_3.3/run.log \
    $SPECLOGS/caps/$corner/run.log --tol 0.2
done

# The plain bench within 0.03 of the large-signal figure, which the
# small-signal one misses by about 0.16, and the channel's loss within 0.25 of
# 1 / (1 + g_in rd) with in's ramp term, so a factor of 2 fails. The channel
# reads the inject logs that the signoff step left. No row reads the plain
# bench, so signoff run does not simulate it and it runs here.
for corner in tt ss_hot; do
  PLAINLOG=build/plain/$corner/spec/plain/$corner/run.log
  INJECTLOG=build/signoff/escra/spec/inject/$corner/run.log
  step plain_sim_$corner signoff sim signoff/escra.toml plain --corner $corner --samples 0 --out build/plain/$corner
  step inject_plain_$corner "$PY" -m escra.figures.inject plain $PLAINLOG --tol 0.03
  step inject_channel_$corner "$PY" -m escra.figures.inject channel $INJECTLOG --tol 0.25
done

# Hold the 16 dark levels at tt against a normal spread by theta/sigma. The
# dark bench writes one command.log a sample in the signoff step; without them
# the pattern stays unexpanded and the script stops with exit 2.
step dark_normality "$PY" -m escra.figures.normality $SPECLOGS/dark/tt_sample_*/command.log

# The hold bench's memory at each corner against the share of the last
# frame's step that a hold without tracking keeps, C_hold / (C_int + C_hold)
# (finding L5): the tracked hold keeps under 1 % of it. The caps come from the
# caps run above at tt and from the signoff step's caps runs elsewhere.
step hold_share "$PY" -m escra.figures.hold compare $SPECLOGS/hold/tt/run.log $CAPLOG --ratio 0.01
for corner in ss_hot ff_cold sf fs; do
  step hold_share_$corner "$PY" -m escra.figures.hold compare $SPECLOGS/hold/$corner/run.log \
    $SPECLOGS/caps/$corner/run.log --ratio 0.01
done

# The bus's slope against the injected charge at tt, within 5 % of the
# follower's mean gain over the follower bench's hold range, 0.88 to 2.38 V,
# over C_int + C_hold of the caps run above. A missing C_hold (50 % high), a
# follower taken as unity (23 % high) or a factor of 2 fails.
step transfer_slope "$PY" -m escra.figures.transfer slope $SPECLOGS/transfer/tt/run.log \
  $SPECLOGS/follower/tt/run.log $CAPLOG --tol 0.05

"$PY" tests/summary.py "$results" build/pytest.xml
