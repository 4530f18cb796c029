[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "gain"
figure = "sp.s21_db"
min = 8
at = {cload = [1, 2]}
