# Floorplan of the block: the device area in the middle and one spiral on
# each side of it, leads toward the devices, and the coupling of every pair
# of spirals at the chosen places.

namespace eval floorplan {
    variable clearance 30.0     ;# um, spiral to spiral and to other metal
    variable step 20.0          ;# um, between trial places along a side
    variable fill 0.5           ;# device footprints over the device area

    # part, side of the device area, and the turn (degrees, counterclockwise)
    # that points the leaf's leads, drawn toward -y, at the device area
    variable sides {
        lg    west  90
        ltank north 0
        lm    east  270
        ls    south 180
    }
}

# DEVICE AREA
# Footprints of the leaves with their own margins: MIM units with 2 um
# around the plate, rppd bodies with 2 um at the sides and contacts at the
# ends, and transistor fingers at the gate pitch with the contact rows.
proc floorplan::device_area {design parts} {
    set area 0.0
    foreach part {ccoup ccascode ctank cm1 cm2 cbypass} {
        lassign [dict get $parts $part] count side
        set area [expr {$area + $count * ($side + 4.0) ** 2}]
    }
    foreach part {rref rbias rcascode rtank rbypass} {
        lassign [dict get $parts $part] width length
        set area [expr {$area + ($width + 4.0) * ($length + 6.0)}]
    }
    set pitch [expr {([dict get $design length] + 0.38e-6) * 1e6}]
    set height [expr {[dict get $design finger] * 1e6 + 3.0}]
    foreach fingers {input_fingers cascode_fingers mirror_fingers switch_fingers} {
        set area [expr {$area + [dict get $design $fingers] * $pitch * $height}]
    }
    dict for {part device} [netlist::reference_devices [dict get $design reference]] {
        lassign $device model fingers finger length
        set area [expr {$area + $fingers * ($length + 0.38e-6) * ($finger + 3e-6) * 1e12}]
    }
    variable fill
    set side [expr {ceil(sqrt($area / $fill))}]
    return [list $side $side]
}

# PLACES

proc floorplan::turn {x y angle} {
    set radians [expr {$angle * acos(-1) / 180.0}]
    set c [expr {round(cos($radians))}]
    set s [expr {round(sin($radians))}]
    return [list [expr {$x * $c - $y * $s}] [expr {$x * $s + $y * $c}]]
}

# The spiral's segments turned about the octagon's centre and moved so that
# the centre lands on (x, y).
proc floorplan::place {spiral angle x y} {
    set outer [expr {[dict get $spiral d] + 2 * [dict get $spiral turns] * [dict get $spiral w]
        + 2 * ([dict get $spiral turns] - 1) * [dict get $spiral s]}]
    set half [expr {$outer / 2.0}]
    set placed {}
    foreach segment [spiral::path [dict get $spiral w] [dict get $spiral s] [dict get $spiral d] \
            [dict get $spiral turns] [dict get $spiral lead_a] [dict get $spiral lead_b]] {
        lassign $segment x0 y0 x1 y1 metal width turn
        lassign [turn [expr {$x0 - $half}] [expr {$y0 - $half}] $angle] u0 v0
        lassign [turn [expr {$x1 - $half}] [expr {$y1 - $half}] $angle] u1 v1
        lappend placed [list [expr {$u0 + $x}] [expr {$v0 + $y}] [expr {$u1 + $x}] [expr {$v1 + $y}] \
            $metal $width $turn]
    }
    return $placed
}

# Bounding box {x0 y0 x1 y1} of segments, grown by half of each width.
proc floorplan::box {segments} {
    set x0 Inf; set y0 Inf; set x1 -Inf; set y1 -Inf
    foreach segment $segments {
        lassign $segment ax ay bx by metal width
        set half [expr {$width / 2.0}]
        set x0 [expr {min($x0, $ax - $half, $bx - $half)}]
        set y0 [expr {min($y0, $ay - $half, $by - $half)}]
        set x1 [expr {max($x1, $ax + $half, $bx + $half)}]
        set y1 [expr {max($y1, $ay + $half, $by + $half)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Clear space between two boxes, 0 where they overlap.
proc floorplan::gap {first second} {
    lassign $first ax0 ay0 ax1 ay1
    lassign $second bx0 by0 bx1 by1
    set dx [expr {max(0.0, $bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max(0.0, $by0 - $ay1, $ay0 - $by1)}]
    return [expr {hypot($dx, $dy)}]
}

# One spiral on its side of the device area (half sizes hw, hh, centred on
# the origin), its centre moved by offset along the side. The octagon keeps
# the lead length from the device area, and the lead ends land on its edge.
proc floorplan::arrange {spiral side angle offset hw hh} {
    set outer [expr {[dict get $spiral d] + 2 * [dict get $spiral turns] * [dict get $spiral w]
        + 2 * ([dict get $spiral turns] - 1) * [dict get $spiral s]}]
    set reach [expr {[dict get $spiral lead_a] + $outer / 2.0}]
    switch -- $side {
        west  { set x [expr {-$hw - $reach}]; set y $offset }
        east  { set x [expr {$hw + $reach}];  set y $offset }
        north { set x $offset; set y [expr {$hh + $reach}] }
        south { set x $offset; set y [expr {-$hh - $reach}] }
        default { error "floorplan: no side $side" }
    }
    set segments [place $spiral $angle $x $y]
    set leads [list [lindex $segments 0] [lindex $segments end]]
    set coil [lrange $segments 1 end-1]
    return [dict create x $x y $y angle $angle side $side outer $outer segments $segments \
        coil [box $coil] leads [box $leads] whole [box $segments]]
}

# Whether both lead ends of a placed spiral land on the device area's side.
proc floorplan::lands {placed hw hh} {
    lassign [dict get $placed leads] x0 y0 x1 y1
    if {[dict get $placed side] in {west east}} {
        return [expr {$y0 >= -$hh && $y1 <= $hh}]
    }
    return [expr {$x0 >= -$hw && $x1 <= $hw}]
}

# Least clear space of a placement: every coil to every other spiral, leads
# included, and every coil to the device area. Returns {space what}.
proc floorplan::least_space {placements hw hh} {
    set device [list [expr {-$hw}] [expr {-$hh}] $hw $hh]
    set least Inf
    set what ""
    foreach first [lsort [dict keys $placements]] {
        set coil [dict get $placements $first coil]
        set space [gap $coil $device]
        if {$space < $least} {
            set least $space
            set what "$first to the device area"
        }
        foreach second [lsort [dict keys $placements]] {
            if {$second eq $first} {
                continue
            }
            set space [gap $coil [dict get $placements $second whole]]
            if {$space < $least} {
                set least $space
                set what "$first to $second"
            }
        }
    }
    return [list $least $what]
}

proc floorplan::keeps {placements hw hh} {
    variable clearance
    expr {[lindex [least_space $placements $hw $hh] 0] >= $clearance}
}

# COUPLING

# Coupling coefficient of two placed spirals on their main inductors (the
# inductor2 element l1, which carries the whole series current).
proc floorplan::coupling {first second} {
    set mutual [spiral::pair_mutual [dict get $first segments] [dict get $second segments]]
    set k [expr {$mutual / sqrt([dict get $first model l1] * [dict get $second model l1])}]
    return [list $mutual $k]
}

# PLAN
# spirals: part -> the synthesis dict (w s d turns lead_a lead_b model).
# Every spiral slides along its side in steps, with both lead ends on the
# device area, and the placement kept is the one whose largest coupling
# coefficient is least, then the one of least area, then the first found.
proc floorplan::plan {design parts spirals} {
    variable sides
    variable step
    variable clearance
    lassign [device_area $design $parts] width height
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]

    # TRIAL PLACES
    set trials [dict create]
    foreach {part side angle} $sides {
        if {![dict exists $spirals $part]} {
            error "floorplan: no spiral for $part"
        }
        set spiral [dict get $spirals $part]
        set span [expr {$side in {west east} ? $hh : $hw}]
        set count [expr {int(floor(($span + [dict get $spiral d]) / $step))}]
        set places {}
        for {set index -$count} {$index <= $count} {incr index} {
            set placed [arrange $spiral $side $angle [expr {$index * $step}] $hw $hh]
            if {[lands $placed $hw $hh]} {
                dict set placed model [dict get $spiral model]
                lappend places $placed
            }
        }
        if {![llength $places]} {
            error "floorplan: no place for the leads of $part on the device area's $side side"
        }
        dict set trials $part $places
    }

    # PAIRS
    set parts_in [dict keys $trials]
    set pairs {}
    foreach first $parts_in {
        foreach second [lrange $parts_in [expr {[lsearch $parts_in $first] + 1}] end] {
            lappend pairs $first $second
        }
    }
    set known [dict create]

    # SEARCH
    set best ""
    set counts {}
    foreach part $parts_in {
        lappend counts [llength [dict get $trials $part]]
    }
    set total [tcl::mathop::* {*}$counts]
    for {set number 0} {$number < $total} {incr number} {
        set rest $number
        set chosen [dict create]
        set indices [dict create]
        foreach part $parts_in count $counts {
            dict set indices $part [expr {$rest % $count}]
            dict set chosen $part [lindex [dict get $trials $part] [expr {$rest % $count}]]
            set rest [expr {$rest / $count}]
        }
        if {![keeps $chosen $hw $hh]} {
            continue
        }
        set largest 0.0
        foreach {first second} $pairs {
            set key [list $first [dict get $indices $first] $second [dict get $indices $second]]
            if {![dict exists $known $key]} {
                dict set known $key [coupling [dict get $chosen $first] [dict get $chosen $second]]
            }
            set largest [expr {max($largest, abs([lindex [dict get $known $key] 1]))}]
        }
        set area [area $chosen]
        if {$best eq "" || $largest < [dict get $best largest] - 1e-9
                || (abs($largest - [dict get $best largest]) <= 1e-9 && $area < [dict get $best area] - 1e-6)} {
            set best [dict create largest $largest area $area chosen $chosen indices $indices]
        }
    }
    if {$best eq ""} {
        error "floorplan: no placement keeps $clearance um of clear space"
    }
    return [result $best $pairs $known $hw $hh]
}

proc floorplan::area {chosen} {
    set x0 Inf; set y0 Inf; set x1 -Inf; set y1 -Inf
    dict for {part placed} $chosen {
        lassign [dict get $placed whole] ax0 ay0 ax1 ay1
        set x0 [expr {min($x0, $ax0)}]; set y0 [expr {min($y0, $ay0)}]
        set x1 [expr {max($x1, $ax1)}]; set y1 [expr {max($y1, $ay1)}]
    }
    return [expr {($x1 - $x0) * ($y1 - $y0)}]
}

# The kept placement with its origin moved to the lower left corner of the
# spirals' bounding box: centres, turns, sides, the device area, the least
# clear space and the coupling of every pair.
proc floorplan::result {best pairs known hw hh} {
    set chosen [dict get $best chosen]
    set x0 Inf; set y0 Inf; set x1 -Inf; set y1 -Inf
    dict for {part placed} $chosen {
        lassign [dict get $placed whole] ax0 ay0 ax1 ay1
        set x0 [expr {min($x0, $ax0, -$hw)}]; set y0 [expr {min($y0, $ay0, -$hh)}]
        set x1 [expr {max($x1, $ax1, $hw)}]; set y1 [expr {max($y1, $ay1, $hh)}]
    }
    set parts [dict create]
    dict for {part placed} $chosen {
        dict set parts $part [dict create x [expr {[dict get $placed x] - $x0}] y [expr {[dict get $placed y] - $y0}] \
            angle [dict get $placed angle] side [dict get $placed side] outer [dict get $placed outer]]
    }
    set couplings {}
    foreach {first second} $pairs {
        set key [list $first [dict get $best indices $first] $second [dict get $best indices $second]]
        lassign [dict get $known $key] mutual k
        lappend couplings [list $first $second $mutual $k]
    }
    lassign [least_space $chosen $hw $hh] space what
    return [dict create parts $parts couplings $couplings \
        device [list [expr {-$hw - $x0}] [expr {-$hh - $y0}] [expr {$hw - $x0}] [expr {$hh - $y0}]] \
        size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]] space $space tightest $what]
}
