# The pair of spirals with the largest coupling in the written coupling file,
# as the floorplan places them, and the mutual inductance that the spiral
# model's segment code gives them there.
# usage: tclsh em/pair.tcl PARAMS NETLIST COUPLING
# Prints one line a spiral (part instance w s d turns lead_a lead_b x y
# angle ls) and then "mutual M" and "k_written K", in um, H and degrees.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require fortank

proc fail {message} {
    puts stderr "em pair: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: tclsh em/pair.tcl PARAMS NETLIST COUPLING"
}
lassign $argv params_path netlist_path coupling_path
foreach path $argv {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# FLOORPLAN
set child [interp create -safe]
set handle [open $params_path]
$child eval [read $handle]
close $handle
set params [$child eval {set params}]
interp delete $child
if {![dict exists $params floorplan]} {
    fail "$params_path has no floorplan"
}
set plan [dict get $params floorplan]

# LARGEST COUPLING
set handle [open $coupling_path]
set best ""
foreach line [split [read $handle] \n] {
    if {[regexp {^k\S+ l\.xdut\.x(\w+)\.l1 l\.xdut\.x(\w+)\.l1 (\S+)$} $line -> first second k]} {
        if {![string is double -strict $k]} {
            fail "garbled coefficient in '$line'"
        }
        if {$best eq "" || abs($k) > abs([lindex $best 2])} {
            set best [list $first $second $k]
        }
    }
}
close $handle
if {$best eq ""} {
    fail "$coupling_path holds no K line"
}
lassign $best first second written

# SIZES
set handle [open $netlist_path]
set sizes [dict create]
foreach line [split [read $handle] \n] {
    if {[lindex $line 4] eq "inductor2"} {
        set part [string range [string tolower [lindex $line 0]] 1 end]
        set values [dict create]
        foreach word [lrange $line 5 end] {
            lassign [split $word =] key value
            dict set values $key [string trimright $value u]
        }
        dict set sizes $part $values
    }
}
close $handle

set placed {}
foreach part [list $first $second] {
    if {![dict exists $sizes $part] || ![dict exists $plan $part]} {
        fail "no size or place for $part"
    }
    set values [dict get $sizes $part]
    set spiral [dict create w [dict get $values w] s [dict get $values s] d [dict get $values d] \
        turns [dict get $values nr_r] lead_a [dict get $values lead_a] lead_b [dict get $values lead_b]]
    set place [dict get $plan $part]
    set segments [floorplan::place $spiral [dict get $place angle] [dict get $place x] [dict get $place y]]
    lappend placed $segments
    puts [list $part x$part {*}[dict values $spiral] [dict get $place x] [dict get $place y] \
        [dict get $place angle] [tcl::mathop::+ {*}[spiral::shares $segments]]]
}
puts "mutual [spiral::pair_mutual {*}$placed]"
puts "k_written $written"
