# Worst corner point of a figure for the sense of its limit.

namespace eval worst {}

# values: point name -> figure; points: every point that must be present, in
# order; sense: min (the limit is a minimum, so the least value is worst) or
# max (the greatest is worst). Returns {point value ties}, where ties lists
# the other points with the same value. On a tie the first point in the
# given order is named.
proc worst::pick {values points sense} {
    if {$sense ni {min max}} {
        error "worst: sense must be min or max, got '$sense'"
    }
    if {[llength $points] == 0} {
        error "worst: no corner points given"
    }
    foreach point $points {
        if {![dict exists $values $point]} {
            error "worst: no value at corner point $point"
        }
        set value [dict get $values $point]
        if {![regexp {^\s*[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?\s*$} $value]} {
            error "worst: the value at $point is not a number: '$value'"
        }
    }
    foreach point [dict keys $values] {
        if {$point ni $points} {
            error "worst: value at $point, which is no corner point"
        }
    }

    set best_point ""
    foreach point $points {
        set value [dict get $values $point]
        if {$best_point eq ""
                || ($sense eq "min" && $value < $best_value)
                || ($sense eq "max" && $value > $best_value)} {
            set best_point $point
            set best_value $value
        }
    }
    set ties {}
    foreach point $points {
        if {$point ne $best_point && [dict get $values $point] == $best_value} {
            lappend ties $point
        }
    }
    return [list $best_point $best_value $ties]
}
