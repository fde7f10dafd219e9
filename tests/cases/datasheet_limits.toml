kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.7
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.9
temp = 70

[[spec]]
name = "gain"
figure = "channel.gain_db"
min = 45
max = 47
unit = "dB"
about = "gain at 1 kHz, clock running"

[[spec]]
name = "ripple"
figure = "ripple.ripple_uvpp"
max = 20
unit = "uVpp"
about = "ripple at the output; mean + 3 sigma"
samples = 16
statistic = "3sigma"
corners = [
    "tt",   # the typical corner
    "ss",
]
reason = "the slow corner too"

[[spec]]
name = "nef"
figure = "noise.nef"
max = 3.5
about = "noise efficiency factor"
stretch = true
