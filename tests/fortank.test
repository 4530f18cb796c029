package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require fortank
set cases [file join $root tests cases]
set scratch [file join $root build tests fortank]
file delete -force $scratch
file mkdir $scratch

proc within {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}
}
customMatch within within

# Runs bin/fortank and returns {exit-code output}.
proc fortank {args} {
    global root env
    set status [catch {exec [info nameofexecutable] [file join $root bin fortank] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code "[dict get $options -errorcode]"
        }
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# A copy of the default design file with one setting changed or dropped,
# under the same file name in a folder of the case's name.
proc variant {name from to} {
    global root scratch
    set handle [open [file join $root designs lna10g.tcl]]
    set text [read $handle]
    close $handle
    set changed [regsub -line "^$from\$" $text $to text]
    if {$changed != 1} {
        error "variant $name: no line '$from' in the design file"
    }
    file mkdir [file join $scratch $name]
    set path [file join $scratch $name lna10g.tcl]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# THE PAPER'S OWN ARITHMETIC
# Table 1, this work: 10.8 dB, 6.3 GHz, 9.186 mW, 2.39 dB, FOM 5.33.
test paper-1.1 {figure of merit of Table 1} -body {
    format %.2f [paper::figure_of_merit 10.8 6.3 9.186 2.39]
} -result 5.33

# Table 2: bandwidth 6.3 to 8.6 GHz, S21 10.8 to 7.91 dB.
test paper-1.2 {bandwidth change of Table 2} -body {
    format %.1f [paper::change 6.3 8.6]
} -result 36.5

test paper-1.3 {forward gain change of Table 2} -body {
    format %.1f [paper::change 10.8 7.91]
} -result -26.8

test paper-1.4 {figure of merit refuses an NF of 1 dB or less} -body {
    paper::figure_of_merit 10.8 6.3 9.186 1.0
} -returnCodes error -match glob -result "*NF must be over 1 dB*"

# EQUATIONS BY HAND
# 35 mS, 0.2 nH, 160 fF: 35e-3 x 0.2e-9 / 160e-15 = 43.75 ohm.
test paper-2.1 {real part of the input impedance} -body {
    paper::input_resistance 35e-3 0.2e-9 160e-15
} -match within -result {43.75 1e-9}

# 10 GHz, Ls 0.2 nH, Lg 1.6 nH, 160 fF, 1 pF:
# 6.28319e10 x 1.8e-9 - (6.25e12 + 1e12) / 6.28319e10 = 113.097 - 115.387 = -2.290 ohm
test paper-2.2 {imaginary part of the input impedance} -body {
    paper::input_reactance 10e9 0.2e-9 1.6e-9 160e-15 1e-12
} -match within -result {-2.2897 1e-3}

# 1 nH with 253.303 fF resonates at 10 GHz.
test paper-2.3 {tank resonance} -body {
    paper::tank_resonance 1e-9 253.303e-15
} -match within -result {10e9 1e-5}

test paper-2.4 {tank capacitance for a resonance} -body {
    paper::tank_capacitance 10e9 1e-9
} -match within -result {253.303e-15 1e-5}

# Q = 6.28319e10 x 1e-9 / 6.28319 = 10; Q^2 R = 628.3 ohm.
test paper-2.5 {tank Q and parallel load} -body {
    set q [paper::tank_q 10e9 1e-9 6.28319]
    list [format %.4f $q] [format %.1f [paper::parallel_load $q 6.28319]]
} -result {10.0000 628.3}

# Equation 6 at 10 GHz with 1 nH, 5 ohm, 250 fF, from the complex sum by hand:
# (5 + j62.832) / (1 - 0.98696 + j0.078540) = 788.83 + j67.30 ohm.
test paper-2.6 {load impedance of equation 6} -body {
    lassign [paper::load_impedance 10e9 1e-9 5 250e-15] real imaginary
    list [format %.2f $real] [format %.2f $imaginary]
} -result {788.83 67.30}

# INPUT MATCH WITH UNEQUAL CGS AND CGD
# The match case is in tests/match.test, apart, because a planted fault
# runs that file alone.

# OWN SIZING ARITHMETIC
# R || C at 10 GHz with 600 fF whose real part is 8 ohm: 8.9008 ohm.
test size-1.1 {tank resistor seen through the switch's off capacitance} -body {
    size::parallel_inverse 8.0 600e-15 [expr {2 * acos(-1) * 10e9}]
} -match within -result {8.90075 1e-5}

test size-1.2 {no tank resistor when the capacitance shorts it} -body {
    size::parallel_inverse 8.0 6e-12 [expr {2 * acos(-1) * 10e9}]
} -returnCodes error -match glob -result "*shorts any tank resistor*"

# 1 pF: 1.5 s^2 + 0.16 s = 1000 fF, s = 25.767 um.
test size-1.3 {MIM unit for 1 pF} -body {
    size::mim 1e-12
} -result {1 25.77}

# 20 pF needs six units: 3.333 pF each, 1.5 s^2 + 0.16 s = 3333.3, s = 47.09 um.
test size-1.4 {MIM units for 20 pF} -body {
    size::mim 20e-12
} -result {6 47.09}

test size-1.5 {MIM under the smallest unit} -body {
    size::mim 2e-15
} -returnCodes error -match glob -result "*under the smallest MIM unit*"

# 5 kohm: w 1 um, l = (5000 - 70) / 257 = 19.18 um.
test size-1.6 {rppd for the bias feed} -body {
    size::rppd 5e3
} -result {1.0 19.18}

# 8 ohm: w = ceil(198.5 / 8) = 25 um, l = (200 - 70) / 257 = 0.51 um.
test size-1.7 {rppd for a few ohms} -body {
    size::rppd 8.0
} -result {25.0 0.51}

# SPIRALS
# Current sheet for an octagon, w 5 um, s 2.1 um, d 80 um, 2 turns, by hand:
# outer 104.2 um, average 92.1 um, fill 24.2 / 184.2 = 0.131379,
# 1.25664e-6 x 4 x 92.1e-6 x 0.535 x (ln(17.4305) + 0.19 x 0.0172605)
# = 2.47676e-10 x 2.86151 = 0.70873 nH.
test spiral-1.1 {current-sheet inductance of spiral_2t by hand} -body {
    synthesis::current_sheet 5 2.1 80 2
} -match within -result {0.70873e-9 1e-4}

# Series branch, 1 nH and 2 ohm across 20 fF at 10 GHz, by hand:
# (2 + j62.832) / (1 - 0.078957 + j0.0025133) = 2.3576 + j68.212 ohm, 1.08562 nH.
test spiral-1.2 {effective series inductance and resistance} -body {
    lassign [synthesis::series {ls 1e-9 rs 2 cp 20e-15 cps 0} 10e9] inductance resistance
    list [format %.5g $inductance] [format %.5g $resistance]
} -result {1.0856e-09 2.3576}

# Oxide 40 fF on silicon 6 fF || 8 kohm at 10 GHz: 5.2823 fF and 94.34 uS.
test spiral-1.3 {shunt branch of one terminal} -body {
    lassign [synthesis::shunt {ca 40e-15 csa 6e-15 rsa 8000} a 10e9] capacitance conductance
    list [format %.5g $capacitance] [format %.4g $conductance]
} -result {5.2823e-15 9.434e-05}

test spiral-1.4 {synthesized spiral meets its inductance on the spiral model} -body {
    set spiral [synthesis::spiral 0.2e-9 10e9 40]
    set model [spiral::model [dict get $spiral w] [dict get $spiral s] [dict get $spiral d] \
        [dict get $spiral turns] [dict get $spiral lead_a] [dict get $spiral lead_b]]
    lindex [synthesis::series $model 10e9] 0
} -match within -result {0.2e-9 2e-4}

test spiral-1.5 {no proven class reaches 20 nH} -body {
    synthesis::spiral 20e-9 10e9 40
} -returnCodes error -match glob -result "*no proven spiral class*"

# SELF-RESONANCE
# 1 nH across 25.3303 fF, with a negligible skin branch and oxide: 1 / (2 pi
# sqrt(L C)) = 31.623 GHz by hand.
set lc {l1 1e-9 rdc 0.01 rskin 1e6 lskin 1e-15 cp 25.3303e-15 cps 0 ca 1e-21 csa 1e-15 rsa 1e6 cga 0}
test resonance-1.1 {self-resonance of an LC by hand} -body {
    spiral::self_resonance $lc
} -match within -result {31.623e9 1e-4}

# The same with half the capacitance as cps and half at LA through a large
# silicon capacitance: 12.665 fF across and 12.665 fF to ground, the same sum.
test resonance-1.2 {LA's shunt counts with the capacitance across} -body {
    spiral::self_resonance [dict replace $lc cp 12.66515e-15 ca 12.66515e-15 csa 1e-9]
} -match within -result {31.623e9 1e-3}

# And a third as the lead ends' shunt straight to ground.
test resonance-1.2b {the lead ends' shunt counts too} -body {
    spiral::self_resonance [dict replace $lc cp 8.4434e-15 ca 8.4434e-15 csa 1e-9 cga 8.4434e-15]
} -match within -result {31.623e9 1e-3}

test resonance-1.3 {no self-resonance below 200 GHz gives an empty answer} -body {
    spiral::self_resonance [dict replace $lc l1 1e-12 cp 1e-18]
} -result {}

# em/compare.py's ngspice deck, 0.5 GHz steps interpolated, puts the model of
# this coil at 30.378 GHz (run on this tree with the instance that
# fortank/spiral.tcl writes for it).
test resonance-1.4 {the gate coil of the first netlist, d 169.47 um, resonates as ngspice puts it} -body {
    spiral::self_resonance [spiral::model 8 5 169.47 2 40 61]
} -match within -result {30.378e9 1e-3}

# The reach of the wide class: its largest diameter keeps the model's
# self-resonance at 31.5 GHz or more (30 GHz and the model's 5 %), and 0.02 um
# more drops it below.
test resonance-2.1 {largest diameter of the wide class is just within the least self-resonance} -body {
    lassign [synthesis::reach 8 5 2 40 85 200] low high
    list $low [expr {[synthesis::resonance 8 5 $high 2 40] >= 31.5e9}] \
        [expr {[synthesis::resonance 8 5 [expr {$high + 0.02}] 2 40] < 31.5e9}]
} -result {85 1 1}

test resonance-2.2 {a coil that stays above 31.5 GHz keeps the top of its solved span} -body {
    synthesis::reach 5 2.1 1 40 60 200
} -result {60 200}

test resonance-2.3 {a span whose least diameter already resonates under 31.5 GHz gives none} -body {
    synthesis::reach 8 5 2 40 190 200
} -result {}

test resonance-2.4 {the synthesis refuses an inductance drawn only under 31.5 GHz} -body {
    synthesis::spiral 2.23e-9 10e9 40
} -returnCodes error -match glob -result "*self-resonance at or above 3.15e+10 Hz*"

test resonance-2.4b {the refusal carries the code that the sizing's T fallback looks for} -body {
    catch {synthesis::spiral 2.23e-9 10e9 40} message options
    dict get $options -errorcode
} -result {SYNTHESIS NOCLASS}

test resonance-2.5 {the synthesis refuses an inductance under the least solved diameter} -body {
    synthesis::spiral 0.1e-9 10e9 40
} -returnCodes error -match glob -result "*within its solved diameters*"

test resonance-2.6 {a drawn coil resonates at 31.5 GHz or above} -body {
    expr {[dict get [synthesis::spiral 1.3e-9 10e9 40] resonance] >= 31.5e9}
} -result 1

# The largest coil picks the greatest inductance over the classes, whichever
# class comes first.
test resonance-3.1 {largest coil is the greatest over the classes, in both orders} -body {
    set saved $synthesis::classes
    set first [synthesis::largest 10e9 40]
    set synthesis::classes [lreverse $saved]
    set second [synthesis::largest 10e9 40]
    set synthesis::classes $saved
    set each {}
    foreach class $saved {
        lassign $class w s turns least most
        set synthesis::classes [list $class]
        lappend each [dict get [synthesis::largest 10e9 40] inductance]
    }
    set synthesis::classes $saved
    list [expr {[dict get $first inductance] == [dict get $second inductance]}] \
        [expr {[dict get $first inductance] == [tcl::mathfunc::max {*}$each]}] \
        [expr {[dict get $first resonance] >= 31.5e9}]
} -result {1 1 1}

# T OUTPUT NETWORK
# 50 ohm load, a coil of 13 mS net susceptance and 0.5 mS loss, and a tank
# conductance of 1 / 440 ohm. A scan of Cm2's reactance over 0 to 500 ohm in
# 0.25 milliohm steps (outside the repository, numpy) finds the largest middle
# resistance 114.365 ohm at 78.846 ohm, Xm 72.525 ohm, so X1 = 72.525 +
# sqrt(114.365 x 440 - 114.365^2) = 265.505 ohm, and the drain sees 1 / 440 S
# and 3.8350 mS.
test match-t-1.1 {T output network by hand} -body {
    lassign [size::t_section 50 13e-3 0.5e-3 [expr {1 / 440.0}]] x2 x1 g b
    list [format %.4f $x2] [format %.3f $x1] [format %.2f [expr {1 / $g}]] [format %.4f [expr {$b * 1e3}]]
} -result {78.8462 265.505 440.00 3.8350}

test match-t-1.2 {a tank conductance that the middle node cannot reach fails} -body {
    size::t_section 50 13e-3 0.5e-3 [expr {1 / 100.0}]
} -returnCodes error -match glob -result "*cannot present the tank's conductance*"

test match-t-1.3 {just within: the conductance of the largest middle resistance less 0.1 %} -body {
    lassign [size::t_middle 50 78.8462 13e-3 0.5e-3] rm
    lassign [size::t_section 50 13e-3 0.5e-3 [expr {0.999 / $rm}]] x2 x1 g b
    expr {abs($g * $rm / 0.999 - 1) < 1e-9}
} -result 1

# WORST CORNER
set three {a b c}
test worst-1.1 {least of unequal values} -body {
    worst::pick {a 3.0 b 1.0 c 2.0} $three min
} -result {b 1.0 {}}

test worst-1.2 {least of unequal values, other order} -body {
    worst::pick {a 1.0 b 3.0 c 2.0} $three min
} -result {a 1.0 {}}

test worst-1.3 {greatest of unequal values} -body {
    worst::pick {a 3.0 b 1.0 c 2.0} $three max
} -result {a 3.0 {}}

test worst-1.4 {greatest of unequal values, other order} -body {
    worst::pick {a 1.0 b 2.0 c 3.0} $three max
} -result {c 3.0 {}}

test worst-1.5 {a tie names the first point and lists the other} -body {
    worst::pick {a 2.0 b 1.0 c 1.0} $three min
} -result {b 1.0 c}

test worst-1.6 {negative values} -body {
    worst::pick {a -12.5 b -9.0 c -30} $three max
} -result {b -9.0 {}}

test worst-1.7 {a missing corner point fails} -body {
    worst::pick {a 1.0 c 2.0} $three min
} -returnCodes error -result "worst: no value at corner point b"

test worst-1.8 {a garbled figure fails} -body {
    worst::pick {a 1.0 b 2.0x c 2.0} $three min
} -returnCodes error -result "worst: the value at b is not a number: '2.0x'"

test worst-1.9 {nan is no figure} -body {
    worst::pick {a 1.0 b nan c 2.0} $three max
} -returnCodes error -match glob -result "*not a number*"

test worst-1.10 {a value at an unknown point fails} -body {
    worst::pick {a 1.0 b 2.0 c 3.0 d 0.5} $three min
} -returnCodes error -result "worst: value at d, which is no corner point"

test worst-1.11 {an unknown sense fails} -body {
    worst::pick {a 1.0 b 2.0 c 3.0} $three least
} -returnCodes error -match glob -result "*sense must be min or max*"

# LIMITS
test limits-1.1 {the locked limits give 27 corner points} -body {
    set points [limits::points [file join $root signoff lna10g.limits.toml]]
    list [llength $points] [dict get [lindex $points 0] name] [dict get [lindex $points end] name] \
        [dict get [lindex $points 13] res] [dict get [lindex $points 13] cap]
} -result {27 tt/-40C/1.08V ff/125C/1.32V wcs wcs}

test limits-1.2 {stretch rows add no temperature or supply} -body {
    set points [limits::points [file join $cases limits two_corners.toml]]
    lmap point $points {dict get $point name}
} -result {tt/-40C/1.2V tt/125C/1.2V ss/-40C/1.08V ss/125C/1.08V}

test limits-1.3 {a line that is not understood fails} -body {
    limits::points [file join $cases limits garbled.toml]
} -returnCodes error -match glob -result "*line 7 is not understood*"

test limits-1.4 {a corner without a process fails} -body {
    limits::points [file join $cases limits no_process.toml]
} -returnCodes error -match glob -result "*has no process*"

test limits-1.5 {a sweep the operating points do not cover fails} -body {
    limits::points [file join $cases limits unknown_sweep.toml]
} -returnCodes error -match glob -result "*sweeps 'cload'*"

test limits-1.6 {a missing limits file fails} -body {
    limits::points [file join $cases limits absent.toml]
} -returnCodes error -match glob -result "*cannot read*"

test limits-1.7 {the sizing point is the tt corner itself} -body {
    dict get [limits::nominal [file join $root signoff lna10g.limits.toml]] name
} -result tt/27C/1.2V

# OPERATING-POINT LOGS
test operating-1.1 {a whole log is read} -body {
    dict get [operating::parse [file join $cases operating good.log]] gm1
} -result 3.504e-02

foreach {case name message} {
    2 missing {gm2 is missing}
    3 nan {gm1 = 'nan' is no number}
    4 garbled {cgs1 = '8.16e-14x' is no number}
    5 twice {gm1 is printed twice}
    6 error {ngspice reported 'Error: no such vector cjd'}
    7 absent {no log}
} {
    test operating-1.$case "a log with $name figures fails" -body {
        operating::parse [file join $cases operating $name.log]
    } -returnCodes error -match glob -result "*$message*"
}

# BAD INPUT TO THE TOOL
# Each must exit non-zero with a clear message and leave no netlist. A file
# put at the output first stands for an earlier good netlist.
proc bad_run {design args} {
    global scratch
    set out [file join $scratch out.spice]
    set handle [open $out w]
    puts $handle "* an earlier netlist"
    close $handle
    lassign [fortank size $design --out $out --build [file join $scratch build] {*}$args] code output
    return [list $code [file exists $out] [lindex [split [string trim $output] \n] end]]
}

test bad-1.1 {a garbled design file} -body {
    bad_run [variant garbled "centre 10e9" "centre \{10e9"]
} -match glob -result {1 0 {design: *garbled/lna10g.tcl, line *: missing close-brace}}

test bad-1.2 {a design file naming a kit that is not installed} -body {
    bad_run [variant nokit "kit ihp-sg13g2" "kit nokit"]
} -match glob -result {1 0 {design: kit 'nokit' is not installed under *}}

test bad-1.3 {a value with a unit word} -body {
    bad_run [variant unit "current 4.35e-3" "current 4.35mA"]
} -match glob -result {1 0 {*current needs one positive number, got '4.35mA'}}

test bad-1.4 {a setting left out} -body {
    bad_run [variant no_tank "ltank 1.0e-9" ""]
} -match glob -result {1 0 {*does not set ltank*}}

test bad-1.5 {a design file cannot run commands} -body {
    bad_run [variant command "bandwidth_ratio 1.3" "bandwidth_ratio 1.3\nexec true"]
} -match glob -result {1 0 {*invalid command name "exec"}}

test bad-1.9 {a design file whose block is not named as the file} -body {
    bad_run [variant renamed "name lna10g" "name lna20g"]
} -match glob -result {1 0 {fortank: *renamed/lna10g.tcl names the block lna20g, not lna10g}}

test bad-1.10 {a band whose edges are reversed} -body {
    bad_run [variant reversed "band 9e9 11e9" "band 11e9 9e9"]
} -match glob -result {1 0 {*band must be a lower and an upper frequency}}

test bad-1.11 {a centre just past the upper band edge} -body {
    bad_run [variant outside "centre 10e9" "centre 11.001e9"]
} -match glob -result {1 0 {*the centre 11.001e9 Hz is not inside the band}}

test bad-1.12 {a bias reference that the tool does not draw} -body {
    bad_run [variant bandgap "reference beta" "reference bandgap"]
} -match glob -result {1 0 {*reference must be resistor or beta, not bandgap}}

# BIAS REFERENCE
test reference-1.1 {a design file without a reference takes the resistor} -body {
    list [dict get [design::from_file [variant noreference "reference beta" ""] $root] reference] \
        [dict get [design::from_file [file join $root designs lna10g.tcl] $root] reference]
} -result {resistor beta}

test reference-1.2 {the resistor reference is Rref from VDD into Mb's drain} -body {
    netlist::reference_lines resistor {1 7.89}
} -result {{XRREF VDD bias VSS rppd w=1u l=7.89u b=0}}

test reference-1.3 {the beta reference is the multiplier, its loop resistor and its start-up} -body {
    set lines [netlist::reference_lines beta {1 10.2}]
    list [llength $lines] [lindex $lines 0] [lsearch -inline -glob $lines {XMP3 *}] \
        [lsearch -inline -glob $lines {XRS *}] [lsearch $lines {\* START-UP}] \
        [lrange [lmap line [lrange $lines [expr {[lsearch $lines {\* START-UP}] + 1}] end] {lindex $line 0}] 0 end]
} -result {11 {* BETA MULTIPLIER} {XMP3 bias pgate VDD VDD sg13_lv_pmos w=128u l=1u ng=64} {XRS degen VSS VSS rppd w=1u l=10.2u b=0} 7 {XMS1 XMS2 XMS3}}

test reference-1.4 {the floorplan counts the beta multiplier's devices} -body {
    set design [design::from_file [file join $root designs lna10g.tcl] $root]
    set parts [dict create]
    foreach part {ccoup ccascode ctank cm1 cm2 cbypass} {
        dict set parts $part {1 10}
    }
    foreach part {rref rbias rcascode rtank rbypass} {
        dict set parts $part {1 10}
    }
    set resistor [lindex [floorplan::device_area [dict replace $design reference resistor] $parts] 0]
    set beta [lindex [floorplan::device_area [dict replace $design reference beta] $parts] 0]
    # 105 fingers of the multiplier and 3 start-up devices, about 720 um2 of
    # footprint and 1440 um2 at half fill.
    expr {$beta > $resistor}
} -result 1

# A kit tree with every file but the resistor corners.
test bad-1.6 {a missing model file} -setup {
    set kit [file join $scratch pdk ihp-sg13g2 libs.tech ngspice]
    file mkdir [file join $kit models] [file join $kit osdi]
    set real [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    foreach name {models/cornerMOSlv.lib models/cornerCAP.lib osdi/psp103.osdi osdi/psp103_nqs.osdi osdi/r3_cmc.osdi} {
        file delete [file join $kit $name]
        file link -symbolic [file join $kit $name] [file join $real $name]
    }
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch pdk]
} -body {
    bad_run [file join $root designs lna10g.tcl]
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result {1 0 {design: missing model file */cornerRES.lib}}

test bad-1.7 {an ngspice run that crashes} -setup {
    set saved $env(PATH)
    set env(PATH) [file join $cases ngspice_crash]:$env(PATH)
} -body {
    bad_run [file join $root designs lna10g.tcl] --jobs 2
} -cleanup {
    set env(PATH) $saved
} -match glob -result {1 0 {operating points: ngspice failed in *bias_1 (see *run.log): *}}

test bad-1.8 {a job count that is no count} -body {
    bad_run [file join $root designs lna10g.tcl] --jobs two
} -match glob -result {1 0 {*--jobs needs a whole count*}}

# THE WRITTEN NETLIST
# The committed netlist is read as written, and the tool writes the same one
# again from the design file.
proc netlist_lines {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}
set committed [netlist_lines [file join $root netlist lna10g.spice]]

test netlist-1.1 {first line names the command that wrote it} -body {
    lindex $committed 0
} -match glob -result {* written by `fortank size designs/lna10g.tcl`}

test netlist-1.2 {Ctank's second node is VDD and its first the drain} -body {
    set nodes {}
    foreach line $committed {
        if {[string match XCTANK_* $line]} {
            lappend nodes [lrange $line 1 2]
        }
    }
    lsort -unique $nodes
} -result {{drain2 VDD}}

test netlist-1.3 {Ltank and Rtank in series from the drain to VDD, M3 across Rtank, its gate fed from WIDE} -body {
    set found {}
    foreach line $committed {
        switch -glob -- [lindex $line 0] {
            XLTANK - XRTANK - XRSW - XM3 {
                lappend found [lindex $line 0] [lrange $line 1 3]
            }
        }
    }
    set found
} -result {XLTANK {drain2 tank VSS} XRTANK {tank VDD VSS} XRSW {WIDE gate3 VSS} XM3 {tank gate3 VDD}}

test netlist-1.10 {M3's gate resistor is an rppd of the design's value} -body {
    set line [lsearch -inline -glob $committed {XRSW *}]
    regexp {rppd w=(\S+)u l=(\S+)u} $line -> width length
    set design [design::from_file [file join $root designs lna10g.tcl] $root]
    # R = (257 ohm l + 70 ohm um) / w at the typical corner, as size::rppd has it.
    expr {abs((257.0 * $length + 70.0) / $width / [dict get $design rswitch] - 1.0) < 0.005}
} -result 1

test netlist-1.4 {no m= on any instance} -body {
    set bad {}
    foreach line $committed {
        if {[regexp -nocase {(^|\s)m\s*=} $line]} {
            lappend bad $line
        }
    }
    set bad
} -result {}

test netlist-1.5 {one instance for each transistor, with w and ng} -body {
    set found {}
    foreach line $committed {
        if {[regexp {^XM\S+ .* sg13_lv_(n|p)mos w=(\S+)u l=0\.13u ng=(\d+)$} $line -> kind width fingers]} {
            lappend found [lindex $line 0] [expr {$width / $fingers}]
        }
    }
    set found
} -result {XM1 2 XM2 2 XMN1 2 XMN2 2 XMS2 1 XMS3 1 XMB 2 XM3 2}

test netlist-1.6 {every spiral is an inductor2 with its model values} -body {
    set found {}
    foreach line $committed {
        if {[string match XL* $line]} {
            set ok [regexp {inductor2 w=\S+ s=\S+ d=\S+ nr_r=\d lead_a=\S+ lead_b=\S+ ls=\S+ rdc=\S+ rskin=\S+ lskin=\S+ cp=\S+ cps=\S+ ca=\S+ cb=\S+ csa=\S+ csb=\S+ rsa=\S+ rsb=\S+ cga=\S+ cgb=\S+$} $line]
            lappend found [lindex $line 0] $ok
        }
    }
    set found
} -result {XLG 1 XLS 1 XLTANK 1 XLM 1}

test netlist-1.7 {the tool writes the committed netlist and coupling again} -body {
    set out [file join $scratch again lna10g.spice]
    lassign [fortank size [file join $root designs lna10g.tcl] --out $out \
        --build [file join $scratch again] --jobs 2] code output
    if {$code != 0} {
        error $output
    }
    list [expr {[netlist_lines $out] eq $committed}] \
        [expr {[netlist_lines [file join $scratch again lna10g.coupling.spice]]
            eq [netlist_lines [file join $root netlist lna10g.coupling.spice]]}]
} -result {1 1}

# Every pair of spirals is coupled once, by name of an inductor2 instance of
# the block, with a coefficient under one.
test netlist-1.9 {the coupling names every pair of the block's spirals once} -body {
    set spirals {}
    foreach line $committed {
        if {[lindex $line 4] eq "inductor2"} {
            lappend spirals [string tolower [lindex $line 0]]
        }
    }
    set pairs {}
    foreach line [netlist_lines [file join $root netlist lna10g.coupling.spice]] {
        if {[string match k* $line]} {
            lassign $line name first second k
            if {![regexp {^l\.xdut\.(\w+)\.l1$} $first -> one] || ![regexp {^l\.xdut\.(\w+)\.l1$} $second -> other]
                    || $one ni $spirals || $other ni $spirals || !(abs($k) < 1)} {
                error "bad K line: $line"
            }
            lappend pairs [join [lsort [list $one $other]] -]
        }
    }
    list [llength $spirals] [llength [lsort -unique $pairs]] [llength $pairs]
} -result {4 6 6}

test netlist-1.8 {the layout parameters are written beside the run} -body {
    set handle [open [file join $scratch again params.tcl]]
    set text [read $handle]
    close $handle
    set child [interp create -safe]
    $child eval $text
    set params [$child eval {set params}]
    interp delete $child
    lsort [dict keys $params]
} -result {cbypass ccascode ccoup cm1 cm2 ctank floorplan lg lm ls ltank m1 m2 m3 mb rbias rbypass rcascode reference rref rswitch rtank xmn1 xmn2 xmp1 xmp2 xmp3 xms1 xms2 xms3}

cleanupTests
