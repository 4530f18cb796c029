# Operating points of the block's devices in their drawn form, one ngspice
# run for each corner point, several at once.

namespace eval operating {
    # Figures that every run must print
    variable figures {
        id1 gm1 cgs1 cgd1 vds1 vgs1
        gm2 cdrain2 cnode2 gnode2
        idd ron3 coff3 cmim
    }
    variable finished 0
    variable failures {}
}

# DECK
# devices: dict with finger, length, input_fingers, cascode_fingers,
# mirror_fingers, switch_fingers, reference (resistor or beta), rref_w and
# rref_l (Rref, or the beta multiplier's loop resistor), rbias_w, rbias_l, and the
# series branch of the spirals in M1's source and M2's drain as the inductor
# model has it: the DC resistance (rsource, rdrain, ohm at 27 C) and the skin
# branch (rsource_skin and lsource_skin, rdrain_skin and ldrain_skin). The
# source inductance (lsource) and the input network (lgate, rgate, cgate and
# the port's rport) hold M1 at RF as the block does, so that the drain node
# is measured with the same terminations.
# The core is biased as in the block: the reference branch into Mb, Rbias
# into M1's gate, the cascode gate on VDD and the tank as its series
# resistance to VDD. M3
# is measured beside it, on with 10 mV across it and off with its gate on VDD.
# The drain node of M2 is also measured by an AC source at the centre
# frequency, with M1 under it, because M2's source is no AC ground there.
proc operating::deck {point models devices frequency} {
    dict with devices {}
    set w1 [um [expr {$finger * $input_fingers}]]
    set w2 [um [expr {$finger * $cascode_fingers}]]
    set wb [um [expr {$finger * $mirror_fingers}]]
    set w3 [um [expr {$finger * $switch_fingers}]]
    set l [um $length]
    set process [dict get $point process]
    set res res_[dict get $point res]
    set cap cap_[dict get $point cap]

    return [join [list \
        "* operating points of the LNA10G devices at [dict get $point name]" \
        ".lib [dict get $models mos] mos_$process" \
        ".lib [dict get $models res] $res" \
        ".lib [dict get $models cap] $cap" \
        ".temp [dict get $point temp]" \
        "" \
        "* CORE" \
        "vdd vdd 0 [dict get $point vdd]" \
        {*}[netlist::reference_lines $reference [list [um $rref_w] [um $rref_l]] {VDD vdd VSS 0 bias nb}] \
        "xmb nb nb 0 0 sg13_lv_nmos w=${wb}u l=${l}u ng=$mirror_fingers" \
        "xrbias nb g1 0 rppd w=[um $rbias_w]u l=[um $rbias_l]u b=0" \
        "xm1 d1 g1 s1 0 sg13_lv_nmos w=${w1}u l=${l}u ng=$input_fingers" \
        "lsource s1 s1r [henry $lsource]" \
        "rsource s1r s1k topmetal2 r=[resistance $rsource]" \
        "rsourceskin s1k 0 r=[resistance $rsource_skin] [tc $rsource_skin $lsource_skin 0]" \
        "lsourceskin s1k 0 [henry $lsource_skin] [tc $rsource_skin $lsource_skin 1]" \
        "lgate g1 g1r [henry $lgate]" \
        "rgate g1r g1c [resistance $rgate]" \
        "cgate g1c g1s [format %.6g $cgate]" \
        "rport g1s 0 [format %.6g $rport]" \
        "xm2 d2 vdd d1 0 sg13_lv_nmos w=${w2}u l=${l}u ng=$cascode_fingers" \
        "rdrain vdd nodek topmetal2 r=[resistance $rdrain]" \
        "rdrainskin nodek node r=[resistance $rdrain_skin] [tc $rdrain_skin $ldrain_skin 0]" \
        "ldrainskin nodek node [henry $ldrain_skin] [tc $rdrain_skin $ldrain_skin 1]" \
        "vnode node d2 dc 0 ac 1" \
        ".model topmetal2 r tnom=27 tc1=3.8e-3" \
        "" \
        "* SWITCH" \
        "vsw vdd on 10m" \
        "xm3on on 0 vdd vdd sg13_lv_pmos w=${w3}u l=${l}u ng=$switch_fingers" \
        "xm3off off vdd vdd vdd sg13_lv_pmos w=${w3}u l=${l}u ng=$switch_fingers" \
        "voff off 0 [dict get $point vdd]" \
        "" \
        "* MIM UNIT" \
        "vcap cap 0 dc 0 ac 1" \
        "xcap cap 0 cap_cmim w=10u l=10u" \
        "" \
        ".control" \
        "op" \
        "" \
        "* FIGURES" \
        "let id1 = @n.xm1.nsg13_lv_nmos\[ids\]" \
        "let gm1 = @n.xm1.nsg13_lv_nmos\[gm\]" \
        "let cgs1 = @n.xm1.nsg13_lv_nmos\[cgs\] + @n.xm1.nsg13_lv_nmos\[cgsol\]" \
        "let cgd1 = @n.xm1.nsg13_lv_nmos\[cgd\] + @n.xm1.nsg13_lv_nmos\[cgdol\]" \
        "let vds1 = v(d1) - v(s1)" \
        "let vgs1 = v(g1) - v(s1)" \
        "let gm2 = @n.xm2.nsg13_lv_nmos\[gm\]" \
        "let cdrain2 = @n.xm2.nsg13_lv_nmos\[cdd\] + @n.xm2.nsg13_lv_nmos\[cgdol\] + @n.xm2.nsg13_lv_nmos\[cjd\]" \
        "let idd = -i(vdd)" \
        "let ron3 = 10m / abs(i(vsw))" \
        "let coff3 = @n.xm3off.nsg13_lv_pmos\[cdd\] + @n.xm3off.nsg13_lv_pmos\[cgdol\] + @n.xm3off.nsg13_lv_pmos\[cjd\]" \
        "print id1 gm1 cgs1 cgd1 vds1 vgs1" \
        "print gm2 cdrain2" \
        "print idd ron3 coff3" \
        "ac lin 1 1e9 1e9" \
        "let cmim = abs(imag(i(vcap))) / (2 * pi * 1e9)" \
        "print cmim" \
        "ac lin 1 $frequency $frequency" \
        "let ynode = i(vnode) / v(d2)" \
        "let cnode2 = imag(ynode) / (2 * pi * $frequency)" \
        "let gnode2 = real(ynode)" \
        "print cnode2 gnode2" \
        ".endc" \
        ".end" \
        ""] \n]
}

# Temperature coefficients of a skin branch's resistor (element 0) or
# inductor (1), none where there is no branch.
proc operating::tc {rskin lskin element} {
    if {$rskin <= 0 || $lskin <= 0} {
        return ""
    }
    lassign [lindex [spiral::skin_tc $rskin $lskin] $element] tc1 tc2
    return "tc1=$tc1 tc2=$tc2"
}

# An inductor of zero is written as 1 fH, which ngspice accepts.
proc operating::henry {value} {
    return [format %.6g [expr {max($value, 1e-15)}]]
}

# A resistor of zero is written as 1 micro-ohm, which ngspice accepts.
proc operating::resistance {ohms} {
    return [format %.6g [expr {max($ohms, 1e-6)}]]
}

proc operating::um {metres} {
    return [format %.6g [expr {$metres * 1e6}]]
}

# One thread for each run, and the kit's compiled models.
proc operating::spiceinit {models} {
    return [join [list \
        "set num_threads=1" \
        "osdi [dict get $models psp]" \
        "osdi [dict get $models nqs]" \
        "osdi [dict get $models r3]" \
        ""] \n]
}

# RUNS
# Writes run.sp and .spiceinit into each folder and runs ngspice there, at
# most jobs at once. Returns folder -> figures, the operating points' own or
# the names given as wanted. Any failed run is an error naming its log, after
# every started run has ended.
proc operating::run {runs models jobs {progress ""} {wanted ""}} {
    variable finished
    variable failures
    variable results
    variable names
    set names $wanted
    set failures {}
    set results [dict create]
    set queue {}
    dict for {folder text} $runs {
        file mkdir $folder
        write [file join $folder run.sp] $text
        write [file join $folder .spiceinit] [spiceinit $models]
        file delete [file join $folder run.log]
        lappend queue $folder
    }
    set total [llength $queue]
    set count 0
    set running 0
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue folder]
            set command [list sh -c {cd "$1" && OMP_NUM_THREADS=1 exec ngspice -b run.sp >run.log 2>&1} sh $folder]
            if {[catch {open |$command r} channel]} {
                lappend failures "$folder: ngspice could not be started ($channel)"
                continue
            }
            fconfigure $channel -blocking 0
            fileevent $channel readable [list operating::ended $channel $folder]
            incr running
        }
        if {$running == 0} {
            break
        }
        vwait operating::finished
        incr running -1
        incr count
        if {$progress ne ""} {
            {*}$progress $count $total $finished
        }
    }
    if {[llength $failures]} {
        error "operating points: [join $failures {; }]"
    }
    return $results
}

proc operating::ended {channel folder} {
    variable failures
    variable results
    variable names
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "ngspice failed in $folder (see [file join $folder run.log]): [lindex [split $message \n] 0]"
    } elseif {[catch {parse [file join $folder run.log] $names} figures]} {
        lappend failures $figures
    } else {
        dict set results $folder $figures
    }
    set operating::finished $folder
}

# The figures printed as 'name = value'. A missing, repeated or garbled
# figure, or any error line of ngspice, is an error.
proc operating::parse {log {wanted ""}} {
    set figures [expr {$wanted eq "" ? $operating::figures : $wanted}]
    if {![file readable $log]} {
        error "operating points: no log $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [string match "*Simulation interrupted*" $line]} {
            error "operating points: ngspice reported '[string trim $line]' in $log"
        }
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} [string trim $line] -> name value] && $name in $figures} {
            if {[dict exists $found $name]} {
                error "operating points: $name is printed twice in $log"
            }
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "operating points: $name = '$value' is no number in $log"
            }
            dict set found $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            error "operating points: $name is missing from $log"
        }
    }
    return $found
}

proc operating::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
