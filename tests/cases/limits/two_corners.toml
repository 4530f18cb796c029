# two corners and one row that sweeps temperature only
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[[spec]]
name = "gain"
figure = "sp.s21_db"
min = 8
at = {temp = [-40, 125]}

[[spec]]
name = "stretch_only"
figure = "sp.s22_db"
max = -10
stretch = true
at = {temp = [0], vdd = [1.5]}
