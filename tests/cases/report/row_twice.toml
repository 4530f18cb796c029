[[spec]]
name = "gain_ideal"
figure = "sp.gain_ideal_db"
min = 8

[[spec]]
name = "gain_ideal"
figure = "sp.gain_ideal_db"
min = 9
