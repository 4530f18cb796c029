include = "signoff/lna10g.limits.toml"

[vars]
standin = "cubic"

[[cell]]
name = "lna10g"
layout = ""
schematic = "tests/cases/p1db/$standin.spice"
ports = "RFIN RFOUT WIDE VDD VSS"

[[bench]]
name = "p1db"
deck = "benches/p1db.sp"
minutes = 2
