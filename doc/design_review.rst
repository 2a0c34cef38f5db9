Design review table
===================

This table holds every finding of the plan's design review
(``../shared/design-review.md``) and of the second review of the plan
(issue 4, ids R2.1 and R2.2), the findings of the OTA's mirrors
(issue 6, ids M1 to M5), of the trim DAC (issue 7, ids D1 to D3) and of the
channel's capacitors, switches and floorplan (issue 8, ids S1 to S5), of the
review of the channel plan before the OTA step (ids C1 to C5 and the
C-minor rows), of the OTA step itself (ids A1 to A4), of the channel's
schematic step (ids K1 to K3) and of the trim calibration step (ids T1 to
T5), each
with the test or run that shows the fault absent. A finding is covered when that test or run exists in this project and
passes in CI, and open while its part is not built, in which case the status
names the row of ``signoff/pending`` that holds it. The rules the channel
must keep beyond the plan are given in ``doc/bdi_channel.md``.

.. list-table::
   :header-rows: 1
   :widths: 7 22 9 22 28 12

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
     - status
   * - O1, L1, B2
     - Trim DAC corrects one sign only. It adds current to one side, so the
       samples with the other sign keep their whole offset and the LSB grows
       at high codes.
     - serious
     - Bipolar trim: a fixed mid-scale counter-current from the same unit
       array, or each unit steered left or right. The net imbalance stays
       within half of full scale.
     - ``trim_dac`` steers each bit's units to one folding node or the other, so the
       net output is (2c - 31) units at code c (``doc/trim_dac.md``). Rows
       ``trim_range_pos`` and ``trim_range_neg`` need at least +5.7 mV at code
       0 and -5.7 mV at code 31 at every corner (5.96 and -5.96 mV worst,
       ff_cold). On the channel, the trim bench with ``vref`` moved by +10 and
       -10 mV at ss_hot ends at codes 29 and 1 with -0.454 and -0.282 mV left
       (``tests/test_calibration.py``, ``tests/cases/trim_forced.toml``), and
       the 150 samples of the ``.ci/run`` of 0b96877 use codes 6 to 19 on both
       sides of mid-scale. The fault ``input_pair_halved`` (A's units at half
       width in both views) leaves -11.7 to -31.5 mV at code 31 in every
       sample, and ``bias_error`` fails (signoff's faults check).
     - covered on the schematic; the extracted item waits for the layout (``escra:spec:bias_error``)
   * - O2, L2, B2
     - The search leaves up to a whole LSB. A sign-decided successive
       approximation ends anywhere in [0, 1 LSB).
     - serious
     - After five steps the code is compared with its neighbour and the
       smaller error is kept. The LSB is reduced to 6.5 nA.
     - Cases with an offset of (k + 0.9) and (k + 0.1) steps for every k end at the
       nearer code (``tests/test_calibration.py``). The trim bench prints each
       step's error, the last pair's errors and the kept code for every sample,
       and keeps the code whose bias stays nearer the target over theta where
       the drift calls for it. Row ``bias_error`` at every corner, 30 samples:
       0.535 mV worst (ss_hot, ``.ci/run`` of 0b96877). The LSB table's
       residual budget holds at every corner with its 0.05 mV drift estimate
       (0.586 mV worst, ss_hot); with the 0.22 to 0.40 mV drift that the trim
       bench measures it reaches about 0.94 mV at ss_hot, over the budget's 0.8
       mV and within the row.
     - covered on the schematic; the extracted item waits (``escra:spec:bias_error``); the budget's drift estimate is low
   * - B2
     - LSB planned from a gm/Id that the kit's HV PMOS does not reach at
       0.3 uA, so the planned 11 nA step is too coarse.
     - serious
     - LSB 6.5 nA and offset sigma at most 2.5 mV (A_VT about 4.5 mV um for
       PMOS, 7 mV um for NMOS). The stretch row is tightened to 2.5 mV.
     - The input pair is sized for its share of the 2.5 mV with the kit's
       A_VT (4.5 mV um, per device). Row ``pair_offset_sigma`` in
       ``signoff/escra.toml`` runs 30 samples at every corner against a
       1.5 mV limit (0.931 mV worst). The Pelgrom comparisons in
       ``make test`` run 30 samples a corner and 300 at tt (1.111 mV against
       the hand figure 1.129 mV, ``doc/ota_inpair.md``). The folding sinks
       and the load have their shares as rows too (finding M1). The dac
       bench sweeps all 32 codes at every corner. The LSB is 3.5 nA, not
       6.5: with the pair's measured gm it is 0.69 mV at ss_hot and 0.38 mV
       at ff_cold (LSB table, ``doc/trim_dac.md``), and the range still
       holds 4 sigma of the offset before trim.
     - covered
   * - O3
     - Sign of vbias. The lock's comment contradicted the plan's anode minus
       cathode, and a bench following the lock forward-biases the diode and
       rails the OTA.
     - serious
     - The lock comment now reads anode minus cathode, negative for reverse
       bias. The plan states ``V(vdet) - V(in)``.
     - The trim bench on the channel with ``vref`` moved by +10 and -10 mV at ss_hot:
       the offset before trim reads -10.01 and +9.99 mV and the codes land at
       29 and 1, where the LSB table predicts 30 and 1
       (``tests/test_calibration.py``). Every channel bench computes the bias
       as ``V(vdet) - V(in)``. The pair bench's own sign is held by
       ``tests/test_views.py::test_bench_reads_forced_offset`` (forced +5 and
       -5 mV).
     - covered
   * - O4, L4, B1
     - Bus and reset charge missing from the current budget. Lifting the
       2 pF bus each select and refilling ``C_int`` draws charge from vdd
       that no row counted.
     - serious
     - The plan fixes the frame (select slot at least 3 us, bus precharged to
       vss, reset at least 1.5 us). Every phase is budgeted as static current
       plus C·ΔV/T, and the row text says the charge is counted.
     - The frame of ``doc/bdi_channel.md`` names every phase with its
       length and budgeted charge (slot 4 us, recharge 3 us, preset 2 us).
       The ``power`` bench prints the mean current of vdd and ``vrst``
       (``ibias`` hangs from vdd) over each phase, at 3.3 V and every
       corner, with the bus started at the far end: the largest is
       3.405 uA at ss_hot, the recharge at the top of the swing, and
       3.429 uA at the crossing ff_cold_wcs, against at most 4 uA.
       ``python -m escra.figures.power`` holds each phase's charge against
       C·ΔV/T at every corner in ``make test``.
     - covered on the schematic; the extracted item waits for the layout
       (``escra:spec:channel_current``)
   * - O5
     - Injection loop uncompensated. The OTA drives about 20 fF while ``in``
       carries the 1 pF detector capacitance, and the ringing reads as bias
       error.
     - serious
     - C_comp of about 1 pF (cmim) at the OTA output, with at least 60° of
       phase margin at every corner for iph from 0 to the largest sweep.
     - ``loop`` bench (Tian probe at m_inj's gate) at 5 corners, at nine
       levels from iph = 0 to 2.65 iph, the last above the ``integ``
       sweep's top at every corner and crossing (2.61 iph at ss_hot,
       finding K1): row ``pm_deg`` (at least 60°, 64.56° worst, ff_cold at
       0.25 iph). ``C_comp`` is 2.5 pF (finding C1). The bench's iph step
       (row ``loop_overshoot``, 1.21 % worst) settles without ringing
       (``doc/ota.md``).
     - covered on the OTA's schematic with extracted cells; the channel's
       own layout waits (``todo:cell:bdi_channel``)
   * - L3, O-minor
     - Injection bench reads about 1 for any design. With constant iph the
       rd and cd currents do not change over θ, so 1 − Δ/iph reads 1 even
       for plain DI.
     - serious (L3)
     - Efficiency is the injected charge lit minus dark over iph·θ, and the
       lock text says so.
     - The ``inject`` bench integrates the current into ``in`` over the
       window, dark and lit: 0.99418 at ss_hot, the worst corner, against
       at least 0.98. ``make test`` holds its loss (1 − efficiency) against
       1/(1 + g_in·rd) at tt and ss_hot. Here g_in is the loop's
       conductance at ``in`` in series with a ramp term: as ``int`` falls,
       ``M_inj``'s drain conductance makes ``og`` ramp, and the OTA, an
       integrator at 1/θ, needs an error at ``in`` for that. The dc
       conductance alone gives a loss about 700 times smaller. The plain-DI
       case is a bench of its own (``plain``, finding C4).
     - covered on the schematic; the extracted item waits for the layout
       (``escra:spec:injection_efficiency``)
   * - L5
     - Sample switch shares charge with the last frame. ``C_hold`` meets
       ``C_int`` still holding the old value, and no binding row sees the
       error.
     - serious
     - Track-and-hold through reset and integration (``C_hold`` adds to
       ``C_int``), or ``C_hold`` reset each frame.
     - ``hold`` bench, stretch row ``hold_memory`` (within ±0.73 mV, half an LSB of a
       10-bit readout of 1.5 V): two frames back to back, 1 iph then dark and
       dark then the top of the swing, ``hold`` minus ``int`` 10 ns before
       ``th`` falls in the second frame. Worst 0.392 mV (ss_hot), 0.071 to
       0.319 mV at the crossings (ea78256, ``signoff sim``; the ``.ci/run`` of
       0b96877 gives the same). ``make test`` holds it under 1 % of the share
       that a hold without tracking keeps, C_hold/(C_int + C_hold) of the step:
       0.392 mV against 517.5 mV at ss_hot (``python -m escra.figures.hold
       compare``). Stand-in tests run the bench on a hold that samples ``int``
       only after ``th`` falls and show it reading the whole step. The switch
       bench's figures stand as written.
     - covered on the schematic; the row is a stretch row until the layout exists, so it gates nothing yet
   * - B3
     - CI time. The 466 trim searches (clean, pair-halved fault, MSB fault,
       dark) run far beyond the CI budget.
     - serious
     - Search on the operating point (``alter`` on the code sources, no
       reset). The MSB fault fails the DAC step row only. The budget is
       15 min on 8 cores.
     - ``.ci/run`` prints its time. With the fifteen cells of the OTA, the
       trim DAC and the channel's capacitors, switches and lone devices, their
       benches and hand comparisons, a clean clone with an empty HOME took
       310 s on 8 cores (4c453c0) and 530 s under ``taskset -c 0,1``
       (1d0d328, which differs only in a reader of the model files). The
       8-core run's ``build/signoff/escra/report.json`` gives drc 5.7 s, spec
       44.7 s and faults 33.5 s (three faults, two of them running ``make
       check`` on all fifteen cells); the 2-core run's gives spec 172.8 s and
       faults 33.6 s. Earlier figures: 247 s and 477 s for 441d69b (the OTA's
       cells and the trim DAC), 152 s and 264 s for 87742b7 (the pair and the
       mirrors), 87 s and 134 s for the pair alone (e738bd3). With the
       OTA's twenty cells, its four benches and its hand comparisons, a clean
       clone took 511 s on 8 cores (437d55b: spec 127 s, faults 58 s, pytest
       141 s) and 1004 s under ``taskset -c 0,1`` (2f07482: spec 506 s).
       With the channel's schematic, its five benches and their hand
       comparisons, a clean clone took 687 s on 8 cores (80661ac: spec
       245 s, faults 109 s with the overlap fault, pytest 147 s).
       With the 150 trim samples, the 16 dark samples, the hold, frame and
       transfer benches and the pair-halved fault's 150 runs, a clean clone
       took 846 s on 8 cores (149ea5f: signoff 516 s with spec 404 s and faults
       111 s, pytest 161 s) and 2428 s under ``taskset -c 0,1`` (149ea5f:
       signoff 1962 s with spec 1503 s and faults 459 s). That needs ``-j`` at
       the cores times the faults and the nodesets of the trim runs (finding
       T3); before them the 8-core run took 1418 s (0b96877).
     - covered: 846 s of the 900 s on 8 cores; the 2-core run is over
       15 minutes, which only the 8-core budget bounds
   * - B4
     - Detector resistor noise exceeds the noise row. The 400 kΩ rd alone is
       above the row at every corner, and the OTA's noise through rd adds to
       it.
     - serious
     - The noise row measures the channel alone (rd noiseless, its share
       printed). The OTA's noise is held to at most 45 nV/√Hz.
     - Noise bench at tt and ss_hot with rd noisy and noiseless.
     - open: no channel (``todo:stretch:output_noise``)
   * - B5
     - Dark spread target needs a finer trim. The trim residual and the
       follower mismatch, both amplified to the dark level, leave the spread
       above the target.
     - serious
     - None in the circuit, because the row is a stretch goal. The plan
       states the need (residual sigma of 0.2 to 0.3 mV, follower W·L of at
       least 12 um²) as a study.
     - ``dark`` bench, 16 samples at tt, each trimmed first: sigma 2.742 mV against
       the stretch row's 5 mV, and Θ/σ 0.733 (0.757 with σ over N), inside the
       0.683 to 0.871 band of normal sets of 16 (``python -m
       escra.figures.normality``, step ``dark_normality``, ``.ci/run`` of
       0b96877). The residual sigma is 0.15 to 0.2 mV at tt, inside the 0.2 to
       0.3 mV that the plan asked of the study.
     - covered on the schematic (stretch row)
   * - L-minor
     - A/B swap patch could stay centred. Swapping every letter (ABBA to
       BAAB) keeps the centroid, and the check passes.
     - minor
     - The patch swaps one adjacent pair (ABBA to BABA).
     - ``tests/faults/centroid_ab_swap.patch`` swaps one adjacent pair (ABBA
       to BABA in the first row). Signoff's faults check runs it, and
       ``make check`` fails with ``FAIL centroid ota_inpair``.
       ``tests/test_checks.py`` also fails ABBA to BABA and passes BAAB.
       The centroid check compares the centroids exactly, so one unit moved
       by one 5 nm step fails too.
     - covered
   * - L-minor
     - MSB deletion passes a monotonicity test. With one of 16 MSB units
       gone, code 16 equals code 15 and the codes still never decrease.
     - minor
     - A DAC row that requires every step to be at least half an LSB.
     - Row ``dac_dnl_min`` (every step at least half an LSB) at every
       corner. ``tests/faults/dac_msb_deleted.patch`` draws one MSB unit as a
       dummy in both views, and signoff's faults check catches it in that
       row (-1.022 LSB at the 15 to 16 step, ss_hot, ``.ci/run`` of d878f62).
     - covered
   * - O-minor
     - xschem writes no ``.subckt`` for a cell. With the kit's xschemrc,
       ``xschem -n`` comments out ``.subckt`` and ``.ends``.
     - minor
     - ``--tcl 'set top_is_subckt 1'`` for cell netlists. Decks stay top
       level.
     - ``make`` netlists every cell with ``--tcl 'set top_is_subckt 1'`` and
       stops when the netlist has no ``.subckt CELL`` line. Signoff's lvs
       matches ``ota_inpair`` against that netlist.
     - covered
   * - R2.1
     - Integration node collapses after hold opens. ``C_int`` keeps feeding
       ``M_inj`` and reaches ``in`` after about 7.4 us, inside a 20 us select
       slot, and the OTA winds up into the next frame.
     - serious: it corrupts every frame after a long select slot
     - From the end of integration until the next integration starts, reset
       holds ``C_int`` at ``vrst``. The reset current in that phase counts
       in ``power`` (rule 1 of ``doc/bdi_channel.md``).
     - The frame holds reset closed from 55 ns after the gate opens until the next
       integration, and ``power`` counts the reset current in each of those
       phases. The ``frame`` bench, stretch row ``long_slot`` (within ±0.18 mV,
       half an LSB of a 12-bit readout of 1.5 V), compares ``int`` at the end
       of the integration after a 20 us select slot with the same after a 4 us
       slot, at 1 iph: 0.000 mV at every corner, at most 0.002 mV at the
       crossings (ea78256; the ``.ci/run`` of 0b96877 gives the same). A copy
       with reset left open through that slot reads -1281 mV at tt (``signoff
       sim`` on a patched copy of ea78256, run once; no fault entry, because a
       stretch row cannot catch one).
     - covered on the schematic; the row is a stretch row until the layout exists
   * - R2.2
     - Follower cut-off at the low end of the integrator swing. The follower's
       sink leaves saturation and its gain falls, and the bus stops following
       ``int``.
     - serious: it clips the brightest part of the swing
     - The lowest usable ``int`` level is set by the follower and its sink.
       Both are sized so that the 1.5 V sweep from the dark level stays above
       it at every corner (rule 2 of ``doc/bdi_channel.md``).
     - The ``transfer`` bench, stretch row ``bus_nonlinearity`` (at most 0.5 %): 0.739
       to 0.922 % at the corners (``.ci/run`` of 0b96877) and 0.695 to 0.996 %
       at the crossings (ef7b38a), so it is not met. The bus bows over the
       whole swing, not only at the bottom, because the follower's body effect
       lowers its gain from about 0.83 to 0.78 as ``hold`` falls; the sink's
       knee adds little. A study on copies of the run netlists (not kept) puts
       the follower's bulk on its source in an isolated p-well and reads 0.012
       to 0.026 % at every corner and crossing; a doubled sink (0.825 %) or
       ``vrst`` at 3.0 V (0.699 %) does not mend it. The bus slope against the
       follower's gain over C_int + C_hold (step ``transfer_slope``, ratio
       1.0017 at tt). The lowest usable ``int`` level for 0.5 % is 1.16 to 1.39
       V.
     - open: the row misses at every corner until the follower is moved to an isolated well (a new primitive); ``todo:crossing:fol_sink_knee_ss_cold`` stays, because the transfer row at ss_cold also misses (0.810 %)
   * - M1
     - The folding sinks' mismatch swamps the offset budget. Each sink's
       current error divided by the pair's gm is input offset, and the sinks
       carry 0.5 uA against the pair's 0.3 uA, so short units would take
       more than the whole budget.
     - serious
     - Long-channel sink units (4u/8u, 4 a side, ``ota_nsink``) and a budget
       split at tt: pair 1.13, sinks 1.6, load 0.9, DAC 0.9 mV, 2.36 mV in
       quadrature (``doc/ota_mirrors.md``).
     - Rows ``nsink_match_sigma`` (at most 2.2 %, 1.558 % worst at ff_cold),
       ``nsink_ratio_b_sigma``, ``nsink_ratio_c_sigma`` and
       ``pload_ratio_b_sigma`` at every corner, and the Pelgrom comparisons
       of ``make test`` at tt (30 and 300 samples).
     - covered
   * - M2
     - Sink sigma grows with gm/Id at cold. At ff_cold the units reach
       gm/Id 19.4 against 16.7 at tt, and sink C's ratio sigma reads
       2.341 % against its 2.5 % row.
     - minor
     - None: the row holds at every corner and at the crossings (2.25 % at
       ss and -40 °C), and a longer unit would cost width the channel does
       not have.
     - Row ``nsink_ratio_c_sigma``, 30 samples at every corner; the crossing
       runs in ``doc/ota_mirrors.md``.
     - covered, with 6 % of margin
   * - M3
     - Fixed cascode bias leaves the load little headroom. With ``pcas`` at
       vdd - 1.0 V the load units keep 0.128 V of V_SD at ss and -40 °C.
     - serious
     - A cascode bias branch that tracks the thresholds, built with the OTA.
     - ``pcas`` and ``ncas`` come from stacks of two diodes in
       ``ota_tail`` and ``bias_ncas`` (``doc/ota.md``). Row
       ``ota_sat_margin`` holds the smallest V_DS - V_DSAT of the sinks',
       the load's and the tail's units at 0.1 V or more at every corner
       (0.224 V worst, the sinks at ss_hot; the load keeps 0.408 V there).
       The crossing runs of the ota bench are in ``doc/ota.md``.
     - covered
   * - M4
     - The OTA's mirrors outgrow the plan's area. ``ota_nsink`` takes
       3013.5 um², ``ota_pload`` 1251.6 um² and ``ota_inpair`` 743.6 um²:
       5009 um² against the 1500 um² the plan gave the whole OTA.
     - serious
     - None yet: the 8 um channel length is what the offset budget needs.
       Both mirrors are wider than the channel's 50 um, so the channel must
       place them turned by 90°. The straps and the wiring around them take
       about a third of each cell and can be tightened when the channel is
       floorplanned.
     - The floorplan sketch of ``doc/bdi_channel.md`` places both mirrors
       turned. The channel rows ``channel_width`` and ``channel_height`` once
       the channel layout exists.
     - open (``escra:spec:channel_width*``, ``escra:spec:channel_height*``)
   * - M5
     - Sink B's output resistance falls at high V_DS. With ``pd`` 1.0 V
       under a 3.6 V supply, B's cascode sees 2.2 V and reads 1.9 Gohm at
       ff_cold against 18 Gohm at ``out``.
     - minor
     - None: ``pd`` is the load's diode node, so B's resistance does not
       set the OTA's gain.
     - Row ``nsink_rout_b`` (at least 0.4 Gohm) at every corner.
     - covered
   * - D1
     - The DAC array is wider than 40 um, so its middle units lie more than
       20 um from the ntap ring (the kit's latch-up rule LU.a). The first
       build failed DRC with 15 such points.
     - serious
     - Two ntap bars cross the ring between the unit rows, symmetric about
       the middle row, and the thick oxide is split at each bar. The rings
       check takes a ring with N declared bars as one loop with 1 + N holes
       and needs Cont on every bar.
     - signoff's drc check on ``trim_dac``. ``tests/test_dac.py`` fails a
       GDS with bars against a description without them and the reverse,
       and refuses bar counts that cannot be placed symmetrically.
     - covered
   * - D2
     - The kit's PCell library writes and deletes ``<module>_pre.py`` in the
       temporary folder as it loads. Two KLayout runs at once (signoff's
       faults, a parallel make) deleted each other's file, and the build
       failed.
     - serious
     - ``escra build`` gives each KLayout run a temporary folder of its own
       (``TMPDIR``).
     - signoff's faults check builds three cells at once in CI.
     - covered
   * - D3
     - The DAC took 5299 um², against the plan's 1000 um². The track
       bundles of the row drawer take more than half of it.
     - serious
     - The units are now 8u/2u, the same 16 um² of gate as before, so the
       array is 48.95 um wide and 4938 um² (finding S4). The track bundles
       are as they were and can be tightened with fewer tracks a row.
     - The floorplan sketch of ``doc/bdi_channel.md`` places the DAC across
       the channel's width. The channel rows ``channel_width`` and
       ``channel_height`` once the channel layout exists.
     - open (``escra:spec:channel_width*``, ``escra:spec:channel_height*``)
   * - S1
     - Capacitors that share one array couple through their top plates. A
       trial array with ``C_int`` and ``C_hold`` in the pattern ``ABA``
       extracted 6.9 fF between ``int`` and ``hold``. After hold opens, reset
       lifts ``int`` back to ``vrst``, and 1.4 % of that step would land on
       the held level.
     - serious
     - Each capacitor stands in an array of its own (``c_int``, ``c_hold``,
       ``c_comp``). The primitive still shares arrays where a description
       asks for it.
     - Signoff's lvs and pex of the three cells: no cell holds two of the
       channel's nets on its top plates. The channel's own extraction must
       keep the two strips apart as well.
     - covered for the cells, open for the channel's layout
       (``todo:cell:bdi_channel``)
   * - S2
     - Reset kicks the held level through the open track-and-hold gate. As
       ``int`` steps to ``vrst``, the gate's capacitance and its wiring
       (4.5 fF) move ``hold`` by +17.5 mV at 0.88 V and +3.8 mV at 2.38 V
       (switch bench, tt).
     - minor
     - None: the step is proportional to ``vrst`` minus the held level, so
       it scales the held swing by 0.991 and adds no bend.
     - The switch bench prints ``th_kick_lo_mv`` and ``th_kick_hi_mv``. The
       channel's ``hold`` bench must measure the held level after reset
       closes.
     - open: no channel (``todo:cell:bdi_channel``)
   * - S3
     - The follower's sink leaves saturation at the low end of the hold
       range at ss and -40 °C. At that crossing the sink keeps 6 mV above
       its V_DSAT at hold = 0.88 V, and its current falls 2.2 % under its
       channel-length line (``doc/studies/follower_sizing.sp``).
     - minor
     - None in the sizes: a longer sink does not help, because the
       follower's V_GS is largest there. Raising the lowest held level by
       about 0.3 V would clear it at every corner and crossing.
     - Rows ``fol_sink_knee`` (at least -1.5 %) and ``fol_gain_ratio`` (at
       least 0.9) at every corner. The crossing runs of
       ``doc/channel_parts.md`` list the ss, -40 °C figures as a miss.
     - open: a listed miss at one crossing
   * - S4
     - The DAC with 4u/4u units was 66.95 um wide and 78.92 um tall, so it
       fitted the channel's 50 um in neither orientation. Redrawn with 8u/2u
       units, channel-length modulation lifts its full scale 1 to 3.4 % above
       the reference ratio (114.4 nA at ss_hot and 115.4 nA at ff, 125 °C,
       against the 114.7 nA of ``dac_full_scale``), and its taller rows broke
       the kit's latch-up rule LU.a at 2 points with two tap bars.
     - serious
     - The reference is 7.0 nA (4 units of 1.75 nA), so the full scale sits
       between 109.4 and 112.3 nA at every corner and crossing. Four tap
       bars cross the ring, one between each pair of unit rows.
     - Row ``dac_full_scale`` at every corner, signoff's drc on
       ``trim_dac``, and the crossing runs of ``doc/trim_dac.md``.
     - covered
   * - S5
     - The floorplan leaves no room for the OTA's tail and cascode bias. The
       cells built so far fill 11,375 of the channel's 12,500 um² at the
       transistor level, and 1,125 um² (9 %) is left for wiring.
     - serious
     - None yet. Before the channel's layout, the lone devices and switches
       can share one ring instead of nine, and the strap bundles of the
       mirrors and the DAC can be tightened (findings M4 and D3). The
       capacitors already stand over the DAC and the sinks.
     - The floorplan sketch of ``doc/bdi_channel.md``. The channel rows
       ``channel_width`` and ``channel_height`` once the channel layout
       exists.
     - open (``escra:spec:channel_width*``, ``escra:spec:channel_height*``)
   * - C1
     - Loop phase margin under 60° in the dark. At ff_cold with iph = 0,
       m_inj carries only rd's 62.5 nA, the ``in`` pole falls to about
       0.89 MHz, and 1 pF of ``C_comp`` leaves about 50°.
     - serious
     - ``c_comp`` is resized to 2.5 pF, 20 units in one array (finding
       A1). With 1 pF a schematic run gave 45.5°, and with 2 pF in two
       8-unit arrays the extracted cells gave 59.65°.
     - ``loop`` bench at every corner and crossing, nine levels from
       iph = 0 to 2.65 iph: row ``pm_deg`` (64.56° worst, ff_cold at
       0.25 iph, 0.42° under its dark pass), rows ``loop_gain`` (78.95 dB
       worst, ss_hot, dark) and ``loop_overshoot``. Recovery from a railed
       output: 10.5 to 11.6 us
       (``doc/ota.md``). The hand comparison of the crossover runs in
       ``make test``.
     - covered
   * - C2
     - The current budget misses branches and puts the recharge in the
       wrong phase. The tail reference, the fbias diode and ``ibias`` were
       left out, and the C_int recharge fell into the first select slot.
     - serious
     - ``ibias`` feeds the sink reference directly. The tail reference
       (42 nA), the ``ncas`` stack (42 nA) and the fbias diode (84 nA) stay
       under 0.1 uA. The frame's phases are the channel's.
     - Rows ``bias_ref_max`` (0.0855 uA worst), ``ota_idd`` (1.429 uA
       against 1.61 uA) and ``bias_tail``, ``bias_iref``, ``bias_fsink``
       at every corner. The frame gives the recharge a phase of its own
       (3 us, before the slot) and a 4 us slot. The ``power`` bench prints
       each phase's mean, and the hand sum (static current plus C·ΔV/T)
       holds it at every corner (``doc/bdi_channel.md``).
     - covered on the schematic; the extracted item waits for the layout
       (``escra:spec:channel_current``)
   * - C3
     - Precharge overlaps select. The follower drives vss through ``sel``
       and ``pch``, 5 to 10 pC more, and the bus starts near 0.2 V.
     - serious
     - The frame puts ``pch``, a gap, then ``sel``. No two clocks overlap.
     - ``bus`` and ``power`` benches with the frame's edges. The fault
       ``pch_sel_overlap`` (``tests/faults/pch_sel_overlap.patch``) raises
       ``sel`` 50 ns before ``pch`` falls: the dark slot then draws 6.8 to
       10.2 uA against 4 uA, about 21 pC at tt, so ``channel_current``
       fails at every corner and the faults check catches it.
     - covered on the schematic
   * - C4
     - The plain-DI check expects the small-signal figure. With the gate
       fixed the source moves by U_T ln(I_lit/I_dark), so the efficiency is
       about 0.58 at 27 °C and 0.50 at 125 °C, not 0.72.
     - serious
     - The plain-DI case is compared with the large-signal form, solved at
       the bench's gate setting.
     - The ``plain`` bench holds ``M_inj`` alone with its gate fixed where
       the dark bias is vbias: 0.559 at tt and 0.483 at ss_hot, against
       large-signal figures of 0.577 and 0.498 and small-signal ones of
       0.715 and 0.655. ``python -m escra.figures.inject`` holds it within 0.03 of the large-signal figure at tt and ss_hot, so
       the small-signal form (0.15 to 0.19 away) fails.
     - covered
   * - C5
     - The OTA cannot reach 45 nV/√Hz. At 1.25 uA it gives about 95 nV/√Hz
       at tt, about 360 uV at the output of the 400 uV stretch row.
     - minor (stretch row only)
     - None: the OTA's noise target is set from the output_noise budget,
       and the stretch row is printed as measured.
     - ``noise`` bench with per-device contributions at tt and ss_hot.
     - open: no channel (``todo:stretch:output_noise``)
   * - C-minor
     - Clock edges need non-overlap. rst and th on together for 2 ns lift
       ``hold`` by about 0.1 V; th closing before sel falls draws up to
       3.5 pC more.
     - minor
     - Non-overlap in the frame: the gate opens 55 ns before reset closes,
       and ``sel`` falls 55 ns before the gate closes (see C3).
     - ``power`` and ``bus`` benches with the frame's edges (``benches/frame.sch``),
       and the two-frame ``hold`` bench, which prints the held level's step as
       the gate opens: -0.17 to -0.22 mV in the dark and +0.21 to +0.44 mV at
       the top (ea78256).
     - covered on the schematic
   * - C-minor
     - The range check used the 30-sample sigma, 18 % under the 300-sample
       figure. With population sigmas 4 sigma at ff_cold is 5.94 mV against
       the 5.96 mV range.
     - minor
     - The LSB table uses Pelgrom or 300-sample sigmas. A trim sample that
       ends at code 0 or 31 with its error past half an LSB fails the row.
     - ``python -m escra.figures.trim table`` builds the offset before trim from
       Pelgrom sigmas at each corner's gm/Id and fails a corner whose range
       holds less than 4 of them: ff_cold holds 5.96 mV against 5.94 mV
       (``.ci/run`` of 149ea5f). The Pelgrom figures agree with 300-sample runs
       within 3.1 % (``tests/test_trim.py``,
       ``tests/cases/trim_population300.csv``). The trim bench prints each
       sample's code, and a search ending at code 0 or 31 with more than half a
       step left fails its run, either through its own figure or as an error,
       and is never dropped (``tests/test_calibration.py``, cases 0.6 steps and
       0.75 LSB past each end). The calibration summary holds the 30-sample
       sigma before trim at 0.86 to 0.89 of the population figure.
     - covered; at ff_cold the range has 0.4 % of margin left
   * - C-minor
     - A layout-only shrink may not free enough area. The 8 um unit columns
       set the length of ``ota_nsink`` and ``ota_pload``.
     - minor
     - The shrink is measured first; a cell that must be resized becomes a
       new design that meets its rows with the limits unchanged.
     - Floorplan table of LEF sizes after the shrink.
     - open (``escra:spec:channel_width*``, ``escra:spec:channel_height*``)
   * - A1
     - Two ``c_comp`` arrays in parallel (2 pF) leave the loop 59.65° in
       the dark at ff_cold on extracted cells with the plan's 0.6 uA tail.
       A third array does not fit the capacitor column.
     - serious
     - ``c_comp`` is one array of 20 units, 2.5 pF. One array shares its
       dummy ring, so it is 119.96 um tall against 123.82 um for two
       8-unit arrays, and the column ends at 225.4 um of 250. The rows
       ``c_comp_value`` and ``c_comp_sigma`` follow the resized cell: the
       value's limits keep their rule (10 % of corners and 3 % of drawing
       either way) around 2.5 pF, 2.175 to 2.825 pF.
     - Rows ``pm_deg`` (65.0° worst), ``c_comp_value`` (2.784 pF worst,
       ss_hot) and ``c_comp_sigma`` at every corner. The capacitance hand
       comparison of ``make test`` reads the resized description.
     - covered
   * - A2
     - The OTA's bias cells add 4246 um² (``ota_tail`` 2153,
       ``bias_ncas`` 879, ``bias_feed`` 705, ``m_tref`` 291, ``m_fbias``
       219, LEF sizes) to a transistor level that was already full
       (finding S5). ``bias_ncas`` is 55.43 um wide.
     - serious
     - None yet: the shrink of the channel's layout step must take it.
     - The channel rows ``channel_width`` and ``channel_height``.
     - open (``escra:spec:channel_width*``, ``escra:spec:channel_height*``)
   * - A3
     - The bias ratios hang on single units, so they spread by mismatch.
       With 1u/2u PMOS feeds and 2u/2u divider units, ``iref`` spread by
       15.3 % (sigma over mean, 30 samples at tt) and the fbias diode by
       7.6 %, with one sample at 0.0982 uA against the 0.1 uA of finding
       C2.
     - minor
     - The feeds and the tail are 2u/4u and the divider 4u/4u. ``iref`` now
       spreads by 6.9 %, the fbias diode by 4.4 % (0.0913 uA the largest),
       the tail by 4.0 % and the follower sink by 5.0 %.
     - The bias bench over 30 samples at tt (``doc/ota.md``), run outside
       CI. No row holds the spreads; the channel's trim bench holds their
       effect in ``bias_error``.
     - open (``escra:spec:bias_error*``)
   * - A4
     - ``iref`` drifts over the corners and crossings, 6.74 nA at ss and
       -40 °C to 7.28 nA at ff, 125 °C and 3.6 V (8.1 %), because
       ``m_tref``'s narrow channel moves its threshold against the 4u sink
       reference with temperature and process. With ``m_tref`` at 1.44u/8u
       the spread was 8.9 % and ``bias_iref`` missed at ff_hot_hv
       (7.34 nA).
     - minor
     - ``m_tref`` is 1.73u/10u, the widest device that gives the 42 nA at
       its length limit. The spread still fills the row's window of 4 %
       either way, and the row misses at ff_hot_hv by 0.0025 nA.
     - Row ``bias_iref`` at every corner (6.84 to 7.13 nA); the crossing
       runs of ``doc/ota.md``.
     - open: a listed miss at one crossing
       (``todo:crossing:bias_iref_ff_hot_hv``)
   * - K1
     - The loop was checked up to 2.5 iph, but the ``integ`` bench's top
       (1.55 V below the dark level) is 2.606 iph at ss_hot and 2.602 iph at
       ff_cold_wcs, where no phase margin was measured.
     - minor
     - The ``loop`` bench's last ac pass and its iph step go to 2.65 iph,
       and the ac pass runs at nine levels from 0 to 2.65 iph, because a
       scan found the least margin between the dark and 1 iph passes.
     - Rows ``pm_deg``, ``loop_gain`` and ``loop_overshoot`` at every
       corner: 64.56° at 0.25 iph at ff_cold (the least), 64.98° in the
       dark and 67.47° at 2.65 iph there, and 1.21 % of overshoot at
       ff_cold (``doc/ota.md``, commit 2ad87db).
     - covered
   * - K2
     - A fixed 2.5 iph takes the held level to about 0.55 V at ff_cold,
       below the follower's range. The follower's sink leaves saturation and
       its current falls by up to 1 uA, so ``power`` read a recharge lower
       than the true worst case (2.545 uA), and the ``bus`` bench's low pass
       settled onto 8 mV.
     - minor
     - ``power`` and ``bus`` take their top level from the swing's top that
       each finds from its dark and 1 iph passes, as ``integ`` does.
     - ``power`` and ``bus`` at every corner: the largest current 3.405 uA
       and the longest settling 501.4 ns, both at ss_hot. The static
       current at ff_cold stays at 2.44 uA at every level, so the sink stays
       in saturation at the top.
     - covered
   * - K3
     - The plain-DI case first shared the ``inject`` deck with the channel.
       signoff gives a top-level cell its extracted netlist, and ngspice keeps
       the first definition of a name, so the channel's ``M_inj`` was the
       extracted one in a row held on the schematic (0.99554 against
       0.99546 at tt).
     - minor
     - The plain case is a bench of its own (``plain``, cell ``m_inj``), and
       ``inject`` holds the channel alone.
     - The ``inject`` deck instantiates only ``bdi_channel``.
     - covered
   * - T1
     - The bias drifts over theta by 0.22 to 0.40 mV, six to eight times the 0.05 mV
       that the LSB table's residual budget assumed, because the OTA needs an
       input error to ramp its output as ``int`` falls. With the measured drift
       the budget reaches about 0.94 mV at ss_hot.
     - serious
     - The search weighs the drift: where the first window says that the other code of
       the last pair could stay nearer the target over theta, that code's
       window is run too, and the better code is kept. The worst at ss_hot fell
       from 0.708 to 0.535 mV (``signoff sim``, 30 samples, before and after).
     - Row ``bias_error``, 0.535 mV worst (ss_hot, ``.ci/run`` of 0b96877);
       ``tests/test_calibration.py`` holds the choice in both orders.
     - covered for the row; the LSB table still carries the 0.05 mV estimate
   * - T2
     - A row of the project's own on a channel bench cannot gate CI before the layout
       exists: signoff fails every row's extracted item while the channel has
       no layout, and the pending list takes no row of the project's own.
     - minor
     - The rows on the ``hold``, ``frame`` and ``transfer`` benches are stretch rows
       until the layout exists; signoff prints each against the schematic.
     - The stretch notes of ``signoff run`` in every ``.ci/run``.
     - open until the layout (issue 16)
   * - T3
     - signoff's faults check gives each fault an equal share of ``-j``. With five
       faults on eight cores the pair-halved fault ran its 150 trim samples one
       at a time, 701 s of a 1,418 s ``.ci/run`` (0b96877).
     - serious: CI over 15 minutes
     - ``make test`` runs ``signoff run`` with ``-j`` at the cores times the faults,
       so each fault may run as wide as the machine and the runs share its
       cores. Each trim run takes its nodesets from a first operating point, so
       the search's steps converge in about 50 iterations.
     - ``.ci/run`` of 149ea5f: faults 111 s, CI 846 s on 8 cores.
     - covered
   * - T4
     - ngspice asks "Run Spice anyway? y/n ?" on a numparam error, with no newline,
       and takes the next command as its answer: a calibration run that read
       whole lines waited for ever on an undefined parameter (the frame's
       ``stretch``).
     - serious: a hang is no failure
     - The session reads what ngspice writes as it comes and fails on such a question,
       on an error line, on an unparsed value and on an early end.
     - ``tests/test_calibration.py`` (question, undefined parameter, garbled output,
       missing deck, no ngspice).
     - covered
   * - T5
     - A code trimmed at 27 °C misses ±1 mV hot. A whole-swing light step
       misses the efficiency. The cells overfill the outline.
     - serious
     - Stated in ``doc/bdi_channel.md``.
     - Issue 27's runs only.
     - open (``escra:spec:channel_width*``, others unlisted)

Second review, case R2.1
------------------------

The case was held by hand calculation only, because the channel is not built.
Once hold opens, ``C_int`` (1 pF, with ``C_hold`` now apart) still feeds
``M_inj`` with iph plus the 62.5 nA that the bias drives through ``rd``, which
is 162.5 nA in total. From 1.72 V it reaches ``in`` (about 0.525 V) after
1.195 V × 1 pF / 162.5 nA = 7.4 us. That is well inside a 20 us select slot,
and the plan allows any slot of 3 us or more. The loop then loses control,
the OTA output winds up, and the next reset starts from a detector node far
from its bias. No single-frame bench sees this, and neither does ``hold``.

Second review, case R2.2
------------------------

The case was held in part by runs of ``doc/studies/follower_low_end.sp`` at
three corners (ngspice-45, kit HV models). The deck uses an NMOS follower of W/L = 4u/1u with a
1 uA sink of W/L = 2u/4u, because no channel follower is sized yet.

.. list-table::
   :header-rows: 1

   * - int
     - corner
     - bus
     - sink current
   * - 0.70 V
     - tt
     - 74 mV
     - 0.64 uA
   * - 0.70 V
     - ss_hot, 3.0 V
     - 103 mV
     - 0.70 uA
   * - 0.70 V
     - ff_cold, 3.6 V
     - 73 mV
     - 0.69 uA
   * - 0.88 V
     - all three
     - 0.20 to 0.22 V
     - 0.95 to 0.98 uA

Readings at 0.70 V and 0.75 V still differ by about 30 mV, but the
follower's gain has dropped from about 0.9 to about 0.6 there. At 0.88 V,
the end of a 1.5 V sweep from the 2.38 V dark level, the sink has nearly its
whole current back, so the end of the sweep sits at the edge. ``integ`` measures only the integration node and ``bus`` only
settling, so neither bench sees this.
