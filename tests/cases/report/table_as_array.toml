[spice]
include = ["models/inductor2.lib"]

[[spice]]
options = "reltol=1e-4"
