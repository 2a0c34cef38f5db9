Second review of the plan: cases that held
==========================================

Cases from a second reading of the plan and the specification (issue 4).
Each was held against the plan with the shortest run or calculation that
shows it; the channel is not built yet, so no case was run on the channel
itself. Each rule below stands in the channel's description
(``docs/bdi_channel.md``) and on the pending list (row
``todo:cell:bdi_channel``) until the channel's benches carry it. The first
review's findings and what covers each are in ``docs/review.md``.

1. Integration node collapses after hold opens
----------------------------------------------

*Held, by hand calculation.* Once hold opens, ``C_int`` (1 pF, ``C_hold``
now apart) still feeds ``M_inj`` with iph plus the 62.5 nA that the bias
drives through ``rd``: 162.5 nA. From 1.72 V it reaches ``in`` (about
0.525 V) after 1.195 V x 1 pF / 162.5 nA = 7.4 us, well inside a 20 us
select slot (the plan allows any slot of 3 us or more). The loop then loses
control, the OTA output winds up, and the next reset starts from a detector
node far from its bias. No single-frame bench and not ``hold`` sees it.

Rule for the channel: from the end of integration until the next
integration starts, ``C_int`` is held at ``vrst`` (reset on), so ``M_inj``
never runs out of headroom; the reset current in that phase counts in
``power``. Row to add with the channel: the second frame after a long
select slot (20 us) against a first frame, same iph, at every corner.

2. Follower cut-off at the low end of the integrator swing
----------------------------------------------------------

*Held in part, by a one-block run* (``docs/studies/follower_low_end.sp``,
ngspice-45, kit HV models, an NMOS follower W/L = 4u/1u with a 1 uA sink of
W/L = 2u/4u; no channel follower is sized yet). At int = 0.70 V the bus sits
at 74 mV (tt), 103 mV (ss_hot, 3.0 V) and 73 mV (ff_cold, 3.6 V), and the sink
has fallen to 0.64, 0.70 and 0.69 uA of its 1 uA. Readings at 0.70 V and
0.75 V still differ (by about 30 mV), so they are not alike, but the
follower's gain has dropped from about 0.9 to about 0.6 there. At 0.88 V (the
end of a 1.5 V sweep from the 2.38 V dark level) the bus is at 0.20-0.22 V and
the sink at 0.95-0.98 uA: at the edge. ``integ`` measures only the
integration node and ``bus`` only settling, so neither sees this.

Rule for the channel: the lowest usable int level is set by the follower and
its sink (sink saturated, follower gain within its straight part), not by
``M_inj``; the follower and sink are sized so that the whole 1.5 V sweep from
the dark level stays above it at every corner. Row to add with the channel:
bus voltage against injected charge over the full 1.5 V swing, end-point
nonlinearity, at every corner.
