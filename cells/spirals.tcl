# Types out the schematic of every spiral test cell, of the spirals that the
# field solve adds beside them (em/coils.spice, from em/coils.tcl), and of the
# two-spiral case of the extraction tests, with the model's values on each
# inductor2.
# An optional argument names another root to write under, for the test that
# compares a fresh copy with the committed one.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root fortank spiral.tcl]
set out [expr {[llength $argv] ? [lindex $argv 0] : $root}]
file mkdir [file join $out cells] [file join $out tests cases] [file join $out em]

# name, w, s, d, turns and the leaf's lead, as layout/cells draws them
set cells {
    spiral_1t 5 2.1 90 1 20
    spiral_2t 5 2.1 80 2 20
    spiral_3t 5 2.1 90 3 20
    spiral_wide 8 5 100 2 20
    spiral_ls 5 2.1 75 1 40
}

proc coil {name nets w s d turns lead} {
    lassign [spiral::leads $w $s $d $turns $lead] lead_a lead_b
    return "$name $nets inductor2 [spiral::instance $w $s $d $turns $lead_a $lead_b]"
}

proc write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

foreach {name w s d turns lead} $cells {
    write [file join $out cells $name.spice] [list \
        "* $name: test cell of the spiral leaf, w = $w um, s = $s um, d = $d um, $turns turns (written by cells/spirals.tcl)" \
        ".subckt $name LA LB VSS" \
        [coil XL1 {LA LB VSS} $w $s $d $turns $lead] \
        ".ends $name"]
}

write [file join $out tests cases spiral_pair.spice] [list \
    "* spiral_pair: two spirals side by side, for the own extraction's tests (written by cells/spirals.tcl)" \
    ".subckt spiral_pair LA LB VSS" \
    [coil XL1 {LA LB VSS} 5 2.1 50.62 3 20] \
    [coil XL2 {net1 net2 VSS} 5 2.1 80 2 20] \
    ".ends spiral_pair"]

# The solve-only spirals, one subcircuit each, for em/compare.py.
source [file join $root em coils.tcl]
set lines [list "* Spirals solved by make em beside the test cells, drawn as em/coils.tcl lists them (written by cells/spirals.tcl)"]
foreach {name w s d turns lead} $em_coils {
    lappend lines "* $name: w = $w um, s = $s um, d = $d um, $turns turns, $lead um leads" \
        ".subckt $name LA LB VSS" [coil XL1 {LA LB VSS} $w $s $d $turns $lead] ".ends $name"
}
write [file join $out em coils.spice] $lines
