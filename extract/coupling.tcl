# Reads one placed spiral a line on standard input (name, w, s, d, turns,
# lead_a, lead_b in um, turn in degrees counterclockwise, centre x and y in
# um) and prints the K lines of every pair for a deck whose instance of the
# block is named by the argument, as fortank writes the netlist's own.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root fortank spiral.tcl]
source [file join $root fortank floorplan.tcl]

set status [catch {
    if {[llength $argv] != 1} {
        error "usage: coupling.tcl INSTANCE < placed spirals"
    }
    set instance [lindex $argv 0]
    set placed {}
    foreach line [split [read stdin] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 10} {
            error "coupling: a line holds name, w, s, d, turns, lead_a, lead_b, turn, x and y, got '$line'"
        }
        lassign $line name w s d turns lead_a lead_b angle x y
        foreach value [lrange $line 1 end] {
            if {![string is double -strict $value]} {
                error "coupling: '$value' in '$line' is not a number"
            }
        }
        set sizes [dict create w $w s $s d $d turns $turns lead_a $lead_a lead_b $lead_b]
        set model [spiral::model $w $s $d $turns $lead_a $lead_b]
        if {[dict get $model l1] <= 0} {
            error "coupling: the model gives $name a main inductance of [dict get $model l1] H, which takes no coefficient"
        }
        lappend placed $name [dict create segments [floorplan::place $sizes $angle $x $y] model $model]
    }
    if {[llength $placed] < 4} {
        error "coupling: two spirals or more are needed"
    }
    set names [dict keys $placed]
    foreach first $names {
        foreach second [lrange $names [expr {[lsearch $names $first] + 1}] end] {
            lassign [floorplan::coupling [dict get $placed $first] [dict get $placed $second]] mutual k
            puts "* M = [format %.4g [expr {$mutual * 1e12}]] pH"
            puts "k${first}_$second l.$instance.x$first.l1 l.$instance.x$second.l1 [format %.6g $k]"
        }
    }
} message]
if {$status} {
    puts stderr $message
    exit 1
}
