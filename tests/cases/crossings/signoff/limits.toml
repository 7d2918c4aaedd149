[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "pm_full"
figure = "loop.pm_deg"
min = 45
unit = "deg"
