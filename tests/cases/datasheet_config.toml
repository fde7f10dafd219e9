include = ["signoff/chip.limits.toml"]

[models]
note = 'a literal string with "quotes" and # no comment'

[[bench]]
name = "channel"
post = "tclsh scripts/channel.tcl $SIGNOFF_DIR/tones.dat 1e-3 2e-3 10e-12 30e-15 1e3 2e3"
at = {temp = [0, 70], vdd = 1.8}

[[spec]]
name = "drift"
figure = "servo.drift_mv_per_ms"
min = -0.35
max = 0.35
unit = "mV/ms"
about = "output drift in record, with nominal devices, at reltol 1e-4, read over the servo window"

[[spec]]
name = "power"
figure = "ripple.power_uw"
max = 36
unit = "uW"
about = "supply power"
corners = ["tt"]
reason = "the typical corner only"
