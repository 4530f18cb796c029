# LNA10G from the parameters that `fortank size` writes (PARAMS, default
# build/lna10g/params.tcl). The spirals sit where the floorplan puts them,
# leads toward the device area, and everything else is drawn inside that
# area in its own coordinates (lna10g::rect adds the area's corner).

source [file join $root fortank spiral.tcl]
source [file join $root fortank floorplan.tcl]

namespace eval lna10g {
    variable origin {0 0}
    variable params
    variable grid 0.005
    variable routes {}
}

# DRAWING

proc lna10g::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc lna10g::rect {layer x1 y1 x2 y2} {
    variable origin
    lassign $origin ox oy
    leaf::rect $layer [snap [expr {min($x1, $x2) + $ox}]] [snap [expr {min($y1, $y2) + $oy}]] \
        [snap [expr {max($x1, $x2) + $ox}]] [snap [expr {max($y1, $y2) + $oy}]]
}

proc lna10g::label {text layer x1 y1 x2 y2} {
    variable origin
    lassign $origin ox oy
    leaf::port $text $layer [snap [expr {$x1 + $ox}]] [snap [expr {$y1 + $oy}]] \
        [snap [expr {$x2 + $ox}]] [snap [expr {$y2 + $oy}]]
}

# ROUTES
# Each RF route is kept as its centre lines, {metal width x0 y0 x1 y1} in
# area coordinates, with the net that it is part of and the terminals at its
# far end, so that our extraction can put its inductance in series there.
# A far end is: spiral NAME TERMINAL, fingers GATE_NET (the fingers' side on
# the route's net), or mim TOP_NET BOTTOM_NET (the plate on the route's net).
proc lna10g::route {name net far segments} {
    variable routes
    lappend routes [list $name $net $far [lmap segment $segments {lmap value $segment {
        expr {[string is double -strict $value] ? [format %.4f $value] : $value}
    }}]]
}

# Lines of the routes file, which our extraction reads beside the GDS.
proc lna10g::write_routes {path} {
    variable routes
    set lines {}
    foreach entry $routes {
        lassign $entry name net far segments
        lappend lines "route $name $net $far"
        foreach segment $segments {
            lappend lines "segment $segment"
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc lna10g::place {cell x y {orient 0}} {
    variable origin
    lassign $origin ox oy
    leaf::place $cell [snap [expr {$x + $ox}]] [snap [expr {$y + $oy}]] $orient
}

# A box returned by a leaf in the cell's coordinates, moved into the area's.
proc lna10g::local {box} {
    variable origin
    lassign $origin ox oy
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $ox}] [expr {$y1 - $oy}] [expr {$x2 - $ox}] [expr {$y2 - $oy}]]
}

# Metal of a level: 1 to 5, then 6 for TopMetal1 and 7 for TopMetal2.
proc lna10g::metal {level} {
    return metal$level
}

# VIA STACKS
# Vias from one metal level up to another over one rectangle. Magic cuts
# each via layer into squares inside the rectangle, with 5 nm of border
# for Via1 to Via4, 0.1 um for TopVia1 and 0.5 um for TopVia2, so the
# metals around them are grown to the enclosures that the rules ask:
# 0.05 um for Metal1 to Metal5 and 0.42 um of TopMetal1 around TopVia1.
proc lna10g::stack {from to x1 y1 x2 y2} {
    if {$to <= $from} {
        error "stack: $from to $to is no stack"
    }
    if {$to == 7 && (abs($x2 - $x1) < 1.9 || abs($y2 - $y1) < 1.9)} {
        error "stack: TopVia2 needs 1.9 um square, got [expr {abs($x2 - $x1)}] by [expr {abs($y2 - $y1)}]"
    }
    if {$from <= 5 && $to >= 6 && (abs($x2 - $x1) < 0.62 || abs($y2 - $y1) < 0.62)} {
        error "stack: TopVia1 needs 0.62 um square"
    }
    for {set level $from} {$level <= $to} {incr level} {
        if {$level <= 5} {
            set grow 0.05
        } elseif {$level == 6 && $from <= 5} {
            set grow 0.35
        } else {
            set grow 0
        }
        rect [metal $level] [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# One Via1 of 0.2 um centred on (x, y).
proc lna10g::via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc lna10g::via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc lna10g::via3 {x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Centres for vias of 0.2 um spread along x1..x2 at a pitch of about step,
# 0.15 um in from each end.
proc lna10g::spread {x1 x2 step} {
    set low [expr {$x1 + 0.15}]
    set high [expr {$x2 - 0.15}]
    if {$high < $low} {
        return [list [expr {($x1 + $x2) / 2.0}]]
    }
    set count [expr {max(1, int(floor(($high - $low) / $step)) + 1)}]
    if {$count == 1} {
        return [list [expr {($low + $high) / 2.0}]]
    }
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        lappend centres [snap [expr {$low + $index * ($high - $low) / ($count - 1)}]]
    }
    return $centres
}

# TRANSISTORS
# An NMOS row in its own tie ring, whose lower left corner is (x, y). The
# source and gate bars carry a Metal2 strip over a row of Via1, and
# tied = 1 joins the source bar to the ring on Metal1. Returns the boxes of
# the source strip S, drain bar D (Metal2), gate strip G and ring.
proc lna10g::nmos {fingers w l x y {tied 0}} {
    variable origin
    lassign $origin ox oy
    set gap 1.0
    set band $tie_ring::band
    set pitch [finger::pitch $l]
    lassign [finger::span nmos $w] low high
    set width [expr {$fingers * $pitch + 2 * [finger::margin] + 2 * $gap}]
    set height [expr {$high - $low + 2 * $gap}]
    place [tie_ring width [snap $width] height [snap $height]] $x $y

    set row_x [expr {$x + $band + $gap}]
    set row_y [expr {$y + $band + $gap - $low}]
    set leaf [nmos_finger w $w l $l]
    set bars [finger::row $leaf nmos $fingers $w $l [snap [expr {$row_x + $ox}]] [snap [expr {$row_y + $oy}]]]
    set result [dict create ring [list $x $y [expr {$x + $width + 2 * $band}] [expr {$y + $height + 2 * $band}]]]
    foreach key {S D G} {
        dict set bars $key [local [dict get $bars $key]]
    }
    dict set result D [dict get $bars D]
    strips result $bars $fingers $pitch
    if {$tied} {
        lassign [dict get $bars S] sx1 sy1 sx2 sy2
        rect metal1 $sx1 [expr {$y + 0.31}] $sx2 $sy2
    }
    return $result
}

# Metal2 strips over the source and gate bars of a row, on Via1 at each
# gate's centre (gate bar) and each source column (source bar).
proc lna10g::strips {resultname bars fingers pitch} {
    upvar 1 $resultname result
    lassign [dict get $bars G] gx1 gy1 gx2 gy2
    set middle [expr {($gy1 + $gy2) / 2.0}]
    for {set index 0} {$index < $fingers} {incr index} {
        via1 [expr {$gx1 + ($index + 0.5) * $pitch}] $middle
    }
    rect metal2 $gx1 $gy1 $gx2 $gy2
    dict set result G [list $gx1 $gy1 $gx2 $gy2]

    lassign [dict get $bars S] sx1 sy1 sx2 sy2
    set middle [expr {($sy1 + $sy2) / 2.0}]
    set first [expr {$sx1 + 0.11}]
    for {set index 0} {$index <= $fingers} {incr index 2} {
        set centre [expr {min(max($first + $index * $pitch, $sx1 + 0.15), $sx2 - 0.15)}]
        via1 $centre $middle
    }
    rect metal2 $sx1 $sy1 $sx2 $sy2
    dict set result S [list $sx1 $sy1 $sx2 $sy2]
}

# PMOS rows of the given finger counts stacked from (x, y), the origin of
# the first, in one NWell. Sources and ties are left on Metal1 for the
# caller. Returns a list of row dicts: S (source bar, Metal1), T (tie,
# Metal1), D (drain bar, Metal2) and G (gate strip, Metal2 over Via1).
proc lna10g::pmos_rows {counts w l x y} {
    variable origin
    lassign $origin ox oy
    set pitch [finger::pitch $l]
    set height [expr {$w + 1.65}]
    set step [expr {$height + 0.35}]
    set leaf [pmos_finger w $w l $l]
    set rows {}
    set widest 0
    foreach fingers $counts {
        set row_y [expr {$y + [llength $rows] * $step}]
        set bars [finger::row $leaf pmos $fingers $w $l [snap [expr {$x + $ox}]] [snap [expr {$row_y + $oy}]]]
        foreach key {S D G} {
            dict set bars $key [local [dict get $bars $key]]
        }
        set row [dict create D [dict get $bars D] Sbar [dict get $bars S]]
        strips row $bars $fingers $pitch
        lassign [dict get $bars S] sx1 - sx2 -
        set low [expr {$row_y + $w + 1.13}]
        dict set row T [list [expr {$sx1 + 0.11}] $low [expr {$sx2 - 0.11}] [expr {$low + 0.26}]]
        dict set row S [dict get $bars S]
        lappend rows $row
        set widest [expr {max($widest, $fingers)}]
    }
    # One well over the rows and the gaps between them.
    rect nwell $x $y [expr {$x + $widest * $pitch + 0.92}] [expr {$y + ([llength $counts] - 1) * $step + $height}]
    return $rows
}

# The source strips of PMOS rows were drawn on Via1 with Metal2 above; a
# source tied to VDD also has its tie. Each of both is brought up to
# Metal4 at the given x positions through Via2 and Via3, where a Metal4
# strap runs across the rows.
proc lna10g::pmos_supply {rows xs} {
    set low Inf
    set high -Inf
    foreach row $rows {
        foreach key {S T} {
            lassign [dict get $row $key] x1 y1 x2 y2
            set middle [expr {($y1 + $y2) / 2.0}]
            foreach x $xs {
                if {$x < $x1 + 0.15 || $x > $x2 - 0.15} {
                    continue
                }
                if {$key eq "T"} {
                    via1 $x $middle
                    rect metal2 [expr {$x - 0.25}] [expr {$middle - 0.15}] [expr {$x + 0.25}] [expr {$middle + 0.15}]
                }
                via2 $x $middle
                via3 $x $middle
                rect metal3 [expr {$x - 0.25}] [expr {$middle - 0.15}] [expr {$x + 0.25}] [expr {$middle + 0.15}]
            }
            set low [expr {min($low, $middle - 0.15)}]
            set high [expr {max($high, $middle + 0.15)}]
        }
    }
    foreach x $xs {
        rect metal4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    }
    return [list $low $high]
}

# RESISTORS
# One straight rppd segment with its lower left corner at (x, y). Returns
# the Metal1 heads A (lower) and B (upper).
proc lna10g::rppd {w l x y} {
    place [rppd_segment w $w l $l] $x $y
    set top [expr {$l + 0.86}]
    return [dict create \
        A [list $x [expr {$y + 0.02}] [expr {$x + $w}] [expr {$y + 0.28}]] \
        B [list $x [expr {$y + $top - 0.28}] [expr {$x + $w}] [expr {$y + $top - 0.02}]]]
}

# A resistor head taken up on Via1 to a Metal2 pad that reaches from the
# head by reach um (up for +, down for -). Returns the pad.
proc lna10g::head {box reach} {
    lassign $box x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    foreach x [spread $x1 $x2 0.5] {
        via1 $x $middle
    }
    if {$reach > 0} {
        set pad [list $x1 $y1 $x2 [expr {$y2 + $reach}]]
    } else {
        set pad [list $x1 [expr {$y1 + $reach}] $x2 $y2]
    }
    rect metal2 {*}$pad
    return $pad
}

# MIM CAPACITORS
# Units of side um in columns by rows from the lower left corner of the
# first MIM at (x, y), bottom plates merged on Metal5 and top plates
# bridged on TopMetal1. Returns the MIM outline.
proc lna10g::mim {side columns rows x y} {
    set plate_over 0.6
    set unit [cmim_unit w $side l $side]
    set pitch [expr {$side + 2 * $plate_over}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            place $unit [expr {$x + $column * $pitch}] [expr {$y + $row * $pitch}]
        }
    }
    set width [expr {($columns - 1) * $pitch + $side}]
    set height [expr {($rows - 1) * $pitch + $side}]
    for {set column 1} {$column < $columns} {incr column} {
        set left [expr {$x + $column * $pitch}]
        rect metal6 [expr {$left - 2 * $plate_over}] $y $left [expr {$y + $height}]
    }
    for {set row 1} {$row < $rows} {incr row} {
        set bottom [expr {$y + $row * $pitch}]
        rect metal6 $x [expr {$bottom - 2 * $plate_over}] [expr {$x + $width}] $bottom
    }
    return [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
}

# SPIRALS
# The floorplan's turn is counterclockwise and Magic's clockwise. The
# leaf's octagon centre is turned about the leaf's origin and the origin
# moved so that the centre lands on the floorplan's place (cell coordinates).
proc lna10g::spiral {part} {
    variable params
    set sizes [dict get $params $part]
    set place [dict get $params floorplan $part]
    dict with sizes {}
    set cell [::spiral w $w s $s d $d turns $turns lead $lead_a]
    set outer [expr {$d + 2 * $turns * $w + 2 * ($turns - 1) * $s}]
    set half [expr {$outer / 2.0}]
    set angle [dict get $place angle]
    set radians [expr {$angle * acos(-1) / 180.0}]
    set cosine [expr {round(cos($radians))}]
    set sine [expr {round(sin($radians))}]
    set cx [expr {$half * $cosine - $half * $sine}]
    set cy [expr {$half * $sine + $half * $cosine}]
    set x [snap [expr {[dict get $place x] - $cx}]]
    set y [snap [expr {[dict get $place y] - $cy}]]
    leaf::place $cell $x $y [expr {(360 - $angle) % 360}]
    return $cell
}


# DEVICE AREA
# Places are in um from the area's lower left corner. The spiral leads
# end 1 um inside the area: Lg on the west side (gate1 on TopMetal2,
# gate_in on TopMetal1), Ls on the south (source1, VSS), Ltank on the
# north (drain2, tank) and Lm on the east (match, VSS).
proc lna10g::core {params} {
    set leads [lead_ends $params]
    # The east side of the area, where Lm's leads end 1 um inside it
    lassign [dict get $params floorplan device] area_x1 - area_x2 -
    set east [expr {$area_x2 - $area_x1}]

    # CASCODE
    # M1 sits at Ls, so that the source route adds little to Ls, and M2
    # on top of it. The long drain2 route is on M2's side, where it adds
    # to the drain's own capacitance instead of to Ltank.
    set one [nmos {*}[device $params m1] 18 8]
    set two [nmos {*}[device $params m2] 18 16]
    lassign [dict get $one ring] r1x1 r1y1 r1x2 r1y2
    lassign [dict get $two ring] r2x1 r2y1 r2x2 r2y2

    # source1: Metal2 fingers from the source strip down over the ring
    lassign [dict get $one S] sx1 sy1 sx2 sy2
    foreach x [spread $sx1 $sx2 3.0] {
        rect metal2 [expr {$x - 0.5}] 4.0 [expr {$x + 0.5}] $sy2
    }
    stack 2 7 18.5 2 [expr {$r1x2 - 2.5}] 6
    lassign [dict get $leads ls_a] lx1 - lx2 ly
    rect metal7 $lx1 [expr {$ly - 0.5}] $lx2 2.5
    label source1 metal7 $lx1 2 $lx2 2.5
    set lead_x [expr {($lx1 + $lx2) / 2.0}]
    route source1 source1 {spiral XLS la} [list [list tm2 5 $lead_x $ly $lead_x 4.0]]

    # drain1: Metal3 from M1's drain bar to M2's source strip
    lassign [dict get $one D] dx1 dy1 dx2 dy2
    lassign [dict get $two S] tx1 ty1 tx2 ty2
    set drain_y [expr {($dy1 + $dy2) / 2.0}]
    set source_y [expr {($ty1 + $ty2) / 2.0}]
    foreach x [spread $dx1 $dx2 3.0] {
        via2 $x $drain_y
        via2 $x $source_y
        rect metal3 [expr {$x - 0.2}] [expr {$drain_y - 0.15}] [expr {$x + 0.2}] [expr {$source_y + 0.15}]
    }
    label drain1 metal2 $tx1 $ty1 $tx2 $ty2

    # drain2: Metal3 from M2's drain bar up over its ring to the route
    lassign [dict get $two D] dx1 dy1 dx2 dy2
    set drain_y [expr {($dy1 + $dy2) / 2.0}]
    foreach x [spread [expr {$dx1 + 1.5}] $dx2 3.0] {
        via2 $x $drain_y
        rect metal3 [expr {$x - 0.2}] [expr {$drain_y - 0.15}] [expr {$x + 0.2}] 23.0
    }
    rect metal3 [expr {$dx1 + 1.0}] 22.4 [expr {$r2x2 - 1.5}] 23.0
    stack 3 7 38.5 22.5 [expr {$r2x2 - 1.5}] 27.5

    # gate1: Metal2 west from M1's gate strip to the route on TopMetal2
    lassign [dict get $one G] gx1 gy1 gx2 gy2
    rect metal2 6 [expr {$gy1 - 0.4}] [expr {$gx1 + 0.04}] $gy2
    stack 2 7 2 [expr {$gy1 - 2}] 7 [expr {$gy1 + 1.5}]
    lassign [dict get $leads lg_a] lx ly1 - ly2
    rect metal7 2 [expr {$gy1 - 2}] 7 $ly2
    rect metal7 [expr {$lx + 0.5}] $ly1 7 $ly2
    label gate1 metal7 2 60 7 62
    set lead_y [expr {($ly1 + $ly2) / 2.0}]
    set escape_y [expr {($gy1 - 0.4 + $gy2) / 2.0}]
    route gate1 gate1 {spiral XLG la} [list \
        [list tm2 5 $lx $lead_y 4.5 $lead_y] \
        [list tm2 5 4.5 $lead_y 4.5 [expr {$gy1 - 0.25}]] \
        [list m2 0.7 4.5 $escape_y $gx1 $escape_y]]

    # gate2: Metal2 east from M2's gate strip, up to Ccas on TopMetal1
    lassign [dict get $two G] gx1 gy1 gx2 gy2
    rect metal2 [expr {$gx2 - 0.04}] [expr {$gy1 - 0.4}] 47 $gy2
    stack 2 6 46.5 [expr {$gy1 - 1.5}] 49.5 [expr {$gy1 + 1.5}]
    rect metal6 46.15 [expr {$gy1 - 1.85}] 49.45 34.0
    label gate2 metal6 46.15 24 49.45 26

    # VSS: M1's ring down to the strip along the south edge, M1's ring to
    # M2's, and Ls's ground lead
    rect metal1 [expr {$r1x2 - 0.55}] 0.2 [expr {$r1x2 - 0.05}] [expr {$r1y1 + 0.2}]
    rect metal1 [expr {$r1x1 + 0.05}] [expr {$r1y2 - 0.2}] [expr {$r1x1 + 0.31}] [expr {$r2y1 + 0.2}]
    rect metal1 [expr {$r1x2 - 0.31}] [expr {$r1y2 - 0.2}] [expr {$r1x2 - 0.05}] [expr {$r2y1 + 0.2}]
    lassign [dict get $leads ls_b] lx1 - lx2 ly
    rect metal6 $lx1 [expr {$ly - 0.5}] $lx2 5.5
    stack 1 6 [expr {$lx1 + 0.5}] 2 [expr {$lx2 - 0.5}] 5
    rect metal1 [expr {$lx1 + 0.5}] 0.2 [expr {$lx2 - 0.5}] 2
    rect metal1 [expr {$r1x2 - 0.55}] 0.2 [expr {$east - 1.5}] 1.2
    label VSS metal1 100 0.2 102 1.2

    # INPUT
    set ccas [dict get $params ccascode]
    set ccoup [dict get $params ccoup]
    set cas [mim [dict get $ccas side] 1 1 13 32]
    lassign [dict get $leads lg_b] lx ly1 - ly2
    set top [expr {$ly1 - 4.0}]
    set side [dict get $ccoup side]
    set coup [mim $side 1 1 13 [expr {$top - $side}]]
    lassign $coup cx1 cy1 cx2 cy2
    rect metal6 [expr {$lx + 0.5}] $ly1 26 $ly2
    rect metal6 20 [expr {$cy2 - 1}] 26 $ly2
    label gate_in metal6 20 $ly1 26 $ly2
    rect metal5 0.5 [expr {$cy1 + 1}] [expr {$cx1 - 0.5}] [expr {$cy1 + 6}]
    label RFIN metal5 0.5 [expr {$cy1 + 1}] 2 [expr {$cy1 + 6}]
    set lead_y [expr {($ly1 + $ly2) / 2.0}]
    route gate_in gate_in {spiral XLG lb} [list \
        [list tm1 5 $lx $lead_y 23 $lead_y] \
        [list tm1 6 23 $lead_y 23 [expr {$cy2 - 1}]]]
    route RFIN RFIN {mim gate_in RFIN} [list [list m5 5 0.5 [expr {$cy1 + 3.5}] [expr {$cx1 - 0.6}] [expr {$cy1 + 3.5}]]]

    # Ccas: its ground plate to M2's ring
    lassign $cas cx1 cy1 cx2 cy2
    stack 1 5 13 27 15.5 30
    rect metal5 13 27 15.5 [expr {$cy1 - 0.5}]
    rect metal1 13 [expr {$r2y2 - 0.45}] 15.5 27
    rect metal1 13 [expr {$r2y2 - 0.31}] [expr {$r2x1 + 0.31}] [expr {$r2y2 - 0.05}]

    # Rbias: gate1 below, bias above
    set rbias [dict get $params rbias]
    set bias_r [rppd [dict get $rbias w] [dict get $rbias l] 9 16]
    set pad [head [dict get $bias_r A] -3.0]
    lassign [dict get $one G] gx1 gy1 gx2 gy2
    rect metal2 9 [expr {$gy1 - 0.4}] 10 [lindex $pad 3]
    set pad [head [dict get $bias_r B] 1.5]
    lassign $pad px1 py1 px2 py2
    stack 2 4 $px1 [expr {$py2 - 1.0}] $px2 $py2
    set bias_y [expr {$py2 - 0.5}]
    rect metal4 $px1 [expr {$bias_y - 0.5}] 54.0 [expr {$bias_y + 0.5}]
    via3 53.75 $bias_y
    fall 53.75 15.6 $bias_y

    # Rcas: gate2 below, VDD above
    set rcascode [dict get $params rcascode]
    set cas_r [rppd [dict get $rcascode w] [dict get $rcascode l] 51.5 30]
    set pad [head [dict get $cas_r A] -2.5]
    set low [expr {[lindex $pad 1] + 0.2}]
    stack 2 6 51.5 $low 52.5 [expr {$low + 1.4}]
    rect metal6 49.0 [expr {$low - 0.35}] 52.85 [expr {$low + 1.75}]
    set pad [head [dict get $cas_r B] 2.5]
    lassign $pad px1 py1 px2 py2
    stack 2 6 51.5 [expr {$py2 - 1.4}] 52.5 $py2

    # SUPPLY BYPASS
    set cbypass [dict get $params cbypass]
    set units [dict get $cbypass units]
    set side [dict get $cbypass side]
    set byp [mim $side 3 [expr {$units / 3}] 55.6 50.6]
    lassign $byp bx1 by1 bx2 by2
    label bypass metal5 [expr {$bx1 - 0.6}] [expr {$by1 - 0.6}] [expr {$bx1 + 1}] [expr {$by1 + 1}]
    rect metal6 56 [expr {$py2 - 1.75}] 59 [expr {$by1 + 1}]
    rect metal6 51.15 [expr {$py2 - 1.75}] 59 [expr {$py2 + 0.35}]
    label VDD metal6 100 100 102 102
    stack 4 6 56.5 43 58.5 45
    set rbypass [dict get $params rbypass]
    set byp_r [rppd [dict get $rbypass w] [dict get $rbypass l] 96 38]
    set pad [head [dict get $byp_r B] 3.0]
    lassign $pad px1 py1 px2 py2
    for {set x 98} {$x < $px2 - 2} {incr x 12} {
        stack 2 5 $x [expr {$py2 - 1.5}] [expr {$x + 2}] $py2
        rect metal5 $x $py2 [expr {$x + 2}] [expr {$by1 - 0.1}]
    }
    # Rbyp's lower head returns to the VSS strip at the VSS label through
    # Metal5 strips over the west end of the bias channel (each under the
    # 30 um that Metal5 may be wide without slits), so that the bypass is
    # damped by Rbyp and not by the thin VSS strip's own resistance.
    set pad [head [dict get $byp_r A] -3.0]
    lassign $pad px1 py1 px2 py2
    stack 2 5 [expr {$px1 + 0.3}] $py1 [expr {$px2 - 0.3}] [expr {$py1 + 1.5}]
    for {set x [expr {$px1 + 0.5}]} {$x < 140.0} {set x [expr {$x + 11.0}]} {
        rect metal5 $x 0.2 [expr {min($x + 10.0, 140.0)}] [expr {$py1 + 1.5}]
    }
    stack 1 5 [expr {$px1 + 0.5}] 0.2 140.0 1.2

    # BIAS
    bias $params

    # DRAIN ROUTE
    # One 3 um TopMetal2 line at 45 degrees from M2's drain plate to Ltank's
    # lead, the shortest path across the area, which keeps the wiring on the
    # tank node small. Its corners at 45 degrees lie inside the plate and
    # inside the lead's run, so the outline keeps no acute angle.
    lassign [dict get $leads ltank_a] lx1 ly lx2 -
    set run_x1 $lx1
    set run_x2 [expr {$lx1 + 3.0}]
    set start_x 39.0
    set start_y 23.0
    set across 4.25
    set rise [expr {$run_x2 - 0.1 - $across - $start_x}]
    set end_y [expr {$start_y + $rise}]
    diagonal metal7 $start_x $start_y $across $rise
    rect metal7 $run_x1 [expr {$end_y - 1.0}] $run_x2 [expr {$ly - 10.0}]
    rect metal7 $lx1 [expr {$ly - 10.0}] $lx2 [expr {$ly + 0.5}]
    label drain2 metal7 $run_x1 [expr {$end_y + 2}] $run_x2 [expr {$end_y + 4}]
    set run_x [expr {$run_x1 + 1.5}]
    set lead_x [expr {($lx1 + $lx2) / 2.0}]
    route drain2 drain2 {fingers gate2} [list \
        [list tm2 3 [expr {$start_x + $across / 2}] $start_y [expr {$start_x + $across / 2 + $rise}] $end_y] \
        [list tm2 3 $run_x $end_y $run_x [expr {$ly - 10.0}]] \
        [list tm2 8 $lead_x [expr {$ly - 10.0}] $lead_x $ly]]

    # OUTPUT MATCH
    # Cm1 hangs on the drain route beside Ltank, and the match node runs
    # down the east side to Lm and Cm2.
    set cm1 [dict get $params cm1]
    set cm2 [dict get $params cm2]
    set cm1_y [expr {$end_y + 6.0}]
    lassign [mim [dict get $cm1 side] 1 1 [expr {$run_x2 + 4.0}] $cm1_y] mx1 my1 mx2 my2
    rect metal6 $run_x1 [expr {$my1 + 1}] [expr {$mx1 + 1.5}] [expr {$my2 - 1}]
    stack 6 7 $run_x1 [expr {$my1 + 1}] [expr {$run_x2 - 0.5}] [expr {$my2 - 1}]
    set match_x1 [expr {$mx2 + 3.0}]
    set match_x2 [expr {$match_x1 + 3.0}]
    stack 5 7 $match_x1 [expr {$my1 + 0.2}] $match_x2 [expr {$my1 + 3.2}]
    rect metal5 [expr {$mx2 + 0.6}] [expr {$my1 + 0.2}] $match_x1 [expr {$my1 + 3.2}]
    lassign [dict get $leads lm_a] lx ly1 - ly2
    rect metal7 $match_x1 $ly1 $match_x2 [expr {$my1 + 3.2}]
    rect metal7 $match_x1 $ly1 [expr {$lx + 0.5}] $ly2
    stack 6 7 [expr {$match_x2 + 0.5}] [expr {$ly1 + 0.3}] [expr {$east - 3.0}] [expr {$ly2 - 0.3}]
    label match metal7 $match_x1 60 $match_x2 62
    set match_x [expr {$match_x1 + 1.5}]
    set lead_y [expr {($ly1 + $ly2) / 2.0}]
    route match match {mim drain2 match} [list \
        [list tm2 3 $match_x [expr {$my1 + 1.7}] $match_x $lead_y] \
        [list tm2 5 $match_x $lead_y $lx $lead_y]]
    lassign [mim [dict get $cm2 side] 1 1 183 2.5] nx1 ny1 nx2 ny2
    rect metal6 [expr {$nx2 - 1.15}] [expr {$ly1 + 0.8}] [expr {$east - 3.0}] [expr {$ly2 - 1.2}]
    rect metal5 [expr {$nx1 + 1}] 0.3 [expr {$nx1 + 7}] [expr {$ny1 - 0.6}]
    label RFOUT metal5 [expr {$nx1 + 1}] 0.3 [expr {$nx1 + 7}] 1.9
    route RFOUT RFOUT {mim match RFOUT} [list [list m5 6 [expr {$nx1 + 4}] [expr {$ny1 - 0.6}] [expr {$nx1 + 4}] 0.3]]
    lassign [dict get $leads lm_b] lx ly1 - ly2
    rect metal6 [expr {$east - 5.0}] $ly1 [expr {$lx + 0.5}] $ly2
    stack 1 6 [expr {$east - 4.5}] [expr {$ly1 + 0.5}] [expr {$east - 1.5}] [expr {$ly2 - 0.5}]
    rect metal1 [expr {$east - 4.0}] 0.2 [expr {$east - 1.5}] [expr {$ly1 + 0.5}]

    # TANK
    # Rtank sits at the end of Ltank's tank lead, with M3 centred under it
    # and Ctank beside M3, so that the narrow-mode loop from the lead through
    # M3 and Ctank to the drain lead stays short. M3's drains rise on wide
    # Metal3 verticals to a Metal3 strap at Rtank's upper head, which a via
    # stack along its whole length joins to a TopMetal1 plate on the lead,
    # and its sources rise on Metal4 verticals to a strap of Metal4, Metal5
    # and TopMetal1 that runs on into Ctank's lower plate. Rtank's lower
    # head reaches down on Metal2 to the ties of M3's top row, so that no
    # Metal3 of its own stands in the way of the drain verticals.
    set rtank [dict get $params rtank]
    lassign [dict get $leads ltank_b] lx1 ly lx2 -
    set lead_x [expr {($lx1 + $lx2) / 2.0}]
    set tank_x [expr {$lead_x - [dict get $rtank w] / 2.0}]
    set tank_y 196.5
    set tank_r [rppd [dict get $rtank w] [dict get $rtank l] $tank_x $tank_y]
    lassign [switch_span $params $lead_x] array_x1 array_x2
    set pad [head [dict get $tank_r B] 3.8]
    lassign $pad px1 py1 px2 py2
    stack 2 3 [expr {$px1 + 0.3}] [expr {$py2 - 1.5}] [expr {$px2 - 0.3}] $py2
    set tank_strap [list $array_x1 [expr {$py2 - 1.7}] $array_x2 [expr {$py2 + 3.3}]]
    rect metal3 {*}$tank_strap
    stack 3 6 [expr {$array_x1 + 0.4}] [expr {$py2 + 0.6}] [expr {$array_x2 - 0.4}] [expr {$py2 + 3.0}]
    rect metal6 $lx1 [expr {$py2 + 0.25}] $lx2 [expr {$ly + 0.5}]
    label tank metal6 $lx1 [expr {$ly - 4}] $lx2 [expr {$ly - 2}]

    # Ctank east of M3 under the drain lead, its VDD plate on the supply
    # strap, its drain plate up through a TopVia2 field into the lead
    set ctank [dict get $params ctank]
    set ctank_x [expr {$array_x2 + 2.8}]
    lassign [mim [dict get $ctank side] 1 1 $ctank_x 194] tx1 ty1 tx2 ty2
    set strap_low [expr {$tank_y - 2.48}]
    set supply_strap [list $array_x1 $strap_low [expr {$tx1 + 1.0}] [expr {$strap_low + 5.0}]]
    rect metal4 {*}$supply_strap
    stack 4 6 [expr {$array_x1 + 0.4}] [expr {$strap_low + 0.4}] [expr {$tx1 - 2.5}] [expr {$strap_low + 4.6}]
    stack 4 5 [expr {$tx1 - 3.0}] [expr {$strap_low + 0.4}] [expr {$tx1 + 1.0}] [expr {$strap_low + 4.6}]
    rect metal6 $tx1 [expr {$ty2 - 1}] $tx2 212.0
    stack 6 7 $tx1 205.0 $tx2 212.0
    rect metal7 $tx1 205.0 [expr {$run_x1 + 1.0}] 212.0

    # the strap to the bypass plates on TopMetal1
    rect metal6 170.65 [expr {$by2 - 2}] 176.35 [expr {$strap_low + 4.95}]

    # Rtank's lower head down to a Metal2 strip along the top row's ties
    lassign [switch_device $params $array_x1 $tank_strap $supply_strap] tie_x1 tie_y1 tie_x2 tie_y2
    set tie_y [expr {($tie_y1 + $tie_y2) / 2.0}]
    rect metal2 $tie_x1 [expr {$tie_y - 0.15}] $tie_x2 [expr {$tie_y + 0.15}]
    lassign [dict get $tank_r A] - head_y - -
    head [dict get $tank_r A] [expr {$tie_y - 0.15 - $head_y}]
}

# M3's rows: their finger counts, and the x span of an array centred on
# centre.
proc lna10g::switch_rows {params} {
    lassign [device $params m3] fingers finger length
    set rows 11
    set counts {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend counts [expr {$fingers / $rows + ($row < $fingers % $rows)}]
    }
    return $counts
}

proc lna10g::switch_span {params centre} {
    lassign [device $params m3] - - length
    set width [expr {[tcl::mathfunc::max {*}[switch_rows $params]] * [finger::pitch $length] + 0.92}]
    set x1 [snap [expr {$centre - $width / 2.0}]]
    return [list $x1 [expr {$x1 + $width}]]
}

# M3 in rows from x, its gate fed from WIDE through Rswitch. Drain and
# source verticals alternate across the rows, each 1.7 um wide on four
# cuts at every row. Returns the top row's tie bar.
proc lna10g::switch_device {params x tank_strap supply_strap} {
    lassign [device $params m3] fingers finger length
    set counts [switch_rows $params]
    set y 150
    set pitch [finger::pitch $length]
    set bank [pmos_rows $counts $finger $length $x $y]
    set half 0.85
    set period 4.4
    set cuts {-0.675 -0.225 0.225 0.675}
    set supply {}
    set drains {}
    set first [expr {$x + 0.46}]
    set last [expr {$first + [lindex $counts end] * $pitch}]
    for {set index 0} {$first + 3.2 + $index * $period + $half < $last - 0.2} {incr index} {
        lappend supply [snap [expr {$first + 1.0 + $index * $period}]]
        lappend drains [snap [expr {$first + 3.2 + $index * $period}]]
    }

    # SOURCES
    # Each source strip and tie goes up to Metal4 on four cuts of Via2 and
    # Via3 (the tie first on Via1 to Metal2), under a Metal4 vertical.
    set low Inf
    foreach row $bank {
        foreach key {S T} {
            lassign [dict get $row $key] x1 y1 x2 y2
            set middle [expr {($y1 + $y2) / 2.0}]
            foreach sx $supply {
                foreach cut $cuts {
                    set cx [expr {$sx + $cut}]
                    if {$cx < $x1 + 0.15 || $cx > $x2 - 0.15} {
                        continue
                    }
                    if {$key eq "T"} {
                        via1 $cx $middle
                    }
                    via2 $cx $middle
                    via3 $cx $middle
                }
                if {$key eq "T"} {
                    rect metal2 [expr {$sx - $half}] [expr {$middle - 0.15}] [expr {$sx + $half}] [expr {$middle + 0.15}]
                }
                rect metal3 [expr {$sx - $half}] [expr {$middle - 0.15}] [expr {$sx + $half}] [expr {$middle + 0.15}]
            }
            set low [expr {min($low, $middle - 0.15)}]
        }
    }
    lassign $supply_strap - strap_low - -
    foreach sx $supply {
        rect metal4 [expr {$sx - $half}] $low [expr {$sx + $half}] [expr {$strap_low + 0.5}]
    }

    # DRAINS
    lassign $tank_strap - - - tank_top
    foreach dx $drains {
        foreach row $bank {
            lassign [dict get $row D] x1 y1 x2 y2
            set middle [expr {($y1 + $y2) / 2.0}]
            foreach cut $cuts {
                via2 [expr {$dx + $cut}] [expr {$middle - 0.21}]
                via2 [expr {$dx + $cut}] [expr {$middle + 0.21}]
            }
        }
        lassign [dict get [lindex $bank 0] D] - y1 - -
        rect metal3 [expr {$dx - $half}] $y1 [expr {$dx + $half}] $tank_top
    }

    # gate3
    set gate_x [expr {$x - 1.5}]
    foreach row $bank {
        lassign [dict get $row G] x1 y1 x2 y2
        rect metal2 [expr {$gate_x - 0.3}] $y1 [expr {$x1 + 0.04}] $y2
        via2 $gate_x [expr {($y1 + $y2) / 2.0}]
    }
    lassign [dict get [lindex $bank end] G] - - - gtop
    lassign [dict get [lindex $bank 0] G] - gbottom - -
    set rswitch [dict get $params rswitch]
    set switch_r [rppd [dict get $rswitch w] [dict get $rswitch l] [expr {$x - 6.0}] 150]
    set pad [head [dict get $switch_r B] 1.0]
    lassign $pad px1 py1 px2 py2
    via2 [expr {($px1 + $px2) / 2.0}] [expr {$py2 - 0.3}]
    rect metal3 $px1 [expr {$py2 - 0.6}] [expr {$gate_x + 0.2}] $py2
    rect metal3 [expr {$gate_x - 0.2}] [expr {min($py2 - 0.6, $gbottom - 0.05)}] [expr {$gate_x + 0.2}] [expr {max($py2, $gtop + 0.05)}]
    label gate3 metal3 [expr {$gate_x - 0.2}] 170 [expr {$gate_x + 0.2}] 171
    set pad [head [dict get $switch_r A] -1.5]
    label WIDE metal2 {*}$pad
    return [dict get [lindex $bank end] T]
}

# A TopMetal line at 45 degrees, up and to the right: its lower edge runs
# from (x, y) across by across um, and it rises by rise um.
proc lna10g::diagonal {layer x y across rise} {
    variable origin
    lassign $origin ox oy
    set x [snap [expr {$x + $ox}]]
    set y [snap [expr {$y + $oy}]]
    set rise [snap $rise]
    set across [snap $across]
    polygon $layer $x $y [expr {$x + $across}] $y [expr {$x + $across + $rise}] [expr {$y + $rise}] \
        [expr {$x + $rise}] [expr {$y + $rise}]
}

# BIAS REFERENCE
# The NMOS devices stand in tie rings on the ground strip, the PMOS rows
# above them, and a channel of Metal4 tracks between the two takes each
# net across on Metal3 verticals.
proc lna10g::bias {params} {
    set tracks {pgate 14.0 ngate 14.8 bias 15.6 sense 16.4 VSS 17.2}

    # NMOS
    set mn1 [device $params xmn1]
    set mb [device $params mb]
    set mn2 [device $params xmn2]
    set ms2 [device $params xms2]
    set ms3 [device $params xms3]
    set n1 [nmos {*}$mn1 58 0.5 1]
    set nb [nmos {*}$mb 63 0.5 1]
    set n2 [nmos {*}$mn2 69 0.5]
    set s2 [nmos {*}$ms2 81 0.5 1]
    set s3 [nmos {*}$ms3 86.5 0.5]

    # diodes: drain and gate joined on Metal3
    foreach device [list $n1 $nb] net {ngate bias} {
        lassign [dict get $device D] dx1 dy1 dx2 dy2
        lassign [dict get $device G] gx1 gy1 gx2 gy2
        set x [expr {($dx1 + $dx2) / 2.0}]
        set gate_x [expr {($gx1 + $gx2) / 2.0}]
        via2 $x [expr {($dy1 + $dy2) / 2.0}]
        via2 $gate_x [expr {($gy1 + $gy2) / 2.0}]
        rect metal3 [expr {min($x, $gate_x) - 0.2}] [expr {$gy1 - 0.1}] [expr {max($x, $gate_x) + 0.2}] [expr {$gy2 + 0.1}]
        rise $x [expr {($dy1 + $dy2) / 2.0}] [dict get $tracks $net]
    }

    # XMN2: pgate, ngate and degen
    lassign [dict get $n2 D] dx1 dy1 dx2 dy2
    via2 71.5 [expr {($dy1 + $dy2) / 2.0}]
    rise 71.5 [expr {($dy1 + $dy2) / 2.0}] [dict get $tracks pgate]
    lassign [dict get $n2 G] gx1 gy1 gx2 gy2
    via2 73.0 [expr {($gy1 + $gy2) / 2.0}]
    rise 73.0 [expr {($gy1 + $gy2) / 2.0}] [dict get $tracks ngate]
    lassign [dict get $n2 S] sx1 sy1 sx2 sy2
    set source_y [expr {($sy1 + $sy2) / 2.0}]
    via2 74.4 $source_y
    rect metal3 74.2 [expr {$source_y - 0.15}] 74.6 11.85
    label degen metal3 74.2 5 74.6 6

    # XRS: VSS below, degen above
    set rref [dict get $params rref]
    set ref_r [rppd [dict get $rref w] [dict get $rref l] 78 1.5]
    lassign [dict get $ref_r A] ax1 ay1 ax2 ay2
    rect metal1 $ax1 0.2 $ax2 $ay2
    set pad [head [dict get $ref_r B] -1.0]
    lassign $pad px1 py1 px2 py2
    via2 [expr {($px1 + $px2) / 2.0}] 11.6
    rect metal3 74.2 11.35 $px2 11.85

    # start-up: XMS2 (sense, ngate), XMS3 (pgate, sense, ngate)
    foreach device [list $s2 $s3] gate_net {ngate sense} drain_net {sense pgate} {
        lassign [dict get $device G] gx1 gy1 gx2 gy2
        rect metal2 [expr {$gx1 - 0.6}] $gy1 $gx2 $gy2
        via2 [expr {$gx1 - 0.4}] [expr {($gy1 + $gy2) / 2.0}]
        rise [expr {$gx1 - 0.4}] [expr {($gy1 + $gy2) / 2.0}] [dict get $tracks $gate_net]
        lassign [dict get $device D] dx1 dy1 dx2 dy2
        set x [expr {($dx1 + $dx2) / 2.0 + 0.03}]
        via2 [expr {($dx1 + $dx2) / 2.0}] [expr {($dy1 + $dy2) / 2.0}]
        rise $x [expr {($dy1 + $dy2) / 2.0}] [dict get $tracks $drain_net]
    }
    lassign [dict get $s3 S] sx1 sy1 sx2 sy2
    lassign [dict get $s3 ring] - - rx2 -
    rect metal2 $sx1 $sy1 [expr {$rx2 + 1.0}] $sy2
    via2 [expr {$rx2 + 0.8}] [expr {($sy1 + $sy2) / 2.0}]
    rise [expr {$rx2 + 0.8}] [expr {($sy1 + $sy2) / 2.0}] [dict get $tracks ngate]

    # PMOS
    lassign [device $params xmp3] - w l
    set p3 [pmos_rows [list [expr {[lindex [device $params xmp3] 0] / 2}] [expr {[lindex [device $params xmp3] 0] / 2}]] $w $l 58 19]
    lassign [device $params xmp1] fingers w l
    set p12 [pmos_rows [list $fingers [lindex [device $params xmp2] 0]] $w $l 106 19]
    lassign [device $params xms1] fingers w l
    set s1 [pmos_rows [list $fingers] $w $l 132 19]

    foreach rows [list $p3 $p12 $s1] xs {{60 66 72 78 84 90 96 102} {108 114 120 126} {137.5}} {
        lassign [pmos_supply $rows $xs] low high
        foreach x $xs {
            rect metal4 [expr {$x - 0.2}] $high [expr {$x + 0.2}] 28.6
        }
    }
    rect metal4 56.5 28.0 [expr {[lindex [dict get [lindex $s1 0] Sbar] 2] + 0.3}] 28.6
    rect metal4 56.5 28.0 58.5 43.0

    # XMP3: bias and pgate, both rows
    foreach row $p3 {
        lassign [dict get $row D] dx1 dy1 dx2 dy2
        via2 63.0 [expr {($dy1 + $dy2) / 2.0}]
        lassign [dict get $row G] gx1 gy1 gx2 gy2
        via2 69.0 [expr {($gy1 + $gy2) / 2.0}]
    }
    lassign [dict get [lindex $p3 end] D] dx1 dy1 dx2 dy2
    fall 63.0 [dict get $tracks bias] [expr {($dy1 + $dy2) / 2.0}]
    lassign [dict get [lindex $p3 end] G] gx1 gy1 gx2 gy2
    fall 69.0 [dict get $tracks pgate] [expr {($gy1 + $gy2) / 2.0}]

    # XMP1 (pgate diode) and XMP2 (ngate)
    lassign $p12 p1 p2
    lassign [dict get $p1 D] dx1 dy1 dx2 dy2
    via2 111.0 [expr {($dy1 + $dy2) / 2.0}]
    lassign [dict get $p1 G] gx1 gy1 gx2 gy2
    via2 111.0 [expr {($gy1 + $gy2) / 2.0}]
    fall 111.0 [dict get $tracks pgate] [expr {($gy1 + $gy2) / 2.0}]
    lassign [dict get $p2 D] dx1 dy1 dx2 dy2
    via2 117.0 [expr {($dy1 + $dy2) / 2.0}]
    fall 117.0 [dict get $tracks ngate] [expr {($dy1 + $dy2) / 2.0}]
    lassign [dict get $p2 G] gx1 gy1 gx2 gy2
    via2 123.0 [expr {($gy1 + $gy2) / 2.0}]
    fall 123.0 [dict get $tracks pgate] [expr {($gy1 + $gy2) / 2.0}]

    # XMS1: sense, gate on VSS
    set row [lindex $s1 0]
    lassign [dict get $row D] dx1 dy1 dx2 dy2
    set x [expr {($dx1 + $dx2) / 2.0}]
    via2 $x [expr {($dy1 + $dy2) / 2.0}]
    fall $x [dict get $tracks sense] [expr {($dy1 + $dy2) / 2.0}]
    lassign [dict get $row G] gx1 gy1 gx2 gy2
    via2 134.5 [expr {($gy1 + $gy2) / 2.0}]
    fall 134.5 [dict get $tracks VSS] [expr {($gy1 + $gy2) / 2.0}]

    # TRACKS
    set spans {pgate {68.8 123.2} ngate {59.6 117.2} bias {53.5 65.3} sense {82.8 143.1} VSS {134.3 144.7}}
    dict for {net span} $spans {
        set y [dict get $tracks $net]
        rect metal4 [lindex $span 0] [expr {$y - 0.2}] [lindex $span 1] [expr {$y + 0.2}]
        label $net metal4 [lindex $span 0] [expr {$y - 0.2}] [expr {[lindex $span 0] + 0.4}] [expr {$y + 0.2}]
    }
    via3 144.5 [dict get $tracks VSS]
    rect metal3 144.3 0.4 144.7 [expr {[dict get $tracks VSS] + 0.2}]
    via2 144.5 0.7
    via1 144.5 0.7
    rect metal2 144.3 0.4 144.7 1.0
}

# {fingers finger length} of a device of the parameters, in um.
proc lna10g::device {params part} {
    set device [dict get $params $part]
    # Lengths as reals: the finger row halves w, and Tcl halves an integer to an integer.
    return [list [dict get $device fingers] [expr {double([dict get $device finger])}] \
        [expr {double([dict get $device length])}]]
}

# A Metal3 vertical from a via at (x, y) up (rise) or down (fall) to the
# track at y = track, with Via3 onto the track.
proc lna10g::rise {x y track} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$track + 0.2}]
    via3 $x $track
}

proc lna10g::fall {x track y} {
    rect metal3 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    via3 $x $track
}

# Where each spiral's leads end inside the area: {x1 y1 x2 y2} of the
# last micron of metal, with the part's LA and LB as part_a and part_b.
proc lna10g::lead_ends {params} {
    variable origin
    lassign $origin ox oy
    set ends [dict create]
    foreach part {lg ls ltank lm} {
        set sizes [dict get $params $part]
        set place [dict get $params floorplan $part]
        set segments [floorplan::place $sizes [dict get $place angle] [dict get $place x] [dict get $place y]]
        foreach key {a b} segment [list [lindex $segments 0] [lindex $segments end]] {
            lassign $segment x0 y0 x1 y1 - width
            # the device area's end of the lead and its direction inward
            set half [expr {$width / 2.0}]
            switch -- [dict get $place side] {
                west  { set box [list [expr {$ox - $ox}] [expr {$y0 - $half - $oy}] 1.0 [expr {$y0 + $half - $oy}]] }
                east  { set box [list [expr {$x0 - $ox - 1.0}] [expr {$y0 - $half - $oy}] [expr {$x0 - $ox}] [expr {$y0 + $half - $oy}]] }
                south { set box [list [expr {$x0 - $half - $ox}] 0 [expr {$x0 + $half - $ox}] 1.0] }
                north { set box [list [expr {$x0 - $half - $ox}] [expr {$y0 - $oy - 1.0}] [expr {$x0 + $half - $ox}] [expr {$y0 - $oy}]] }
            }
            dict set ends ${part}_$key [lmap value $box {snap $value}]
        }
    }
    return $ends
}

# BLOCK

proc lna10g {} {
    set path [expr {[info exists ::env(PARAMS)] ? $::env(PARAMS) : "build/lna10g/params.tcl"}]
    if {![file readable $path]} {
        error "lna10g: no parameters at $path (run fortank size first)"
    }
    source $path
    set lna10g::params $params
    load lna10g -silent

    # SPIRALS
    foreach part {lg ls ltank lm} {
        lna10g::spiral $part
    }
    load lna10g -silent

    lassign [dict get $params floorplan device] dx0 dy0
    set lna10g::origin [list $dx0 $dy0]
    set lna10g::routes {}
    lna10g::core $params
    if {[info exists ::env(GDS)]} {
        lna10g::write_routes [file rootname $::env(GDS)].routes
    }
}
