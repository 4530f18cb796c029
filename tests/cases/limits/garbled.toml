kind = "analog"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
this line is not toml
