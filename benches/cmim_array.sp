cmim_array capacitance from TOP to BOT at 1 GHz

xdut top 0 cmim_array
vfeed top 0 dc {vdd} ac 1

.control
let f = 1e9

* SWEEP
ac lin 1 $&f $&f

* FIGURES
let c_ff = 1e15 * imag(-i(vfeed)) / (2 * pi * f)
print c_ff
.endc
.end
