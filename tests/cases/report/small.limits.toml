[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "gain"
figure = "sp.gain_db"
min = 8
unit = "dB"

[[spec]]
name = "refl"
figure = "sp.refl_db"
max = -10
unit = "dB"
