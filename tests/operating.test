package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require fortank

set scratch [file join $root build tests operating]
file delete -force $scratch
file mkdir $scratch

# MATCHES
proc within {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}
}
customMatch within within

proc inside {range actual} {
    lassign $range low high
    expr {[string is double -strict $actual] && $actual >= $low && $actual <= $high}
}
customMatch inside inside

proc beyond {limit actual} {
    expr {[string is double -strict $actual] && abs($actual) > $limit}
}
customMatch beyond beyond

# SHARED RUNS
# Each run is made once. A run that failed keeps its error, so every case
# that needs it fails with the same message.
proc once {key args} {
    global done
    if {![info exists done($key)]} {
        set status [catch {{*}$args} result]
        set done($key) [list $status $result]
    }
    lassign $done($key) status result
    if {$status} {
        error $result
    }
    return $result
}

proc plan {} {
    return [once plan read_plan]
}

proc read_plan {} {
    set design [design::from_file [file join $::root designs lna10g.tcl] $::root]
    return [dict create design $design models [design::models $design] \
        point [limits::nominal [dict get $design limits]]]
}

# Comparisons are kept for the table printed at the end.
set record {}
proc compare {name unit scale tool second} {
    lappend ::record [list $name $unit [expr {$tool * $scale}] [expr {$second * $scale}]]
    return [expr {$tool / $second}]
}

# NGSPICE RUNS
proc spice {folder text names} {
    set models [dict get [plan] models]
    file delete -force $folder
    file mkdir $folder
    foreach {file content} [list run.sp $text .spiceinit [operating::spiceinit $models]] {
        set handle [open [file join $folder $file] w]
        puts -nonewline $handle $content
        close $handle
    }
    set command {cd "$1" && OMP_NUM_THREADS=1 exec ngspice -b run.sp >run.log 2>&1}
    if {[catch {exec sh -c $command sh $folder} message]} {
        error "ngspice failed in $folder (see run.log): [lindex [split $message \n] 0]"
    }
    return [figures [file join $folder run.log] $names]
}

# The figures printed as 'name = value'. An error line, a failed measure, or
# a missing, repeated or garbled figure fails the run.
proc figures {log names} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error\M} $line] || [string match -nocase "*failed!*" $line]
                || [string match "*Simulation interrupted*" $line]} {
            error "ngspice reported '$line' in $log"
        }
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$name is printed twice in $log"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$name = '$value' is no number in $log"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$name is missing from $log"
        }
    }
    return $found
}

# TOOL FIGURES
# The tool's own deck and bias search at the sizing point. The spirals'
# series resistance is left out, so M1's source is grounded and M2's drain is
# on VDD, as in the second simulation.
proc tool {name} {
    return [dict get [once tool tool_figures] $name]
}

proc tool_figures {} {
    return [bias_figures [dict get [plan] design] [file join $::scratch bias]]
}

proc bias_figures {design folder} {
    set devices [dict create rsource 0 rsource_skin 0 lsource_skin 0 rdrain 0 rdrain_skin 0 ldrain_skin 0 \
        lsource 0 lgate 0 rgate 0 rref_w 1e-6 \
        cgate [dict get $design ccoup] rport [dict get $design source]]
    foreach key {finger length input_fingers cascode_fingers mirror_fingers switch_fingers reference} {
        dict set devices $key [dict get $design $key]
    }
    lassign [size::rppd [dict get $design rbias]] width length
    dict set devices rbias_w [expr {$width * 1e-6}]
    dict set devices rbias_l [expr {$length * 1e-6}]
    lassign [size::bias $design [dict get [plan] models] [dict get [plan] point] $devices $folder] \
        devices results run
    return [dict merge [dict get $results $run] [dict create rref_l [dict get $devices rref_l]]]
}

# SECOND SIMULATION OF THE DEVICES
# Each figure has its own copy of the devices, biased at the tool's Vgs1 and
# Vds1, and all copies share one AC analysis at 1 GHz. The copies meet only at
# the ideal supply, which is AC ground, so every AC source drives its own copy
# alone. A gate source carries both the bias and the 1 V drive.
proc second {name} {
    return [dict get [once second second_figures] $name]
}

proc second_figures {} {
    set design [dict get [plan] design]
    set models [dict get [plan] models]
    set point [dict get [plan] point]
    set vdd [dict get $point vdd]
    set vgs [format %.7g [tool vgs1]]
    set vds [format %.7g [tool vds1]]
    set centre [dict get $design centre]
    set ccoup [dict get $design ccoup]
    set source [dict get $design source]
    set length [format %.6g [expr {[dict get $design length] * 1e6}]]
    foreach {part key} {input input_fingers cascode cascode_fingers switch switch_fingers} {
        set fingers [dict get $design $key]
        set width [format %.6g [expr {[dict get $design finger] * $fingers * 1e6}]]
        set size($part) "w=${width}u l=${length}u ng=$fingers"
    }
    set names {id_cin id_gm id_drain cgs_intrinsic cin gm1 cdrain2 ron3 coff3 cnode2 gnode2}
    set text [join [list \
        "* second simulation of the LNA10G device figures at [dict get $point name]" \
        ".lib [dict get $models mos] mos_[dict get $point process]" \
        ".temp [dict get $point temp]" \
        "" \
        "* INPUT CAPACITANCE" \
        "xm1_cin mid_cin gate_cin 0 0 sg13_lv_nmos $size(input)" \
        "xm2_cin vdd vdd mid_cin 0 sg13_lv_nmos $size(cascode)" \
        "" \
        "* TRANSCONDUCTANCE WITH THE DRAIN HELD" \
        "xm1_gm drain_gm gate_gm 0 0 sg13_lv_nmos $size(input)" \
        "" \
        "* CASCODE DRAIN WITH GATE AND SOURCE HELD" \
        "xm2_drain drain_drain vdd source_drain 0 sg13_lv_nmos $size(cascode)" \
        "" \
        "* CASCODE DRAIN WITH M1 UNDER IT" \
        "* M1's gate sees the port through Ccoup, as in the tool's first pass." \
        "xm1_node mid_node gate_node 0 0 sg13_lv_nmos $size(input)" \
        "xm2_node drain_node vdd mid_node 0 sg13_lv_nmos $size(cascode)" \
        "" \
        "* SWITCH ON AND OFF" \
        "xm3_on drain_on 0 vdd vdd sg13_lv_pmos $size(switch)" \
        "xm3_off drain_off vdd vdd vdd sg13_lv_pmos $size(switch)" \
        "" \
        "* SOURCES" \
        "vdd vdd 0 $vdd" \
        "vgate_cin gate_cin 0 dc $vgs ac 1" \
        "vgate_gm gate_gm 0 dc $vgs ac 1" \
        "vdrain_gm drain_gm 0 $vds" \
        "vsource_drain source_drain 0 $vds" \
        "vdrain_drain drain_drain 0 dc $vdd ac 1" \
        "vdrain_on drain_on 0 dc $vdd ac 1" \
        "vdrain_off drain_off 0 dc $vdd ac 1" \
        "vgate_node gate_bias 0 $vgs" \
        "lchoke_node gate_bias gate_node 1" \
        "cport_node gate_node port_node $ccoup" \
        "rport_node port_node 0 $source" \
        "vdrain_node drain_node 0 dc $vdd ac 1" \
        "" \
        ".control" \
        "op" \
        "" \
        "* BIAS" \
        "let id_cin = @n.xm1_cin.nsg13_lv_nmos\[ids\]" \
        "let id_gm = @n.xm1_gm.nsg13_lv_nmos\[ids\]" \
        "let id_drain = @n.xm2_drain.nsg13_lv_nmos\[ids\]" \
        "let cgs_intrinsic = @n.xm1_cin.nsg13_lv_nmos\[cgs\]" \
        "print id_cin id_gm id_drain cgs_intrinsic" \
        "" \
        "* SWEEP" \
        "ac lin 1 1e9 1e9" \
        "" \
        "* FIGURES" \
        "let omega = 2 * pi * 1e9" \
        "let cin = imag(-i(vgate_cin)) / omega" \
        "let gm1 = real(-i(vdrain_gm))" \
        "let cdrain2 = imag(-i(vdrain_drain)) / omega" \
        "let ron3 = 1 / real(-i(vdrain_on))" \
        "let coff3 = imag(-i(vdrain_off)) / omega" \
        "print cin gm1 cdrain2 ron3 coff3" \
        "" \
        "* DRAIN NODE AT THE CENTRE" \
        "ac lin 1 $centre $centre" \
        "let cnode2 = imag(-i(vdrain_node)) / (2 * pi * $centre)" \
        "let gnode2 = real(-i(vdrain_node))" \
        "print cnode2 gnode2" \
        ".endc" \
        ".end" \
        ""] \n]
    return [spice [file join $::scratch devices] $text $names]
}

# BLOCK
# One sizing run into the scratch folder, its estimates at the sizing point
# read from the printed table, and the written netlist simulated.
proc estimate {name} {
    return [dict get [once estimates sized_estimates] $name]
}

proc sized_estimates {} {
    set netlist [file join $::scratch lna10g.spice]
    set log [file join $::scratch size.log]
    set status [catch {exec [info nameofexecutable] [file join $::root bin fortank] size \
        [file join $::root designs lna10g.tcl] --out $netlist \
        --build [file join $::scratch build] --jobs 2 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$status} {
        regsub {\n?child process exited abnormally$} [string trim $output] {} output
        error "fortank size failed (see $log): [lindex [split $output \n] end]"
    }
    if {![file isfile $netlist]} {
        error "fortank size wrote no netlist $netlist"
    }
    set row [table_row $output [dict get [plan] point name]]
    foreach {column unit name scale} {ReZin ohm re_zin 1 ftank GHz f_tank 1e9 Idd mA idd 1e-3} {
        if {![dict exists $row $column]} {
            error "the operating-point table has no $column column"
        }
        lassign [dict get $row $column] value printed
        if {$printed ne $unit} {
            error "$column is printed in '$printed', not $unit"
        }
        dict set estimates $name [expr {$value * $scale}]
    }
    return $estimates
}

# The row of one point in the operating-point table, as column -> {value unit}.
proc table_row {output point} {
    set lines [split $output \n]
    set headings [lsearch -all -regexp $lines {^\s*point\s}]
    if {[llength $headings] != 1} {
        error "fortank size printed [llength $headings] operating-point tables, not one"
    }
    set first [lindex $headings 0]
    set columns [lrange [regexp -all -inline {\S+} [lindex $lines $first]] 1 end]
    set units [regexp -all -inline {\S+} [lindex $lines $first+1]]
    if {[llength $units] != [llength $columns]} {
        error "the table's unit line does not match its headings"
    }
    set found {}
    foreach line [lrange $lines $first+2 end] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            break
        }
        if {[lindex $words 0] eq $point} {
            lappend found [lrange $words 1 end]
        }
    }
    if {[llength $found] != 1} {
        error "the table holds [llength $found] rows for $point, not one"
    }
    set values [lindex $found 0]
    if {[llength $values] != [llength $columns]} {
        error "the row of $point has [llength $values] values for [llength $columns] columns"
    }
    set row [dict create]
    foreach column $columns unit $units value $values {
        if {![string is double -strict $value]} {
            error "$column of $point is '$value', no number"
        }
        dict set row $column [list $value $unit]
    }
    return $row
}

# x1 is driven at RFIN for the input impedance. x2 sits between 50 ohm at
# both ports and takes a test current at its drain node for the resonance.
proc block {name} {
    return [dict get [once block block_figures] $name]
}

proc block_figures {} {
    # The sizing run writes the netlist.
    estimate re_zin

    set design [dict get [plan] design]
    set models [dict get [plan] models]
    set point [dict get [plan] point]
    set vdd [dict get $point vdd]
    set netlist [file join $::scratch lna10g.spice]
    set handle [open $netlist]
    set subckt [read $handle]
    close $handle
    if {![regexp -nocase -line {^\.subckt\s+lna10g\s+RFIN\s+RFOUT\s+WIDE\s+VDD\s+VSS\s*$} $subckt]} {
        error "$netlist has no .subckt lna10g RFIN RFOUT WIDE VDD VSS"
    }
    set text [join [list \
        "* LNA10G input impedance and drain resonance at [dict get $point name]" \
        ".lib [dict get $models mos] mos_[dict get $point process]" \
        ".lib [dict get $models res] res_[dict get $point res]" \
        ".lib [dict get $models cap] cap_[dict get $point cap]" \
        ".include [dict get $models inductor]" \
        ".include $netlist" \
        ".temp [dict get $point temp]" \
        "" \
        "* DEVICE UNDER TEST" \
        "x1 rfin_zin rfout_zin wide vdd 0 lna10g" \
        "rload_zin rfout_zin 0 [dict get $design load]" \
        "x2 rfin_tank rfout_tank wide vdd 0 lna10g" \
        "rsource_tank rfin_tank 0 [dict get $design source]" \
        "rload_tank rfout_tank 0 [dict get $design load]" \
        "" \
        "* SOURCES" \
        "vdd vdd 0 $vdd" \
        "vwide wide 0 0" \
        "vin rfin_zin 0 dc 0 ac 1" \
        "itest 0 x2.drain2 dc 0 ac 1" \
        "" \
        ".control" \
        "op" \
        "let vdrain2 = v(x2.drain2)" \
        "let idd = -i(vdd) / 2" \
        "print vdrain2 idd" \
        "" \
        "* INPUT" \
        "ac lin 1 10e9 10e9" \
        "let re_zin = real(-1 / i(vin))" \
        "print re_zin" \
        "" \
        "* SWEEP" \
        "ac lin 1201 7e9 13e9" \
        "meas ac crossing when vp(x2.drain2)=0 fall=1" \
        "" \
        "* FIGURES" \
        "let f_tank = crossing" \
        "print f_tank" \
        ".endc" \
        ".end" \
        ""] \n]
    set figures [spice [file join $::scratch block] $text {vdrain2 idd re_zin f_tank}]

    # A node name that the netlist lacks would leave the test current on a
    # node of its own, which the supply does not bias.
    if {abs([dict get $figures vdrain2] - $vdd) > 0.1} {
        error "x2.drain2 sits at [dict get $figures vdrain2] V, not near VDD, so it is not the tank's node"
    }
    return $figures
}

# BIAS
test operating-0.1 {the tool's bias search sets M1 to the design current} -body {
    expr {[tool id1] / [dict get [plan] design current]}
} -match within -result {1 0.002}

test operating-0.2 {every copy in the second simulation carries the tool's Id1} -body {
    set worst 1.0
    foreach name {id_cin id_gm id_drain} {
        set ratio [expr {[second $name] / [tool id1]}]
        if {abs($ratio - 1) > abs($worst - 1)} {
            set worst $ratio
        }
    }
    set worst
} -match within -result {1 0.001}

# INPUT CAPACITANCE
test operating-1.1 {Cgs + (1 + gm1/gm2) Cgd from the tool's figures, fF} -body {
    expr {[paper::input_capacitance [tool cgs1] [tool cgd1] [tool gm1] [tool gm2]] * 1e15}
} -match inside -result {150 175}

test operating-1.2 {Cin against Im(Y)/omega of the gate at 1 GHz} -body {
    compare cin fF 1e15 [paper::input_capacitance [tool cgs1] [tool cgd1] [tool gm1] [tool gm2]] \
        [second cin]
} -match within -result {1 0.10}

test operating-1.3 {Cgs without its overlap misses the AC figure by over 20 %} -body {
    set cin [paper::input_capacitance [second cgs_intrinsic] [tool cgd1] [tool gm1] [tool gm2]]
    expr {$cin / [second cin] - 1}
} -match beyond -result 0.20

test operating-1.4 {Cgd without the Miller factor misses the AC figure by over 20 %} -body {
    expr {([tool cgs1] + [tool cgd1]) / [second cin] - 1}
} -match beyond -result 0.20

test operating-1.5 {a Miller factor of the wrong sense misses the AC figure by over 20 %} -body {
    expr {([tool cgs1] + (1 - [tool gm1] / [tool gm2]) * [tool cgd1]) / [second cin] - 1}
} -match beyond -result 0.20

# TRANSCONDUCTANCE
test operating-2.1 {gm1 against Re(Id/Vg) with the drain held} -body {
    compare gm1 mS 1e3 [tool gm1] [second gm1]
} -match within -result {1 0.05}

# CASCODE DRAIN
test operating-3.1 {cdrain2 against Im(Y)/omega of M2's drain at 1 GHz} -body {
    compare cdrain2 fF 1e15 [tool cdrain2] [second cdrain2]
} -match within -result {1 0.10}

test operating-3.2 {cnode2 against Im(Y)/omega of M2's drain over M1 at the centre} -body {
    compare cnode2 fF 1e15 [tool cnode2] [second cnode2]
} -match within -result {1 0.10}

test operating-3.3 {gnode2 against Re(Y) of M2's drain over M1 at the centre} -body {
    compare gnode2 uS 1e6 [tool gnode2] [second gnode2]
} -match within -result {1 0.20}

# SWITCH
test operating-4.1 {ron3 against 1/Re(Y) of the drain with M3 on} -body {
    compare ron3 ohm 1 [tool ron3] [second ron3]
} -match within -result {1 0.10}

test operating-4.2 {coff3 against Im(Y)/omega of the drain with M3 off} -body {
    compare coff3 fF 1e15 [tool coff3] [second coff3]
} -match within -result {1 0.10}

# EQUATION ESTIMATES
test operating-5.1 {re_zin against Re(Zin) of the sized block at 10 GHz} -body {
    compare re_zin ohm 1 [estimate re_zin] [block re_zin]
} -match within -result {1 0.10}

test operating-5.2 {f_tank against the phase crossing at the drain of the sized block} -body {
    compare f_tank GHz 1e-9 [estimate f_tank] [block f_tank]
} -match within -result {1 0.03}

# SUPPLY CURRENT
# Both copies of the block in the deck draw the same DC current.
test operating-6.1 {supply current of the table against the written block} -body {
    compare idd mA 1e3 [estimate idd] [block idd]
} -match within -result {1 0.01}

# FIGURES
puts [format "%-10s %-5s %12s %12s %8s" figure unit tool second ratio]
foreach entry $record {
    lassign $entry name unit tool value
    puts [format "%-10s %-5s %12.4g %12.4g %8.4f" $name $unit $tool $value [expr {$tool / $value}]]
}

# BETA REFERENCE
# The beta multiplier takes Rref's place: the secant on its loop resistor sets
# M1's current, and the supply carries the multiplier's own branches (about
# 0.1 mA in studies/bias) beside M1, M2's shared current and Mb's 1/24 of it.
test operating-7.1 {the beta reference sets M1 to the design current through its loop resistor} -body {
    set design [dict replace [dict get [plan] design] reference beta current 4.35e-3]
    set figures [bias_figures $design [file join $::scratch beta]]
    set own [expr {[dict get $figures idd] - [dict get $figures id1] * (1.0 + 2.0 / 48)}]
    list [expr {abs([dict get $figures id1] / 4.35e-3 - 1.0) <= 0.002}] \
        [inside {8 13} [expr {[dict get $figures rref_l] * 1e6}]] [inside {50e-6 200e-6} $own]
} -result {1 1 1}

test operating-7.2 {the beta reference's deck holds the multiplier and its start-up on the deck's nodes} -body {
    set design [dict get [plan] design]
    set devices [dict create finger 2e-6 length 0.13e-6 input_fingers 48 cascode_fingers 48 mirror_fingers 2 \
        switch_fingers 625 reference beta rref_w 1e-6 rref_l 10e-6 rbias_w 1e-6 rbias_l 19e-6 \
        rsource 1 rsource_skin 1 lsource_skin 1e-11 rdrain 1 rdrain_skin 1 ldrain_skin 1e-11 \
        lsource 1e-10 lgate 1e-9 rgate 1 cgate 1e-12 rport 50]
    set deck [split [operating::deck [dict get [plan] point] [dict get [plan] models] $devices 10e9] \n]
    list [lsearch -inline -glob $deck {XMP3 *}] [lsearch -inline -glob $deck {XRS *}] \
        [lsearch -inline -glob $deck {XMS3 *}] [llength [lsearch -all -glob $deck {xrref *}]]
} -result {{XMP3 nb pgate vdd vdd sg13_lv_pmos w=128u l=1u ng=64} {XRS degen 0 0 rppd w=1u l=10u b=0} {XMS3 pgate sense ngate 0 sg13_lv_nmos w=1u l=0.13u ng=1} 0}

cleanupTests
