include = "signoff/limits.toml"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.62
temp = -40

[[spec]]
name = "pm_eco_rail"
figure = "loop.pm_deg"
min = 45
unit = "deg"
