# The block's SPICE netlist and the layout generator's parameters.

namespace eval netlist {
    variable instance xdut
}

proc netlist::um {metres} {
    return [format %.6g [expr {$metres * 1e6}]]
}

proc netlist::mos {name drain gate source bulk model fingers design} {
    set finger [dict get $design finger]
    set width [um [expr {$finger * $fingers}]]
    set length [um [dict get $design length]]
    return "$name $drain $gate $source $bulk $model w=${width}u l=${length}u ng=$fingers"
}

proc netlist::number {value} {
    return [format %.6g $value]
}

proc netlist::rppd {name a b sizes} {
    lassign $sizes width length
    return "$name $a $b VSS rppd w=[number $width]u l=[number $length]u b=0"
}

# One instance for each MIM unit, top plate first.
proc netlist::mim {name top bottom sizes} {
    lassign $sizes count side
    set lines {}
    for {set unit 1} {$unit <= $count} {incr unit} {
        lappend lines "${name}_$unit $top $bottom cap_cmim w=[number $side]u l=[number $side]u"
    }
    return [join $lines \n]
}

proc netlist::spiral {name a b spiral} {
    set words {}
    foreach key {w s d} {
        lappend words $key=[number [dict get $spiral $key]]u
    }
    lappend words nr_r=[dict get $spiral turns]
    foreach key {lead_a lead_b} {
        lappend words $key=[number [dict get $spiral $key]]u
    }
    set model [dict get $spiral model]
    foreach key $spiral::elements {
        lappend words $key=[number [dict get $model $key]]
    }
    return "$name $a $b VSS inductor2 [join $words]"
}

# sizes: the dict that fortank::run returns. coupling: the name of the file
# that couples the spirals.
proc netlist::text {command design sizes coupling} {
    set name [dict get $design name]
    set parts [dict get $sizes parts]
    set lines [list \
        "* $name: tuned cascode LNA, written by `$command`" \
        "* The coupling of its spirals is in $coupling, for a deck's top level." \
        "" \
        ".subckt $name RFIN RFOUT WIDE VDD VSS" \
        "" \
        "* INPUT MATCH" \
        [mim XCCOUP gate_in RFIN [dict get $parts ccoup]] \
        [spiral XLG gate1 gate_in [dict get $parts lg]] \
        [spiral XLS source1 VSS [dict get $parts ls]] \
        "" \
        "* CASCODE" \
        [mos XM1 drain1 gate1 source1 VSS sg13_lv_nmos [dict get $design input_fingers] $design] \
        [mos XM2 drain2 gate2 drain1 VSS sg13_lv_nmos [dict get $design cascode_fingers] $design] \
        "" \
        "* BIAS" \
        [rppd XRREF VDD bias [dict get $parts rref]] \
        [mos XMB bias bias VSS VSS sg13_lv_nmos [dict get $design mirror_fingers] $design] \
        [rppd XRBIAS bias gate1 [dict get $parts rbias]] \
        "" \
        "* CASCODE GATE FEED AND BYPASS" \
        [rppd XRCAS VDD gate2 [dict get $parts rcascode]] \
        [mim XCCAS gate2 VSS [dict get $parts ccascode]] \
        "" \
        "* TANK" \
        "* Ctank returns to VDD across Ltank and Rtank in series, and M3 shorts" \
        "* Rtank while WIDE is low." \
        [spiral XLTANK drain2 tank [dict get $parts ltank]] \
        [rppd XRTANK tank VDD [dict get $parts rtank]] \
        [mos XM3 tank WIDE VDD VDD sg13_lv_pmos [dict get $design switch_fingers] $design] \
        [mim XCTANK drain2 VDD [dict get $parts ctank]] \
        "" \
        "* OUTPUT MATCH" \
        [mim XCM1 drain2 match [dict get $parts cm1]] \
        [spiral XLM match VSS [dict get $parts lm]] \
        [mim XCM2 match RFOUT [dict get $parts cm2]] \
        "" \
        "* SUPPLY BYPASS" \
        [mim XCBYP VDD bypass [dict get $parts cbypass]] \
        [rppd XRBYP bypass VSS [dict get $parts rbypass]] \
        "" \
        ".ends $name" \
        ""]
    return [join $lines \n]
}

# COUPLING
# ngspice couples no inductors of two instances from inside a subcircuit, so
# the K lines name the flattened main inductors of the block's instance xdut
# and go at a deck's top level.

proc netlist::coupling_path {netlist} {
    return [file rootname $netlist].coupling.spice
}

proc netlist::coupling {command design sizes} {
    variable instance
    set name [dict get $design name]
    set lines [list \
        "* $name: coupling of the spirals at their floorplan places, written by `$command`" \
        "* For the top level of a deck whose instance of $name is $instance."]
    foreach pair [dict get $sizes floorplan couplings] {
        lassign $pair first second mutual k
        if {[catch {expr {abs($k) < 1.0}} coefficient] || !$coefficient} {
            error "netlist: the coupling of $first and $second, k = $k, is no coefficient"
        }
        lappend lines "* M = [format %.4g [expr {$mutual * 1e12}]] pH" \
            "k${first}_$second l.$instance.x$first.l1 l.$instance.x$second.l1 [number $k]"
    }
    return [join $lines \n]\n
}

# Layout parameters: one Tcl dict per part, in um.
proc netlist::params {command design sizes} {
    set parts [dict get $sizes parts]
    set lines [list "# written by `$command`" ""]
    lappend lines "set params \[dict create\]"
    foreach {part fingers model} [list m1 input_fingers nmos m2 cascode_fingers nmos \
            mb mirror_fingers nmos m3 switch_fingers pmos] {
        set count [dict get $design $fingers]
        lappend lines "dict set params $part {device $model fingers $count finger [um [dict get $design finger]] length [um [dict get $design length]]}"
    }
    foreach part {lg ls ltank lm} {
        set spiral [dict get $parts $part]
        set words {}
        foreach key {w s d turns lead_a lead_b} {
            lappend words $key [number [dict get $spiral $key]]
        }
        lappend lines "dict set params $part {$words}"
    }
    foreach part {rref rbias rcascode rtank rbypass} {
        lassign [dict get $parts $part] width length
        lappend lines "dict set params $part {w [number $width] l [number $length]}"
    }
    foreach part {ccoup ccascode ctank cm1 cm2 cbypass} {
        lassign [dict get $parts $part] count side
        lappend lines "dict set params $part {units $count side [number $side]}"
    }

    # Spiral centres and turns (degrees counterclockwise from the leaf, whose
    # leads point to -y), the device area and the block's size, in um from the
    # lower left corner.
    set plan [dict get $sizes floorplan]
    set words [list device [lmap value [dict get $plan device] {number $value}] \
        size [lmap value [dict get $plan size] {number $value}] clearance [number $floorplan::clearance]]
    foreach part {lg ls ltank lm} {
        set placed [dict get $plan parts $part]
        lappend words $part [list x [number [dict get $placed x]] y [number [dict get $placed y]] \
            angle [dict get $placed angle] side [dict get $placed side]]
    }
    lappend lines "dict set params floorplan {$words}"
    return [join $lines \n]\n
}
