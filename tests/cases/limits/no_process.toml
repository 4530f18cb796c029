[[corner]]
name = "tt"
vdd = 1.2
temp = 27
