proc nmos_array {} {
    set fingers 8
    set w 2
    set l 0.13
    set gap 0.50               ;# clear space inside the tie ring

    set finger [nmos_finger w $w l $l]
    set band $tie_ring::band
    lassign [finger::span nmos $w] low high
    set width [expr {$fingers * [finger::pitch $l] + 2 * [finger::margin] + 2 * $gap}]
    set height [expr {$high - $low + 2 * $gap}]

    # RING
    leaf::place [tie_ring width $width height $height] 0 0

    # FINGERS
    set bars [finger::row $finger nmos $fingers $w $l [expr {$band + $gap}] [expr {$band + $gap - $low}]]

    # PORTS
    foreach port {D G S} layer {metal2 metal1 metal1} {
        leaf::port $port $layer {*}[dict get $bars $port]
    }
    leaf::port VSS metal1 0 0 [expr {$width + 2 * $band}] $band
}
