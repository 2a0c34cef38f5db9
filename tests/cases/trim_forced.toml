# Forced-offset cases of the trim search: vref moved by a known amount, run
# nominal with signoff sim, one bench at a time. At tt the code steps by about
# 0.507 mV and codes 0 and 31 sit near -7.87 and +7.85 mV, so the "past"
# cases leave about 0.8 LSB beyond a range end and the "inside" cases about
# 0.2 LSB short of it.
include = "signoff/escra.toml"

[[bench]]
name = "trim_plus10"
command = "build/venv/bin/python -m escra.calibration trim --shift-mv 10"
cell = "bdi_channel"

[[bench]]
name = "trim_minus10"
command = "build/venv/bin/python -m escra.calibration trim --shift-mv -10"
cell = "bdi_channel"

[[bench]]
name = "trim_past_high"
command = "build/venv/bin/python -m escra.calibration trim --shift-mv 8.25"
cell = "bdi_channel"

[[bench]]
name = "trim_inside_high"
command = "build/venv/bin/python -m escra.calibration trim --shift-mv 7.95"
cell = "bdi_channel"

[[bench]]
name = "trim_past_low"
command = "build/venv/bin/python -m escra.calibration trim --shift-mv -8.25"
cell = "bdi_channel"

[[bench]]
name = "trim_inside_low"
command = "build/venv/bin/python -m escra.calibration trim --shift-mv -7.95"
cell = "bdi_channel"
