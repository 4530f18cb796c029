# Spiral synthesis: the drawn sizes of a spiral that gives an inductance at
# the centre frequency, within the classes that the LVS deck was shown to
# read on the leaf test cells.

namespace eval synthesis {
    variable pi [expr {acos(-1)}]
    variable mu0 1.25663706e-6

    # Classes proven on the leaf test cells: w, s, turns (um), and the least
    # and largest inner diameter at which the class is field-solved (the test
    # cells and the spirals of em/coils.tcl). The synthesis draws no diameter
    # outside that span, because the model is held to the solve only there.
    variable classes {
        {5 2.1 1 60 200}
        {5 2.1 2 60 150}
        {5 2.1 3 60 120}
        {8 5 2 85 200}
    }

    # No coil is drawn whose self-resonance lies below 30 GHz, the top of the
    # band over which K and B1 are judged. The model is held to the field
    # solve within 5 % in self-resonance, so the model's must be 5 % higher.
    variable resonance_least 31.5e9

    # The search's fixed step count.
    variable steps 30
}

# CURRENT SHEET
# "Simple accurate expressions for planar spiral inductances", section III,
# with the coefficients of its Table I for an octagon. Used only to start
# the search, because it reads 10 to 13 % above the field solve.
proc synthesis::current_sheet {w s d turns} {
    variable mu0
    set outer [expr {$d + 2.0 * $turns * $w + 2.0 * ($turns - 1) * $s}]
    set average [expr {0.5 * ($outer + $d) * 1e-6}]
    set fill [expr {($outer - $d) / ($outer + $d)}]
    return [expr {$mu0 * $turns * $turns * $average * 1.07 / 2.0
        * (log(2.29 / $fill) + 0.19 * $fill * $fill)}]
}

# SERIES AND SHUNT BRANCHES OF THE MODEL
# The series branch of inductor2, ls and rs across cp + cps, at one
# frequency. Returns {inductance resistance}.
proc synthesis::series {model frequency} {
    variable pi
    set w [expr {2 * $pi * $frequency}]
    set r [dict get $model rs]
    set x [expr {$w * [dict get $model ls]}]
    set b [expr {$w * ([dict get $model cp] + [dict get $model cps])}]
    # Z = (r + jx) / (1 + jb (r + jx))
    set dr [expr {1.0 - $b * $x}]
    set di [expr {$b * $r}]
    set den [expr {$dr * $dr + $di * $di}]
    set real [expr {($r * $dr + $x * $di) / $den}]
    set imaginary [expr {($x * $dr - $r * $di) / $den}]
    return [list [expr {$imaginary / $w}] $real]
}

# The shunt branch at one terminal (a or b): oxide in series with the
# silicon. Returns {capacitance conductance}.
proc synthesis::shunt {model terminal frequency} {
    variable pi
    set w [expr {2 * $pi * $frequency}]
    set oxide [dict get $model c$terminal]
    set silicon_c [dict get $model cs$terminal]
    set silicon_r [dict get $model rs$terminal]
    # Z = 1 / (j w oxide) + 1 / (1 / silicon_r + j w silicon_c)
    set g [expr {1.0 / $silicon_r}]
    set b [expr {$w * $silicon_c}]
    set zr [expr {$g / ($g * $g + $b * $b)}]
    set zi [expr {-$b / ($g * $g + $b * $b) - 1.0 / ($w * $oxide)}]
    set den [expr {$zr * $zr + $zi * $zi}]
    return [list [expr {-$zi / $den / $w}] [expr {$zr / $den}]]
}

# ONE CLASS
# Inner diameter of one class for an inductance at the frequency, or "" when
# the class cannot reach it within its solved diameters with its
# self-resonance at or above the least. Lengths in um.
proc synthesis::diameter {target frequency w s turns lead least most} {
    variable steps
    set span [reach $w $s $turns $lead $least $most]
    if {$span eq ""} {
        return ""
    }
    lassign $span low high
    set low_value [effective $target $frequency $w $s $low $turns $lead]
    set high_value [effective $target $frequency $w $s $high $turns $lead]
    if {$low_value eq "" || $high_value eq "" || $low_value > 0 || $high_value < 0} {
        return ""
    }

    # Regula falsi on the whole model, with the current-sheet expression
    # giving the first point inside the bracket.
    set guess ""
    for {set d $low} {$d <= $high} {set d [expr {$d + 5.0}]} {
        if {[current_sheet $w $s $d $turns] * 0.9 >= $target} {
            set guess $d
            break
        }
    }
    for {set step 0} {$step < $steps} {incr step} {
        if {$guess eq ""} {
            set guess [expr {$low - $low_value * ($high - $low) / ($high_value - $low_value)}]
        }
        set guess [expr {round($guess / 0.01) * 0.01}]
        if {$guess <= $low || $guess >= $high} {
            set guess [expr {round(0.5 * ($low + $high) / 0.01) * 0.01}]
        }
        set value [effective $target $frequency $w $s $guess $turns $lead]
        if {$value eq ""} {
            return ""
        }
        if {abs($value) <= 1e-4 * $target || $high - $low <= 0.02} {
            return $guess
        }
        if {$value < 0} {
            set low $guess
            set low_value $value
        } else {
            set high $guess
            set high_value $value
        }
        set guess ""
    }
    error "synthesis: no diameter within $steps steps for [format %.4g $target] H with w = $w, s = $s, $turns turns"
}

# The least and largest inner diameter {low high} of one class within its
# solved span at which the coil fits and its self-resonance stays at or above
# the least, or "" when there is none. The self-resonance falls as the coil
# grows, so the largest diameter is found by bisection.
proc synthesis::reach {w s turns lead least most} {
    variable resonance_least
    variable reached
    # The span depends on the class alone, and the refinement asks for it on
    # every trial coil, so it is found once a run.
    set key [list $w $s $turns $lead $least $most $resonance_least]
    if {[info exists reached] && [dict exists $reached $key]} {
        return [dict get $reached $key]
    }
    dict set reached $key [find_reach $w $s $turns $lead $least $most]
    return [dict get $reached $key]
}

proc synthesis::find_reach {w s turns lead least most} {
    variable steps
    variable resonance_least
    set low ""
    for {set d $least} {$d <= $most} {set d [expr {$d + 1.0}]} {
        if {![catch {spiral::frame $w $s $d $turns}]} {
            set low $d
            break
        }
    }
    if {$low eq "" || [resonance $w $s $low $turns $lead] < $resonance_least} {
        return ""
    }
    set high $most
    if {[resonance $w $s $high $turns $lead] < $resonance_least} {
        set good $low
        set bad $high
        for {set step 0} {$step < $steps && $bad - $good > 0.01} {incr step} {
            set middle [expr {round(0.5 * ($good + $bad) / 0.01) * 0.01}]
            if {[resonance $w $s $middle $turns $lead] >= $resonance_least} {
                set good $middle
            } else {
                set bad $middle
            }
        }
        set high $good
    }
    return [list $low $high]
}

# Self-resonance (Hz) of the model of one drawn spiral; none below 200 GHz
# counts as 1 THz, far above any least.
proc synthesis::resonance {w s d turns lead} {
    set model [spiral::model $w $s $d $turns {*}[spiral::leads $w $s $d $turns $lead]]
    set frequency [spiral::self_resonance $model]
    return [expr {$frequency eq "" ? 1e12 : $frequency}]
}

# Effective series inductance minus the target, or "" where the class does
# not fit or is past its self-resonance.
proc synthesis::effective {target frequency w s d turns lead} {
    if {[catch {spiral::leads $w $s $d $turns $lead} leads]} {
        return ""
    }
    set model [spiral::model $w $s $d $turns {*}$leads]
    lassign [series $model $frequency] inductance resistance
    if {$inductance <= 0 || $inductance > 3.0 * [dict get $model ls]} {
        return ""
    }
    return [expr {$inductance - $target}]
}

# One drawn spiral with its model and its figures at the frequency: a dict of
# w s d turns lead_a lead_b model inductance resistance q resonance.
proc synthesis::drawn {w s d turns lead frequency} {
    variable pi
    set leads [spiral::leads $w $s $d $turns $lead]
    set model [spiral::model $w $s $d $turns {*}$leads]
    lassign [series $model $frequency] inductance resistance
    return [dict create w $w s $s d $d turns $turns lead_a [lindex $leads 0] lead_b [lindex $leads 1] \
        model $model inductance $inductance resistance $resistance \
        q [expr {2 * $pi * $frequency * $inductance / $resistance}] resonance [spiral::self_resonance $model]]
}

# LARGEST COIL
# The drawable coil of the largest series inductance at the frequency: each
# class at the largest diameter that its span and self-resonance allow. The
# same dict as synthesis::spiral.
proc synthesis::largest {frequency lead} {
    variable classes
    variable resonance_least
    set best ""
    foreach class $classes {
        lassign $class w s turns least most
        set span [reach $w $s $turns $lead $least $most]
        if {$span eq ""} {
            continue
        }
        set coil [drawn $w $s [lindex $span 1] $turns $lead $frequency]
        if {[dict get $coil inductance] <= 0} {
            continue
        }
        if {$best eq "" || [dict get $coil inductance] > [dict get $best inductance]} {
            set best $coil
        }
    }
    if {$best eq ""} {
        error "synthesis: no proven spiral class can be drawn with its self-resonance at or above\
            [format %.4g $resonance_least] Hz"
    }
    return $best
}

# BEST CLASS
# The class with the highest Q at the frequency for the inductance. Returns
# a dict: w s d turns lead_a lead_b model inductance resistance q.
proc synthesis::spiral {target frequency lead} {
    variable classes
    variable resonance_least
    set best ""
    foreach class $classes {
        lassign $class w s turns least most
        set d [diameter $target $frequency $w $s $turns $lead $least $most]
        if {$d eq ""} {
            continue
        }
        set coil [drawn $w $s $d $turns $lead $frequency]
        if {$best eq "" || [dict get $coil q] > [dict get $best q]} {
            set best $coil
        }
    }
    if {$best eq ""} {
        return -code error -errorcode {SYNTHESIS NOCLASS} \
            "synthesis: no proven spiral class gives [format %.4g $target] H at [format %.4g $frequency] Hz\
            within its solved diameters and with its self-resonance at or above [format %.4g $resonance_least] Hz"
    }
    return $best
}
