# The block's SPICE netlist and the layout generator's parameters.

namespace eval netlist {
    variable instance xdut

    # Beta multiplier of the beta reference, studied in studies/bias: instance,
    # drain, gate, source, bulk, model, fingers, finger width and length (m).
    # Its loop resistor XRS is sized like Rref. XMP3 sources into Mb.
    variable beta {
        XMN1 ngate ngate VSS   VSS sg13_lv_nmos 1  2e-6    0.13e-6
        XMN2 pgate ngate degen VSS sg13_lv_nmos 8  2e-6    0.13e-6
        XMP1 pgate pgate VDD   VDD sg13_lv_pmos 16 2e-6    1e-6
        XMP2 ngate pgate VDD   VDD sg13_lv_pmos 16 2e-6    1e-6
        XMP3 bias  pgate VDD   VDD sg13_lv_pmos 64 2e-6    1e-6
    }

    # While the NMOS gate line is low the long XMS1 holds sense high and XMS3
    # pulls the PMOS gate line down into it. Once the loop runs, XMS2 holds
    # sense near VSS and XMS3 is off.
    variable startup {
        XMS1 sense VSS   VDD   VDD sg13_lv_pmos 1  1e-6    10e-6
        XMS2 sense ngate VSS   VSS sg13_lv_nmos 1  1e-6    0.13e-6
        XMS3 pgate sense ngate VSS sg13_lv_nmos 1  1e-6    0.13e-6
    }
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

proc netlist::rppd {name a b sizes {body VSS}} {
    lassign $sizes width length
    return "$name $a $b $body rppd w=[number $width]u l=[number $length]u b=0"
}

# BIAS REFERENCE
# The reference that feeds Mb's drain (node bias): Rref from VDD, or the beta
# multiplier with XRS as its loop resistor and its start-up devices. nodes
# maps VDD, VSS and bias to the names of the caller's deck.
proc netlist::reference_lines {reference resistor {nodes {VDD VDD VSS VSS bias bias}}} {
    variable beta
    variable startup
    set rename [list apply {{nodes word} {
        expr {[dict exists $nodes $word] ? [dict get $nodes $word] : $word}
    }} $nodes]
    if {$reference eq "resistor"} {
        return [list [rppd XRREF [{*}$rename VDD] [{*}$rename bias] $resistor [{*}$rename VSS]]]
    }
    set lines [list "* BETA MULTIPLIER"]
    foreach {name drain gate source bulk model fingers finger length} $beta {
        lappend lines [device $name [lmap node [list $drain $gate $source $bulk] {{*}$rename $node}] \
            $model $fingers $finger $length]
    }
    lappend lines [rppd XRS degen [{*}$rename VSS] $resistor [{*}$rename VSS]]
    lappend lines "* START-UP"
    foreach {name drain gate source bulk model fingers finger length} $startup {
        lappend lines [device $name [lmap node [list $drain $gate $source $bulk] {{*}$rename $node}] \
            $model $fingers $finger $length]
    }
    return $lines
}

proc netlist::device {name nodes model fingers finger length} {
    return "$name [join $nodes] $model w=[um [expr {$finger * $fingers}]]u l=[um $length]u ng=$fingers"
}

# Beta multiplier and start-up devices as {model fingers finger length},
# finger and length in m, for the floorplan's device area and the layout
# parameters.
proc netlist::reference_devices {reference} {
    variable beta
    variable startup
    set found [dict create]
    if {$reference eq "beta"} {
        foreach {name drain gate source bulk model fingers finger length} [concat $beta $startup] {
            dict set found [string tolower $name] [list $model $fingers $finger $length]
        }
    }
    return $found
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
# that couples the spirals. With estimate set, the text is the extraction
# estimate instead (see netlist::excess).
proc netlist::text {command design sizes coupling {estimate 0}} {
    set name [dict get $design name]
    set parts [dict get $sizes parts]
    set gate1 gate1
    set switch_drain tank
    set heading [list \
        "* $name: tuned cascode LNA, written by `$command`" \
        "* The coupling of its spirals is in $coupling, for a deck's top level."]
    set extra {}
    if {$estimate} {
        set gate1 gate1_inner
        if {[switch_wiring $design] > 0} {
            set switch_drain tank_switch
        }
        set heading [list \
            "* $name: extraction estimate, written by `$command`" \
            "* The written netlist with the excess that the leaf cells' extraction" \
            "* measured on M1, M2 and M3, M1's gate resistance in rfmode 1 and the" \
            "* drawn wiring of M3's path. It is for design only and is never signed off." \
            "* The coupling of its spirals is in $coupling, for a deck's top level."]
        set extra [excess_lines $design $sizes]
    }
    set lines [list \
        {*}$heading \
        "" \
        ".subckt $name RFIN RFOUT WIDE VDD VSS" \
        "" \
        "* INPUT MATCH" \
        [mim XCCOUP gate_in RFIN [dict get $parts ccoup]] \
        [spiral XLG gate1 gate_in [dict get $parts lg]] \
        [spiral XLS source1 VSS [dict get $parts ls]] \
        "" \
        "* CASCODE" \
        [mos XM1 drain1 $gate1 source1 VSS sg13_lv_nmos [dict get $design input_fingers] $design] \
        [mos XM2 drain2 gate2 drain1 VSS sg13_lv_nmos [dict get $design cascode_fingers] $design] \
        "" \
        "* BIAS" \
        {*}[reference_lines [dict get $design reference] [dict get $parts rref]] \
        [mos XMB bias bias VSS VSS sg13_lv_nmos [dict get $design mirror_fingers] $design] \
        [rppd XRBIAS bias gate1 [dict get $parts rbias]] \
        "" \
        "* CASCODE GATE FEED AND BYPASS" \
        [rppd XRCAS VDD gate2 [dict get $parts rcascode]] \
        [mim XCCAS gate2 VSS [dict get $parts ccascode]] \
        "" \
        "* TANK" \
        "* Ctank returns to VDD across Ltank and Rtank in series, and M3 shorts" \
        "* Rtank while WIDE is low. M3's gate is fed through Rswitch, so that its" \
        "* gate overlap capacitances sit in series across Rtank in wide mode." \
        [spiral XLTANK drain2 tank [dict get $parts ltank]] \
        [rppd XRTANK tank VDD [dict get $parts rtank]] \
        [rppd XRSW WIDE gate3 [dict get $parts rswitch]] \
        [mos XM3 $switch_drain gate3 VDD VDD sg13_lv_pmos [dict get $design switch_fingers] $design] \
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
        {*}$extra \
        ".ends $name" \
        ""]
    return [join $lines \n]
}

# EXTRACTION ESTIMATE
# The excess that the leaf cells' extraction measured, for a block whose
# transistors are extracted one device a finger. Each value names its source.
namespace eval netlist {
    # The kit's outer fringe (cfrw) counts once a finger instead of once a
    # device: 2.8 fF over the 7 extra fingers of nmos_array, note "Leaf cells
    # of LNA10G", section "Drain capacitance of the transistors".
    variable fringe 0.4e-15
    # Whole drain capacitance of M2's 48 fingers, 53.3 fF on the schematic
    # and 78.9 fF extracted, from the same section.
    variable drain_excess [expr {(78.9 - 53.3) * 1e-15 / 48}]
    # pmos_coff, the pmos_array's extracted over schematic off capacitance,
    # 1.203 at its worst corner (ss), note "Leaf cells of LNA10G".
    variable switch_ratio 1.203
    # M1's gate resistance in rfmode 1 as 48 single fingers, 1.98 ohm, note
    # "rfmode of the LNA10G input pair", section "One instance against 48
    # fingers". Each finger gives 48 times that.
    variable finger_gate_resistance [expr {1.98 * 48}]
}

# Values of the estimate's added elements: M1's gate resistance, its gate to
# source and gate to drain fringe, M2's gate to source fringe and its drain
# excess, and M3's off capacitance excess, taken at the sizing point and
# scaled to the drawn switch.
proc netlist::excess {design sizes} {
    variable fringe
    variable drain_excess
    variable switch_ratio
    variable finger_gate_resistance
    set input [dict get $design input_fingers]
    set cascode [dict get $design cascode_fingers]
    set op [dict get $sizes op [dict get $sizes nominal]]
    set measured [dict get $sizes devices switch_fingers]
    set coff3 [expr {[dict get $op coff3] * [dict get $design switch_fingers] / double($measured)}]
    return [dict create \
        rgate1 [expr {$finger_gate_resistance / $input}] \
        cgs1 [expr {($input - 1) * $fringe}] \
        cgd1 [expr {($input - 1) * $fringe}] \
        cgs2 [expr {($cascode - 1) * $fringe}] \
        cdrain2 [expr {$cascode * $drain_excess}] \
        coff3 [expr {($switch_ratio - 1.0) * $coff3}]]
}

proc netlist::excess_lines {design sizes} {
    set excess [excess $design $sizes]
    return [list \
        "* EXTRACTION ESTIMATE" \
        "* M1's gate resistance in rfmode 1, 1.98 ohm for 48 single fingers (study" \
        "* \"rfmode of the LNA10G input pair\", section \"One instance against 48 fingers\")" \
        "RXG1 gate1 gate1_inner [number [dict get $excess rgate1]]" \
        "* Outer fringe once a finger, 0.4 fF (note \"Leaf cells of LNA10G\", section" \
        "* \"Drain capacitance of the transistors\", 2.8 fF over nmos_array's 7 extra fingers)" \
        "CXGS1 gate1_inner source1 [number [dict get $excess cgs1]]" \
        "CXGD1 gate1_inner drain1 [number [dict get $excess cgd1]]" \
        "CXGS2 gate2 drain1 [number [dict get $excess cgs2]]" \
        "* M2's drain, 25.6 fF over its 48 fingers extracted (same section, 53.3 against 78.9 fF)" \
        "CXD2 drain2 gate2 [number [dict get $excess cdrain2]]" \
        "* M3's off capacitance, 0.203 of it more extracted (pmos_coff of pmos_array, 1.203 at ss)" \
        "CXM3 tank VDD [number [dict get $excess coff3]]" \
        {*}[switch_wiring_lines $design] \
        ""]
}

# The design's switch_wiring in series with M3's drain, where it is set. A
# design read from its file always has it (default 0); a hand-made dict may not.
proc netlist::switch_wiring {design} {
    if {![dict exists $design switch_wiring]} {
        return 0
    }
    return [dict get $design switch_wiring]
}

proc netlist::switch_wiring_lines {design} {
    set wiring [switch_wiring $design]
    if {$wiring <= 0} {
        return {}
    }
    return [list \
        "* M3's drawn wiring from Ltank's lead to Ctank's lower plate (design setting switch_wiring)" \
        "RXW3 tank tank_switch [number $wiring]"]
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
    lappend lines "dict set params reference [dict get $design reference]"
    dict for {part device} [reference_devices [dict get $design reference]] {
        lassign $device model fingers finger length
        set kind [string range $model end-3 end]
        lappend lines "dict set params $part {device $kind fingers $fingers finger [um $finger] length [um $length]}"
    }
    foreach part {lg ls ltank lm} {
        set spiral [dict get $parts $part]
        set words {}
        foreach key {w s d turns lead_a lead_b} {
            lappend words $key [number [dict get $spiral $key]]
        }
        lappend lines "dict set params $part {$words}"
    }
    foreach part {rref rbias rcascode rtank rswitch rbypass} {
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
