[[spec]]
name = "gain"
figure = "bench.gain_db"
min = 40
unit = "dB"

[[spec]]
name = "ripple"
figure = "bench.ripple_mv"
max = 30
unit = "mV"
stretch = true
