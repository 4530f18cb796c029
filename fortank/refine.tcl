# Refinement of a sized block by the project's sp bench at its corner
# points, on the written netlist and on the extraction estimate.

namespace eval refine {
    variable bench benches/sp.sp
    variable noise benches/noise.sp
    variable figures {idd_ma s21_db s11_db bw_ratio fpeak_narrow_ghz bw_narrow_ghz k_narrow k_wide}
    variable noise_figures {nf_db}

    # Fixed step counts of the loops below.
    variable passes 2
    variable centre_steps 4
    variable match_steps 16
    variable ratio_steps 6
    variable rounds 3

    # The tank is centred within half a percent, the match moves the inductors
    # and Ccoup in relative steps that start at 4 %, widen to 16 % at most and
    # end under 0.25 %, and the bandwidth
    # ratio is aimed 0.02 over the design's target, so that the re-planned
    # coupling and the bias of the written netlist keep it.
    variable centre_tolerance 0.005
    variable match_first 0.04
    variable match_most 0.16
    variable match_last 0.0025
    variable ratio_guard 0.02

    # Rtank is scanned from 8 to 128 ohm in steps of 1.5 before the maximum is
    # bracketed, and M3 is tried at these parts of its designed fingers.
    variable ratio_grid {8 12 18 27 40.5 60.75 91.125 136.6875}
    variable switch_scales {0.75 1.0 1.25 1.5}

    variable count 0
}

# DECKS
# The bench as signoff would run it: corner libraries, temperature, supply,
# the inductor model, the coupling at the top level and the block.
proc refine::deck {point models netlist coupling bench} {
    set handle [open $bench]
    set lines [split [read $handle] \n]
    close $handle
    set body [join [lrange $lines 1 end] \n]
    return [join [list \
        "* fortank refine: [lindex $lines 0] at [dict get $point name]" \
        ".lib [dict get $models mos] mos_[dict get $point process]" \
        ".lib [dict get $models res] res_[dict get $point res]" \
        ".lib [dict get $models cap] cap_[dict get $point cap]" \
        ".temp [dict get $point temp]" \
        ".param vdd=[dict get $point vdd]" \
        ".include [dict get $models inductor]" \
        ".include $coupling" \
        ".include $netlist" \
        $body] \n]
}

# STATE
# state: design, sizes (fortank::run), models, points (name -> point),
# folder, jobs, coils (cache of drawn coils by target), trial (a count).

proc refine::values {state} {
    set design [dict get $state design]
    set sizes [dict get $state sizes]
    return [dict create \
        lgate [dict get $sizes match lg] \
        lsource [dict get $sizes match ls] \
        ccoup [dict get $design ccoup] \
        ctank [size::mim_value {*}[dict get $sizes parts ctank]] \
        rtank [dict get $sizes tank rtank] \
        switch_fingers [dict get $design switch_fingers] \
        rswitch [dict get $design rswitch]]
}

proc refine::coil {stateName target} {
    upvar 1 $stateName state
    set key [format %.5g $target]
    if {![dict exists $state coils $key]} {
        set design [dict get $state design]
        dict set state coils $key [synthesis::spiral $target [dict get $design centre] \
            [expr {[dict get $design lead] * 1e6}]]
    }
    return [dict get $state coils $key]
}

# The design and sizes of a trial. The coupling stays that of the pass's
# floorplan until the pass re-plans it.
proc refine::variant {stateName values} {
    upvar 1 $stateName state
    set design [dict get $state design]
    set sizes [dict get $state sizes]
    dict with values {}
    dict set design ccoup $ccoup
    dict set design switch_fingers [expr {int($switch_fingers)}]
    dict set design rswitch $rswitch
    dict set sizes match lg $lgate
    dict set sizes match ls $lsource
    dict set sizes tank rtank $rtank
    dict set sizes parts lg [coil state $lgate]
    dict set sizes parts ls [coil state $lsource]
    dict set sizes parts ccoup [size::mim $ccoup]
    dict set sizes parts ctank [size::mim $ctank]
    dict set sizes parts rtank [size::rppd $rtank]
    dict set sizes parts rswitch [size::rppd $rswitch]
    return [list $design $sizes]
}

# MEASURE
# Runs the bench for every trial (a list of value dicts) at the given
# {netlist point} pairs, netlist being schematic or estimate. Returns a list,
# for each trial, of dicts "netlist point" -> figures. A trial whose coils
# cannot be drawn gets the word refused instead.
proc refine::measure {stateName trials pairs {bench ""} {wanted ""}} {
    upvar 1 $stateName state
    variable count
    variable figures
    if {$bench eq ""} {
        set bench [file join [dict get $state design root] $refine::bench]
        set wanted $figures
    }
    set runs [dict create]
    set owners [dict create]
    set refused {}
    set index 0
    foreach values $trials {
        if {[catch {variant state $values} applied options]} {
            if {[dict get $options -errorcode] ne {SYNTHESIS NOCLASS}} {
                return -options $options $applied
            }
            lappend refused $index
            incr index
            continue
        }
        lassign $applied design sizes
        dict incr state trial
        set folder [file join [dict get $state folder] trial_[dict get $state trial]]
        file mkdir $folder
        set coupling [dict get $state coupling]
        foreach kind {schematic estimate} {
            set netlist [file join $folder $kind.spice]
            fortank::write_atomic $netlist [netlist::text "fortank refine" $design $sizes \
                [file tail $coupling] [expr {$kind eq "estimate"}]]
        }
        foreach pair $pairs {
            lassign $pair kind name
            set point [dict get $state points $name]
            set run [file join $folder $kind [string map {/ _} $name]]
            dict set runs $run [deck $point [dict get $state models] [file join $folder $kind.spice] \
                $coupling $bench]
            dict set owners $run [list $index $pair]
        }
        incr index
    }
    set results [operating::run $runs [dict get $state models] [dict get $state jobs] "" $wanted]
    incr count [dict size $runs]
    set measured {}
    for {set trial 0} {$trial < [llength $trials]} {incr trial} {
        lappend measured [expr {$trial in $refused ? "refused" : [dict create]}]
    }
    dict for {run printed} $results {
        lassign [dict get $owners $run] trial pair
        set entry [lindex $measured $trial]
        dict set entry $pair $printed
        lset measured $trial $entry
    }
    return $measured
}

# WORST PAIRS
# The count worst {netlist point} pairs of a figure, by the worst-corner code,
# from a dict pair -> figures.
proc refine::worst_pairs {measured figure sense count} {
    set values [dict create]
    set order {}
    dict for {pair figures} $measured {
        set key [join $pair |]
        dict set values $key [dict get $figures $figure]
        lappend order $key
    }
    set picked {}
    while {[llength $picked] < $count && [llength $order]} {
        lassign [worst::pick $values $order $sense] key
        lappend picked [split $key |]
        set order [lsearch -all -inline -exact -not $order $key]
        dict unset values $key
    }
    return $picked
}

# The first active pairs of a search: the three worst, and the worst of each
# netlist at each process corner, so that both ends of the spread are held
# from the start.
proc refine::active {state measured figure sense} {
    set active [worst_pairs $measured $figure $sense 3]
    set groups [dict create]
    dict for {pair figures} $measured {
        lassign $pair kind name
        dict set groups [list $kind [dict get $state points $name process]] $pair $figures
    }
    dict for {group members} $groups {
        set pair [lindex [worst_pairs $members $figure $sense 1] 0]
        if {$pair ni $active} {
            lappend active $pair
        }
    }
    return $active
}

# The worst value of a figure over a trial's pairs, +inf or -inf for a
# refused trial according to the sense.
proc refine::worst_value {measured figure sense} {
    if {$measured eq "refused"} {
        return [expr {$sense eq "max" ? Inf : -Inf}]
    }
    set pair [lindex [worst_pairs $measured $figure $sense 1] 0]
    return [dict get $measured $pair $figure]
}

# POINTS
proc refine::pairs {state kinds processes} {
    set pairs {}
    foreach kind $kinds {
        dict for {name point} [dict get $state points] {
            if {[dict get $point process] in $processes} {
                lappend pairs [list $kind $name]
            }
        }
    }
    return $pairs
}

# The netlist that the centre and the match loops run on: the written one,
# or the extraction estimate where the state asks for it (--on estimate).
proc refine::searched {state} {
    expr {[dict exists $state on] ? [dict get $state on] : "schematic"}
}

# CENTRE
# Ctank by secant steps on the narrow-mode S21 peak at the sizing point of
# the written netlist, taking the node's other capacitance from the sizing.
proc refine::centre {stateName values} {
    upvar 1 $stateName state
    variable centre_steps
    variable centre_tolerance
    set target [expr {[dict get $state design centre] * 1e-9}]
    set sizes [dict get $state sizes]
    set rest [expr {[dict get $sizes tank c_total] - [dict get $sizes tank ctank]}]
    set pair [list [searched $state] [dict get $sizes nominal]]
    for {set step 1} {$step <= $centre_steps} {incr step} {
        set measured [lindex [measure state [list $values] [list $pair]] 0]
        set peak [dict get $measured $pair fpeak_narrow_ghz]
        log [format "centre step %d: Ctank %.2f fF, narrow peak %.4f GHz at %s" $step \
            [expr {[dict get $values ctank] * 1e15}] $peak [lindex $pair 1]]
        if {abs($peak / $target - 1.0) <= $centre_tolerance} {
            return [list $values $step 1]
        }
        set ctank [dict get $values ctank]
        dict set values ctank [expr {($ctank + $rest) * ($peak / $target) ** 2 - $rest}]
    }
    return [list $values $centre_steps 0]
}

# MATCH
# Lg, Ls and Ccoup by a compass search that minimises the worst S11 of the
# active pairs: each step tries every parameter up and down by the step in
# one batch, moves to the best trial that improves and widens the step by
# half, or else halves the step.
# The match is held on the written netlist's ss and ff points. On the
# extraction estimate the added gate capacitance moves the input resonance,
# which the re-centring after extraction corrects, so the estimate's S11 is
# reported and not searched on. The active pairs start as refine::active
# picks them and grow by the worst of the full check after each round.
proc refine::match {stateName values} {
    upvar 1 $stateName state
    variable match_steps
    variable match_first
    variable match_most
    variable match_last
    variable rounds
    set all [pairs $state [list [searched $state]] {ss ff}]
    set measured [lindex [measure state [list $values] $all] 0]
    set active [active $state $measured s11_db max]
    set steps 0
    for {set round 1} {$round <= $rounds} {incr round} {
        set best [worst_value [dict filter $measured script {pair figures} {expr {$pair in $active}}] s11_db max]
        set step $match_first
        for {set count 1} {$count <= $match_steps && $step >= $match_last} {incr count} {
            incr steps
            set trials {}
            foreach key {lgate lsource ccoup} {
                if {$key in [dict get $state fixed]} {
                    continue
                }
                foreach sign {1 -1} {
                    set trial $values
                    dict set trial $key [expr {[dict get $values $key] * (1.0 + $sign * $step)}]
                    lappend trials $trial
                }
            }
            set results [measure state $trials $active]
            set chosen ""
            foreach trial $trials result $results {
                set worst [worst_value $result s11_db max]
                if {$worst < $best - 0.005} {
                    set best $worst
                    set chosen $trial
                }
            }
            log [format "match round %d step %d (%.2f %%): worst S11 %.3f dB on %d pairs" $round $count \
                [expr {$step * 100}] $best [llength $active]]
            if {$chosen eq ""} {
                set step [expr {$step / 2.0}]
            } else {
                set values $chosen
                set step [expr {min($match_most, $step * 1.5)}]
            }
        }
        set measured [lindex [measure state [list $values] $all] 0]
        set worst [lindex [worst_pairs $measured s11_db max 1] 0]
        if {$worst in $active || [dict get $measured $worst s11_db] <= $best + 0.05} {
            return [list $values $steps 1 $measured]
        }
        lappend active $worst
    }
    return [list $values $steps 0 $measured]
}

# BANDWIDTH RATIO
# For each M3 size, Rtank is scanned on a grid that spans both sides of the
# ratio's maximum, the maximum is found by golden section between the grid's
# neighbours of the best, and the least Rtank on the rising side that holds
# the target is found by bisection. The least ratio is taken over the active
# pairs, which grow as in the match. The M3 size kept is the one that holds
# the target with the highest least S21 on the netlist that the centre and
# the match run on.
proc refine::ratio {stateName values} {
    upvar 1 $stateName state
    variable switch_scales
    variable ratio_guard
    set target [expr {[dict get $state design bandwidth_ratio] + $ratio_guard}]
    set designed [dict get $values switch_fingers]
    set kept ""
    set steps 0
    foreach scale $switch_scales {
        set trial $values
        dict set trial switch_fingers [expr {max(1, int(round($designed * $scale)))}]
        lassign [rtank state $trial $target] trial used held measured
        incr steps $used
        set kind [searched $state]
        set gain [worst_value [dict filter $measured script {pair figures} {expr {[lindex $pair 0] eq $kind}}] \
            s21_db min]
        set least [worst_value $measured bw_ratio min]
        log [format "ratio: M3 of %d fingers, Rtank %.2f ohm, least ratio %.3f, least S21 %.2f dB%s" \
            [dict get $trial switch_fingers] [dict get $trial rtank] $least $gain [expr {$held ? "" : ", misses"}]]
        if {$held && ($kept eq "" || $gain > [dict get $kept gain])} {
            set kept [dict create values $trial gain $gain measured $measured]
        }
        if {!$held && $kept eq "" && ([info exists fallback] == 0 || $least > [dict get $fallback least])} {
            set fallback [dict create values $trial least $least measured $measured]
        }
    }
    if {$kept eq ""} {
        return [list [dict get $fallback values] $steps 0 [dict get $fallback measured]]
    }
    return [list [dict get $kept values] $steps 1 [dict get $kept measured]]
}

proc refine::rtank {stateName values target} {
    upvar 1 $stateName state
    variable ratio_grid
    variable ratio_steps
    variable rounds
    set all [pairs $state {schematic estimate} {ss ff}]
    set measured [lindex [measure state [list $values] $all] 0]
    set active [active $state $measured bw_ratio min]
    set steps 0
    for {set round 1} {$round <= $rounds} {incr round} {
        # GRID
        set trials {}
        foreach resistance $ratio_grid {
            lappend trials [dict replace $values rtank $resistance]
        }
        set ratios {}
        foreach result [measure state $trials $active] {
            lappend ratios [worst_value $result bw_ratio min]
        }
        incr steps
        set best 0
        foreach ratio $ratios index [lsearch -all $ratios *] {
            if {$ratio > [lindex $ratios $best]} {
                set best $index
            }
        }
        # GOLDEN SECTION
        set low [lindex $ratio_grid [expr {max(0, $best - 1)}]]
        set high [lindex $ratio_grid [expr {min([llength $ratio_grid] - 1, $best + 1)}]]
        set peak [lindex $ratio_grid $best]
        set peak_ratio [lindex $ratios $best]
        set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
        set a [expr {log($low)}]
        set b [expr {log($high)}]
        for {set step 1} {$step <= $ratio_steps} {incr step} {
            incr steps
            set c [expr {$b - $golden * ($b - $a)}]
            set d [expr {$a + $golden * ($b - $a)}]
            lassign [measure state [list [dict replace $values rtank [expr {exp($c)}]] \
                [dict replace $values rtank [expr {exp($d)}]]] $active] first second
            set rc [worst_value $first bw_ratio min]
            set rd [worst_value $second bw_ratio min]
            foreach {x r} [list $c $rc $d $rd] {
                if {$r > $peak_ratio} {
                    set peak [expr {exp($x)}]
                    set peak_ratio $r
                }
            }
            if {$rc >= $rd} {
                set b $d
            } else {
                set a $c
            }
        }
        # LEAST RTANK ON THE RISING SIDE
        if {$peak_ratio < $target} {
            dict set values rtank $peak
        } else {
            set low [lindex $ratio_grid 0]
            set high $peak
            if {[lindex $ratios 0] >= $target} {
                set high $low
            }
            for {set step 1} {$step <= $ratio_steps && $high > $low} {incr step} {
                incr steps
                set middle [expr {sqrt($low * $high)}]
                set result [lindex [measure state [list [dict replace $values rtank $middle]] $active] 0]
                if {[worst_value $result bw_ratio min] >= $target} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            dict set values rtank $high
        }
        log [format "ratio round %d: M3 %d fingers, Rtank %.2f ohm (maximum %.3f at %.2f ohm) on %d pairs" \
            $round [dict get $values switch_fingers] [dict get $values rtank] $peak_ratio $peak [llength $active]]

        # FULL CHECK
        set measured [lindex [measure state [list $values] $all] 0]
        set worst [lindex [worst_pairs $measured bw_ratio min 1] 0]
        set least [dict get $measured $worst bw_ratio]
        if {$least >= $target} {
            return [list $values $steps 1 $measured]
        }
        if {$worst in $active || $peak_ratio < $target} {
            return [list $values $steps 0 $measured]
        }
        lappend active $worst
    }
    return [list $values $steps 0 $measured]
}

proc refine::log {text} {
    puts $text
    flush stdout
}

# WRITTEN NETLISTS
# The sp and noise benches at every point on given netlist files (kind ->
# path). Returns "kind point" -> figures of both benches.
proc refine::table {stateName netlists coupling} {
    upvar 1 $stateName state
    variable count
    variable figures
    variable noise_figures
    set root [dict get $state design root]
    set results [dict create]
    foreach {bench wanted} [list $refine::bench $figures $refine::noise $noise_figures] {
        set runs [dict create]
        set owners [dict create]
        dict for {kind netlist} $netlists {
            dict for {name point} [dict get $state points] {
                set run [file join [dict get $state folder] table [file rootname [file tail $bench]] $kind \
                    [string map {/ _} $name]]
                dict set runs $run [deck $point [dict get $state models] $netlist $coupling [file join $root $bench]]
                dict set owners $run [list $kind $name]
            }
        }
        set measured [operating::run $runs [dict get $state models] [dict get $state jobs] "" $wanted]
        incr count [dict size $runs]
        dict for {run values} $measured {
            set pair [dict get $owners $run]
            set merged [expr {[dict exists $results $pair] ? [dict get $results $pair] : {}}]
            dict set results $pair [dict merge $merged $values]
        }
    }
    return $results
}

# Prints the figures of each netlist at every point and the worst point of
# each, and writes them to table.csv in the refinement's folder.
proc refine::report {state results} {
    set columns {
        s11_db           "S11 dB"    %.2f max
        s21_db           "S21 dB"    %.2f min
        nf_db            "NF dB"     %.2f max
        bw_ratio         "ratio"     %.3f min
        fpeak_narrow_ghz "peak GHz"  %.3f max
        idd_ma           "Idd mA"    %.3f max
    }
    set order [dict keys [dict get $state points]]
    set names {}
    foreach {name title format sense} $columns {
        lappend names $name
    }
    set csv [list "netlist,point,[join $names ,]"]
    foreach kind {schematic estimate} {
        foreach point $order {
            set row [list $kind $point]
            foreach {name title format sense} $columns {
                lappend row [dict get $results [list $kind $point] $name]
            }
            lappend csv [join $row ,]
        }
    }
    fortank::write_atomic [file join [dict get $state folder] table.csv] [join $csv \n]\n
    foreach kind {schematic estimate} {
        puts ""
        puts "$kind at [llength $order] points"
        set heading [format "  %-16s" point]
        foreach {name title format sense} $columns {
            append heading [format " %9s" [lindex $title 0]]
        }
        puts $heading
        foreach point $order {
            set line [format "  %-16s" $point]
            foreach {name title format sense} $columns {
                append line [format " %9s" [format $format [dict get $results [list $kind $point] $name]]]
            }
            puts $line
        }
        foreach {name title format sense} $columns {
            if {$name eq "fpeak_narrow_ghz"} {
                continue
            }
            set values [dict create]
            foreach point $order {
                dict set values $point [dict get $results [list $kind $point] $name]
            }
            lassign [worst::pick $values $order $sense] point value
            puts [format "  worst %-8s %9s at %s" [lindex $title 0] [format $format $value] $point]
        }
    }
}
