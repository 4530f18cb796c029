proc rppd_res {} {
    set w 1.0
    set l 4.6
    set segments 4
    set pitch 2.0
    set tie_gap 1.0
    set tie_height 0.4

    set segment [rppd_segment w $w l $l]
    load rppd_res -silent

    # SEGMENTS
    for {set i 0} {$i < $segments} {incr i} {
        leaf::place $segment [expr {$i * $pitch}] 0
    }

    # SERIES STRAPS
    # Heads are joined in turn at the top and the bottom, so the segments
    # form one meander from A to B.
    set head 0.43           ;# poly head of rppd_segment
    set head_low 0.02       ;# its Metal1, over the contact row
    set head_high 0.28
    set top [expr {$l + 2 * $head}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set x1 [expr {$i * $pitch}]
        set x2 [expr {$x1 + $pitch + $w}]
        if {$i % 2 == 0} {
            leaf::rect metal1 $x1 [expr {$top - $head_high}] $x2 [expr {$top - $head_low}]
        } else {
            leaf::rect metal1 $x1 $head_low $x2 $head_high
        }
    }

    # SUBSTRATE TIE
    set right [expr {($segments - 1) * $pitch + $w}]
    set tie_top [expr {-$tie_gap}]
    set tie_bottom [expr {$tie_top - $tie_height}]
    leaf::rect psd 0 $tie_bottom $right $tie_top
    leaf::rect psc 0.07 [expr {$tie_bottom + 0.07}] [expr {$right - 0.07}] [expr {$tie_top - 0.07}]
    leaf::rect metal1 0 $tie_bottom $right $tie_top

    # PORTS
    set last [expr {($segments - 1) * $pitch}]
    leaf::rect metal1 0 $head_low $w $head_high
    leaf::rect metal1 $last $head_low [expr {$last + $w}] $head_high
    leaf::port A metal1 0 $head_low $w $head_high
    leaf::port B metal1 $last $head_low [expr {$last + $w}] $head_high
    leaf::port VSS metal1 0 $tie_bottom $right $tie_top
}
