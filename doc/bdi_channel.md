# bdi_channel: description of the part not built yet

The readout channel (`../shared/architecture.md` section 5 holds the plan) is
not built: no schematic, layout or bench exists, and every row of the
specification that names it stands in `signoff/pending`. This page holds the
rules the channel must keep beyond the plan, each with where it came from.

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
