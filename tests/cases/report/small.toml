include = "tests/cases/report/small.limits.toml"

[spice]
include = ["models/inductor2.lib"]

[[bench]]
name = "sp"
deck = "benches/sp.sp"

[[spec]]
name = "gain_ideal"
figure = "sp.gain_ideal_db"
min = 8
unit = "dB"
stretch = true

[[spec]]
name = "refl_ideal"
figure = "sp.refl_ideal_db"
max = -10
unit = "dB"
stretch = true
