proc cmim_array {} {
    set w 10.0
    set l 10.0
    set columns 2
    set rows 2
    set plate_over 0.6

    set unit [cmim_unit w $w l $l]
    load cmim_array -silent

    # UNITS
    # Bottom plates abut at this pitch and merge into one Metal5 plate.
    set x_pitch [expr {$w + 2 * $plate_over}]
    set y_pitch [expr {$l + 2 * $plate_over}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            leaf::place $unit [expr {$column * $x_pitch}] [expr {$row * $y_pitch}]
        }
    }

    # TOP PLATE BRIDGES
    # The gaps between top plates are filled edge to edge, so TopMetal1 never
    # faces a MIM edge across a gap (MIM.e).
    set width [expr {($columns - 1) * $x_pitch + $w}]
    set height [expr {($rows - 1) * $y_pitch + $l}]
    for {set column 1} {$column < $columns} {incr column} {
        set x [expr {$column * $x_pitch}]
        leaf::rect metal6 [expr {$x - 2 * $plate_over}] 0 $x $height
    }
    for {set row 1} {$row < $rows} {incr row} {
        set y [expr {$row * $y_pitch}]
        leaf::rect metal6 0 [expr {$y - 2 * $plate_over}] $width $y
    }

    # PORTS
    set bottom_edge [expr {-$plate_over}]
    leaf::rect metal5 $bottom_edge $bottom_edge 0 [expr {$height + $plate_over}]
    leaf::port BOT metal5 $bottom_edge $bottom_edge 0 [expr {$height + $plate_over}]
    leaf::port TOP metal6 $w 0 $x_pitch $height
}
