# Equations of "A power efficient bandwidth regulation technique for a
# low-noise high-gain RF wideband amplifier", section 2, in SI units.

namespace eval paper {
    variable pi [expr {acos(-1)}]
}

proc paper::omega {frequency} {
    variable pi
    return [expr {2 * $pi * $frequency}]
}

# INPUT MATCH

# Equations 2 and 4.
proc paper::input_resistance {gm ldeg cgs} {
    return [expr {$gm * $ldeg / $cgs}]
}

# Equation 3.
proc paper::input_reactance {frequency ldeg lgate cgs ccoup} {
    set w [omega $frequency]
    return [expr {$w * ($ldeg + $lgate) - (1.0 / $cgs + 1.0 / $ccoup) / $w}]
}

# Equation 4 solved for the degeneration.
proc paper::degeneration {resistance gm cgs} {
    return [expr {$resistance * $cgs / $gm}]
}

# Equation 3 set to zero and solved for the gate inductance.
proc paper::gate_inductance {frequency ldeg cgs ccoup} {
    set w [omega $frequency]
    return [expr {(1.0 / $cgs + 1.0 / $ccoup) / ($w * $w) - $ldeg}]
}

# The capacitance that the gate of a cascode's input device sees: its own
# Cgs and its Cgd with the Miller gain gm1/gm2 of the cascode node. The
# equations above are fed this value in place of Cgs.
proc paper::input_capacitance {cgs cgd gm1 gm2} {
    if {$gm2 <= 0} {
        error "input_capacitance: the cascode's gm must be positive, got $gm2"
    }
    return [expr {$cgs + (1.0 + $gm1 / $gm2) * $cgd}]
}

# TANK

# Equation 16.
proc paper::tank_resonance {inductance capacitance} {
    variable pi
    return [expr {1.0 / (2 * $pi * sqrt($inductance * $capacitance))}]
}

# Equation 16 solved for the whole capacitance of the node.
proc paper::tank_capacitance {frequency inductance} {
    set w [omega $frequency]
    return [expr {1.0 / ($w * $w * $inductance)}]
}

# Equation 5.
proc paper::tank_q {frequency inductance resistance} {
    return [expr {[omega $frequency] * $inductance / $resistance}]
}

# Equations 8 and 15.
proc paper::parallel_load {q resistance} {
    return [expr {$q * $q * $resistance}]
}

# Equation 6, the load of Figure 2(a) with Ctank across Ltank plus Rtank.
# Returns {real imaginary}.
proc paper::load_impedance {frequency inductance resistance capacitance} {
    set w [omega $frequency]
    set a [expr {1.0 - $w * $w * $inductance * $capacitance}]
    set b [expr {$w * $resistance * $capacitance}]
    set denominator [expr {$a * $a + $b * $b}]
    set real [expr {($resistance * $a + $w * $inductance * $b) / $denominator}]
    set imaginary [expr {($w * $inductance * $a - $resistance * $b) / $denominator}]
    return [list $real $imaginary]
}

# Equations 17 and 18.
proc paper::loaded_q {q q_external} {
    return [expr {$q / (1.0 + $q / $q_external)}]
}

# FIGURE OF MERIT
# Equation 19, with S21 in dB, bandwidth in GHz, power in mW and NF in dB.
proc paper::figure_of_merit {s21_db bandwidth_ghz power_mw nf_db} {
    if {$nf_db <= 1} {
        error "figure_of_merit: NF must be over 1 dB, got $nf_db"
    }
    return [expr {$s21_db * $bandwidth_ghz / ($power_mw * ($nf_db - 1.0))}]
}

# Change of a figure in percent of its first value, as the paper's Table 2
# gives it.
proc paper::change {before after} {
    return [expr {100.0 * ($after - $before) / $before}]
}
