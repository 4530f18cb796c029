package ifneeded fortank 0.1 [list source [file join $dir fortank.tcl]]
