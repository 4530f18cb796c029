namespace eval leaf {
    variable grid 0.005
}

# PARAMETERS
# Every leaf takes name-value pairs. A missing or unknown name, a value that
# is not a number, or a length off the 5 nm grid stops the build before
# anything is painted, so no half-drawn cell reaches GDS.
proc leaf::params {leafname lengths counts arglist} {
    if {[llength $arglist] % 2} {
        error "$leafname: parameters come in name-value pairs, got '$arglist'"
    }
    set given [dict create {*}$arglist]
    foreach key [dict keys $given] {
        if {$key ni $lengths && $key ni $counts} {
            error "$leafname: unknown parameter '$key' (takes [join [concat $lengths $counts] {, }])"
        }
    }
    foreach key [concat $lengths $counts] {
        if {![dict exists $given $key]} {
            error "$leafname: missing parameter '$key'"
        }
    }
    foreach key $lengths {
        leaf::on_grid $leafname $key [dict get $given $key]
    }
    foreach key $counts {
        set value [dict get $given $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "$leafname: $key must be a whole number of 1 or more, got '$value'"
        }
    }
    return $given
}

proc leaf::on_grid {leafname key value} {
    variable grid
    if {![string is double -strict $value] || $value <= 0} {
        error "$leafname: $key must be a length above zero in um, got '$value'"
    }
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$leafname: $key = $value um is off the 5 nm grid"
    }
}

# Snap a derived length down or up to the grid.
proc leaf::snap_down {value} {
    variable grid
    return [expr {floor($value / $grid + 1e-6) * $grid}]
}

proc leaf::snap_up {value} {
    variable grid
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

# CELLS
# A leaf cell is named after its sizes, so equal calls share one cell.
proc leaf::cellname {leafname values} {
    set parts [list $leafname]
    foreach value $values {
        lappend parts [string map {. p - m} [format %g $value]]
    }
    return [join $parts _]
}

# Open a leaf cell for drawing. Returns 0 where it is already drawn.
proc leaf::open {name} {
    if {[lsearch -exact [uplevel #0 {cellname list allcells}] $name] >= 0} {
        return 0
    }
    load $name -silent
    return 1
}

# Paint one rectangle, corners in um.
proc leaf::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Label a port on its metal, centred in the rectangle given.
proc leaf::port {text layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $text FreeSans 0.2um 0 0 0 c $layer
}

# Place a leaf cell with its origin at x, y (um) in the cell being edited.
# getcell leaves the new instance selected, and a selected instance is what
# "cellname list self" then names, so the selection is cleared.
proc leaf::place {name x y {orient 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $name $orient child 0 0
    select clear
}

# Ports of a leaf cell, kept as {text layer x1 y1 x2 y2 ...} by the leaf
# so that a parent can label them in its own cell.
proc leaf::set_ports {name ports} {
    variable ports_of
    set ports_of($name) $ports
}

proc leaf::label_ports {name x y} {
    variable ports_of
    foreach {text layer x1 y1 x2 y2} $ports_of($name) {
        leaf::port $text $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
    }
}
