proc pmos_array {} {
    set fingers 4
    set w 2
    set l 0.13

    set finger [pmos_finger w $w l $l]
    set y [expr {-[lindex [finger::span pmos $w] 0]}]

    # FINGERS
    set bars [finger::row $finger pmos $fingers $w $l 0 $y]

    # PORTS
    foreach port {D G S} layer {metal2 metal1 metal1} {
        leaf::port $port $layer {*}[dict get $bars $port]
    }
    lassign [dict get $bars G] left - right
    lassign [finger::tie $w] low high
    leaf::port VDD metal1 $left [expr {$y + $low}] $right [expr {$y + $high}]
}
