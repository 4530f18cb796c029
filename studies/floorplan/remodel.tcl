# Types out a netlist again with every inductor2 instance given the values
# that the spiral model gives its drawn sizes now.
# usage: tclsh studies/floorplan/remodel.tcl NETLIST
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root fortank spiral.tcl]

proc length {word name} {
    if {![regexp "^$name=(\[0-9.\]+)u\$" $word -> value]} {
        error "remodel: '$word' is not $name in um"
    }
    return $value
}

set handle [open [lindex $argv 0]]
set lines [split [string trimright [read $handle] \n] \n]
close $handle
foreach line $lines {
    set words [split $line]
    if {[lindex $words 4] eq "inductor2"} {
        lassign [lrange $words 5 10] w s d turns lead_a lead_b
        if {![regexp {^nr_r=(\d+)$} $turns -> count]} {
            error "remodel: '$turns' is no turn count"
        }
        set sizes [list [length $w w] [length $s s] [length $d d] $count [length $lead_a lead_a] [length $lead_b lead_b]]
        set line "[join [lrange $words 0 4]] [spiral::instance {*}$sizes]"
    }
    puts $line
}
