rppd_res resistance from A to B at DC

xdut a 0 0 rppd_res
vfeed a 0 {vdd}

.control
* OPERATING POINT
op

* FIGURES
let r_ohm = v(a) / -i(vfeed)
print r_ohm
.endc
.end
