# Sizing of the tuned cascode LNA from the paper's equations and the
# operating points.

namespace eval size {
    # Fixed step counts of the loops below.
    variable bias_steps 8
    variable match_passes 3

    # rppd at the typical corner, fitted to the kit model from 0.5 to 20 um
    # wide and 0.5 to 10 um long within 1.2 %: R = (sheet l + ends) / w.
    variable rppd_sheet 257.0
    variable rppd_ends 70.0

    # MIM: area and edge capacitance of the kit's cmim at the typical corner,
    # and the largest unit side drawn.
    variable mim_area 1.5e-15       ;# F/um2
    variable mim_edge 40e-18        ;# F/um
    variable mim_side_max 50.0
    variable mim_side_min 1.64
}

# PASSIVE SIZES

# rppd width and length (um) for a resistance at the typical corner, at
# least 1 um wide and wide enough that the length is 0.5 um or more.
proc size::rppd {resistance} {
    variable rppd_sheet
    variable rppd_ends
    set width [expr {max(1.0, ceil(($rppd_sheet * 0.5 + $rppd_ends) / $resistance))}]
    set length [expr {($resistance * $width - $rppd_ends) / $rppd_sheet}]
    return [list $width [expr {round($length / 0.01) * 0.01}]]
}

# MIM units for a capacitance: {count side}, square units of equal size.
proc size::mim {capacitance} {
    variable mim_area
    variable mim_edge
    variable mim_side_max
    variable mim_side_min
    set largest [mim_value 1 $mim_side_max]
    set count [expr {int(ceil($capacitance / $largest - 1e-9))}]
    set each [expr {$capacitance / $count}]
    # mim_area s^2 + 4 mim_edge s = each
    set a [expr {$mim_area}]
    set b [expr {4 * $mim_edge}]
    set side [expr {(-$b + sqrt($b * $b + 4 * $a * $each)) / (2 * $a)}]
    set side [expr {round($side / 0.01) * 0.01}]
    if {$side < $mim_side_min} {
        error "size: [format %.3g $capacitance] F is under the smallest MIM unit"
    }
    return [list $count $side]
}

proc size::mim_value {count side} {
    variable mim_area
    variable mim_edge
    return [expr {$count * ($mim_area * $side * $side + 4 * $mim_edge * $side)}]
}

# BIAS
# Length of the reference resistor that gives the input device its drain
# current at the sizing point, by secant steps on ngspice operating points.
proc size::bias {design models point devices folder} {
    variable bias_steps
    set target [dict get $design current]
    set ratio [expr {double([dict get $design input_fingers]) / [dict get $design mirror_fingers]}]
    set reference [expr {$target / $ratio}]
    if {[dict exists $devices rref_l]} {
        set length [expr {[dict get $devices rref_l] * 1e6}]
    } elseif {[dict get $devices reference] eq "beta"} {
        # The beta multiplier of studies/bias gives about 4.4 mA with 10.2 um.
        set length 10.0
    } else {
        set length [lindex [rppd [expr {([dict get $point vdd] - 0.65) / $reference}]] 1]
    }
    set tried {}
    for {set step 1} {$step <= $bias_steps} {incr step} {
        dict set devices rref_l [expr {$length * 1e-6}]
        set run [file join $folder bias_$step]
        set results [operating::run [dict create $run [operating::deck $point $models $devices \
            [dict get $design centre]]] $models 1]
        set current [dict get $results $run id1]
        lappend tried $length $current
        if {abs($current / $target - 1.0) <= 0.002} {
            return [list $devices $results $run]
        }
        if {[llength $tried] >= 4} {
            lassign [lrange $tried end-3 end] l0 i0 l1 i1
            set slope [expr {(log($i1) - log($i0)) / (log($l1) - log($l0))}]
            if {$slope >= 0} {
                error "size: the input current does not fall as the reference resistor grows"
            }
            set next [expr {exp(log($l1) + (log($target) - log($i1)) / $slope)}]
        } else {
            set next [expr {$length * $current / $target}]
        }
        set length [expr {max(0.5, round($next / 0.01) * 0.01)}]
    }
    error "size: the reference resistor did not set [format %.3g $target] A within $bias_steps steps (tried $tried)"
}

# INPUT MATCH
# Ls from the real part and Lg from the cancelled imaginary part, both fed
# the gate capacitance Cgs + (1 + gm1/gm2) Cgd. The real part aimed at is the
# source resistance less the series resistance of both spirals, which the
# spiral model gives after each pass.
proc size::input_match {design op} {
    variable match_passes
    set frequency [dict get $design centre]
    set w [paper::omega $frequency]
    set q [dict get $design inductor_q]
    set lead [expr {[dict get $design lead] * 1e6}]
    set ccoup [dict get $design ccoup]
    set cin [paper::input_capacitance [dict get $op cgs1] [dict get $op cgd1] \
        [dict get $op gm1] [dict get $op gm2]]

    set ls [paper::degeneration [dict get $design source] [dict get $op gm1] $cin]
    set lg [paper::gate_inductance $frequency $ls $cin $ccoup]
    set r_gate [expr {$w * $lg / $q}]
    set r_source [expr {$w * $ls / $q}]
    for {set pass 1} {$pass <= $match_passes} {incr pass} {
        set real [expr {[dict get $design source] - $r_gate - $r_source}]
        if {$real <= 0} {
            error "size: the spirals' series resistance leaves no real part to match"
        }
        set ls [paper::degeneration $real [dict get $op gm1] $cin]
        set lg [paper::gate_inductance $frequency $ls $cin $ccoup]
        if {$lg <= 0} {
            error "size: no gate inductance cancels the input reactance (Ccoup too small)"
        }
        set gate [synthesis::spiral $lg $frequency $lead]
        set degeneration [synthesis::spiral $ls $frequency $lead]
        set r_gate [dict get $gate resistance]
        set r_source [dict get $degeneration resistance]
    }
    # Refined values replace the equations' result.
    if {[dict exists $design lsource] || [dict exists $design lgate]} {
        if {[dict exists $design lsource]} {
            set ls [dict get $design lsource]
            set degeneration [synthesis::spiral $ls $frequency $lead]
        }
        if {[dict exists $design lgate]} {
            set lg [dict get $design lgate]
            set gate [synthesis::spiral $lg $frequency $lead]
        }
        set r_gate [dict get $gate resistance]
        set r_source [dict get $degeneration resistance]
    }
    return [dict create cin $cin ls $ls lg $lg gate $gate degeneration $degeneration \
        real [paper::input_resistance [dict get $op gm1] $ls $cin] \
        series [expr {$r_gate + $r_source}]]
}

# TANK AND OUTPUT MATCH
# Narrow mode: Ltank's series R plus M3's on-resistance and its drawn
# wiring, and the paper's parallel load Q^2 R. The output L-section (series Cm2 from the load, shunt
# Lm) presents the tank's own parallel resistance at the drain, so that the
# load is matched, and Cm1 is a DC block. Ctank takes what the node still
# lacks of 1 / (w^2 Ltank). Wide mode: Rtank, seen through M3's off
# capacitance, lowers the tank's parallel resistance until the loaded Q falls
# by the bandwidth ratio.
proc size::tank {design op} {
    variable match_passes
    set frequency [dict get $design centre]
    set w [paper::omega $frequency]
    set lead [expr {[dict get $design lead] * 1e6}]
    set load [dict get $design load]

    set coil [synthesis::spiral [dict get $design ltank] $frequency $lead]
    set model [dict get $coil model]
    set inductance [dict get $coil inductance]
    lassign [synthesis::shunt $model a $frequency] c_coil g_coil
    set r_narrow [expr {[dict get $coil resistance] + [dict get $op ron3] + [dict get $design switch_wiring]}]
    set q_narrow [paper::tank_q $frequency $inductance $r_narrow]
    set g_tank [expr {1.0 / [paper::parallel_load $q_narrow $r_narrow] + $g_coil + [dict get $op gnode2]}]
    set r_parallel [expr {1.0 / $g_tank}]

    # L-section, with the shunt spiral's own loss and its capacitance at the
    # middle node taken from what it must present. When no drawable coil gives
    # the L-section's inductance, the output network becomes a T instead (see
    # size::t_section), with the largest coil that can be drawn.
    set g_loss 0.0
    set x_coil ""
    set drawn_section 1
    for {set pass 1} {$pass <= $match_passes} {incr pass} {
        set g_section [expr {$g_tank - $g_loss}]
        if {$g_section <= 0} {
            error "size: the output coil loses more than the tank can give the load"
        }
        if {$g_section >= 1.0 / $load} {
            error "size: the tank's parallel resistance is under the load, so no L-section matches it"
        }
        set r_section [expr {1.0 / $g_section}]
        set q_section [expr {sqrt($r_section / $load - 1.0)}]
        set b_shunt [expr {1.0 / ($r_section / $q_section)}]
        if {$x_coil eq ""} {
            set x_coil [expr {1.0 / $b_shunt}]
        } else {
            # The coil's net susceptance at the middle node must equal b_shunt.
            set x_coil [expr {$x_coil * $b_net / $b_shunt}]
        }
        if {[catch {synthesis::spiral [expr {$x_coil / $w}] $frequency $lead} drawn options]} {
            if {[dict get $options -errorcode] ne {SYNTHESIS NOCLASS}} {
                return -options $options $drawn
            }
            set drawn_section 0
            set match [synthesis::largest $frequency $lead]
            lassign [coil_at_middle $match $frequency] g_loss b_net c_middle
            break
        }
        set match $drawn
        lassign [coil_at_middle $match $frequency] g_loss b_net c_middle
    }

    set x_cblock [expr {1.0 / ($w * [dict get $design cblock])}]
    set disc [expr {1.0 - 4.0 * $load * $load * $b_net * $b_net}]
    if {$drawn_section && $disc >= 0} {
        # Cm2 cancels the drawn coil's net susceptance at the middle node, and
        # the drain sees that node through the DC block Cm1.
        set output l_section
        set x_series [expr {(1.0 + sqrt($disc)) / (2.0 * $b_net)}]
        set cm1 [dict get $design cblock]
        set g_middle [expr {$load / ($load * $load + $x_series * $x_series) + $g_loss}]
        set z_real [expr {1.0 / $g_middle}]
        set z_imag [expr {-$x_cblock}]
        set den [expr {$z_real * $z_real + $z_imag * $z_imag}]
        set g_out [expr {$z_real / $den}]
        set c_out [expr {-$z_imag / $den / $w}]
    } else {
        set output t_section
        lassign [t_section $load $b_net $g_loss $g_tank] x_series x_first g_out b_out
        set cm1 [expr {1.0 / ($w * $x_first)}]
        set c_out [expr {$b_out / $w}]
    }
    set cm2 [expr {1.0 / ($w * $x_series)}]

    set c_total [paper::tank_capacitance $frequency $inductance]
    set ctank [expr {$c_total - [dict get $op cnode2] - $c_coil - $c_out}]
    if {[dict exists $design ctank]} {
        set ctank [dict get $design ctank]
    }
    if {$ctank <= 0} {
        error "size: Ltank leaves no room for Ctank beside the drain capacitance"
    }

    # Wide mode.
    set ratio [dict get $design bandwidth_ratio]
    set g_narrow [expr {$g_tank + $g_out}]
    set g_wide [expr {$ratio * $g_narrow - $g_out - $g_coil - [dict get $op gnode2]}]
    set r_wide [expr {$w * $w * $inductance * $inductance * $g_wide}]
    set r_target [expr {$r_wide - [dict get $coil resistance]}]
    set rtank [parallel_inverse $r_target [dict get $op coff3] $w]
    if {[dict exists $design rtank]} {
        set rtank [dict get $design rtank]
    }

    return [dict create coil $coil match $match c_coil $c_coil g_coil $g_coil \
        q_narrow $q_narrow r_parallel $r_parallel ctank $ctank cm1 $cm1 cm2 $cm2 output $output \
        c_out $c_out g_out $g_out rtank $rtank c_total $c_total]
}

# The shunt coil at the middle node of the output network: its loss
# conductance, its net susceptance (inductive positive) and its capacitance
# there, as {g b c}.
proc size::coil_at_middle {coil frequency} {
    set w [paper::omega $frequency]
    set x [expr {$w * [dict get $coil inductance]}]
    set r [dict get $coil resistance]
    set magnitude [expr {$x * $x + $r * $r}]
    lassign [synthesis::shunt [dict get $coil model] a $frequency] c_middle g_middle
    set b [expr {$x / $magnitude - $w * $c_middle}]
    if {$b <= 0} {
        error "size: the output coil's own capacitance outweighs its inductance"
    }
    return [list [expr {$r / $magnitude + $g_middle}] $b $c_middle]
}

# T OUTPUT NETWORK
# Series Cm1 from the drain, the shunt coil at the middle node and series Cm2
# to the load. A coil whose net susceptance b at the middle node is over
# 1 / (2 load) is too small for the L-section: no Cm2 cancels it. Cm2 is then
# chosen for the largest resistance at the middle node, Rm + j Xm, which is
# found by golden-section search over Cm2's reactance from 0 to 10 loads in a
# fixed step count. Cm1 then brings the drain's conductance to g_target:
# with Xd = Xm - X1, g_target = Rm / (Rm^2 + Xd^2), so X1 = Xm + sqrt(Rm /
# g_target - Rm^2), and the drain sees a capacitive susceptance that Ctank
# gives up. Returns {x2 x1 g_drain b_drain} in ohm and siemens.
proc size::t_section {load b g_loss g_target} {
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set low 0.0
    set high [expr {10.0 * $load}]
    for {set step 0} {$step < 60} {incr step} {
        set a [expr {$high - $golden * ($high - $low)}]
        set c [expr {$low + $golden * ($high - $low)}]
        if {[lindex [t_middle $load $a $b $g_loss] 0] >= [lindex [t_middle $load $c $b $g_loss] 0]} {
            set high $c
        } else {
            set low $a
        }
    }
    set x2 [expr {0.5 * ($low + $high)}]
    lassign [t_middle $load $x2 $b $g_loss] rm xm
    if {$rm * $g_target >= 1.0} {
        error "size: the T output network cannot present the tank's conductance (Rm [format %.1f $rm] ohm)"
    }
    set xd [expr {-sqrt($rm / $g_target - $rm * $rm)}]
    set x1 [expr {$xm - $xd}]
    if {$x1 <= 0} {
        error "size: the T output network needs an inductive Cm1"
    }
    set den [expr {$rm * $rm + $xd * $xd}]
    return [list $x2 $x1 [expr {$rm / $den}] [expr {-$xd / $den}]]
}

# Impedance {Rm Xm} at the middle node: the load through Cm2 (reactance x2),
# parallel with the coil's loss and net susceptance b.
proc size::t_middle {load x2 b g_loss} {
    set den [expr {$load * $load + $x2 * $x2}]
    set g [expr {$load / $den + $g_loss}]
    set y [expr {$x2 / $den - $b}]
    set den [expr {$g * $g + $y * $y}]
    return [list [expr {$g / $den}] [expr {-$y / $den}]]
}

# R whose parallel with C has the real part r at w.
proc size::parallel_inverse {r c w} {
    if {$r <= 0} {
        error "size: the bandwidth ratio needs no tank resistor (r = $r ohm)"
    }
    set a [expr {$r * $w * $w * $c * $c}]
    set disc [expr {1.0 - 4.0 * $r * $a}]
    if {$disc < 0} {
        error "size: M3's off capacitance shorts any tank resistor at the centre (needs [format %.3g $r] ohm)"
    }
    return [expr {(1.0 - sqrt($disc)) / (2.0 * $a)}]
}

# ESTIMATES AT EVERY POINT
# The equations at each corner point with that point's device figures and
# the sized passives: the real part of the input impedance and the tank's
# centre. Ctank follows the MIM's corner through the unit measured there.
proc size::estimates {design sizes op nominal_op} {
    set match [dict get $sizes match]
    set tank [dict get $sizes tank]
    set cin [paper::input_capacitance [dict get $op cgs1] [dict get $op cgd1] \
        [dict get $op gm1] [dict get $op gm2]]
    set real [expr {[paper::input_resistance [dict get $op gm1] [dict get $match ls] $cin]
        + [dict get $match series]}]
    set scale [expr {[dict get $op cmim] / [dict get $nominal_op cmim]}]
    set capacitance [expr {[dict get $sizes ctank_drawn] * $scale + [dict get $op cnode2]
        + [dict get $tank c_coil] + [dict get $tank c_out]}]
    set centre [paper::tank_resonance [dict get $tank coil inductance] $capacitance]
    return [dict create cin $cin re_zin $real f_tank $centre]
}
