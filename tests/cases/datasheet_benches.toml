[[bench]]
name = "servo"
deck = "benches/servo.sp"
post = "tclsh scripts/servo.tcl $SIGNOFF_DIR/servo.dat 0.5e-3 0.9e-3 1.3e-3"

[[bench]]
name = "channel"
deck = "benches/tones.sp"
minutes = 120
post = "tclsh scripts/channel.tcl $SIGNOFF_DIR/tones.dat 1e-3 2e-3 9.881e-12 32.8e-15 1e3 2e3"
