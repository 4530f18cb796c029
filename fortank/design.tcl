# Design files: a Tcl file of settings, one command each, read in a safe
# interpreter so that it can set values and do nothing else.

namespace eval design {
    # name, kind (text, number, path or list of numbers), and what it sets
    variable settings {
        name            text    "cell name of the block"
        kit             text    "process kit under PDK_ROOT"
        limits          path    "locked limits file with the corners"
        centre          number  "centre frequency (Hz)"
        band            numbers "lower and upper edge of the band (Hz)"
        source          number  "source resistance (ohm)"
        load            number  "load resistance (ohm)"
        inductor_q      number  "stated Q of the spirals, the first guess before synthesis"
        current         number  "drain current of the input device at the sizing point (A)"
        bandwidth_ratio number  "wide over narrow bandwidth aimed at before extraction"
        finger          number  "finger width of every transistor (m)"
        length          number  "gate length of every transistor (m)"
        input_fingers   number  "fingers of the input device M1"
        cascode_fingers number  "fingers of the cascode M2"
        mirror_fingers  number  "fingers of the bias device Mb"
        switch_fingers  number  "fingers of the PMOS switch M3"
        rbias           number  "bias feed resistor into the gate of M1 (ohm)"
        ccoup           number  "input coupling capacitor (F)"
        ltank           number  "tank inductance at the centre (H)"
        cblock          number  "Cm1, the DC block between the drain and the output L-section (F); a T output network sizes Cm1 itself"
        lead            number  "straight lead of every spiral (m)"
        cbypass         number  "supply bypass capacitance (F)"
        rbypass         number  "damping resistor in series with the supply bypass (ohm)"
        rcascode        number  "feed resistor of the cascode gate (ohm)"
        ccascode        number  "bypass capacitance of the cascode gate (F)"
        rswitch         number  "feed resistor from WIDE into the gate of M3 (ohm)"
    }

    # Settings with a default where the design file leaves them out
    variable optional {
        reference       text    "bias reference of M1: resistor (Rref into Mb) or beta (beta multiplier into Mb)"
        switch_wiring   number  "wire resistance of M3's narrow-mode path as drawn, from Ltank's lead to Ctank's lower plate less M3's channel (ohm)"
    }
    variable defaults {reference resistor switch_wiring 0}

    # Values that `fortank refine` finds and writes into the design file. Where
    # one is set it replaces what the equations give.
    variable refined {
        lgate           number  "effective gate inductance Lg at the centre (H)"
        lsource         number  "effective source inductance Ls at the centre (H)"
        ctank           number  "tank capacitance Ctank (F)"
        rtank           number  "tank resistor Rtank (ohm)"
    }
}

proc design::from_file {path root} {
    variable settings
    if {![file readable $path]} {
        error "design: cannot read $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set child [interp create -safe]
    set values [dict create]
    foreach {key kind about} $settings {
        interp alias $child $key {} design::setting $key $kind
    }
    variable refined
    variable optional
    foreach {key kind about} [concat $optional $refined] {
        interp alias $child $key {} design::setting $key $kind
    }
    variable collected [dict create]
    set status [catch {$child eval $text} message options]
    interp delete $child
    if {$status} {
        set line [expr {[dict exists $options -errorline] ? [dict get $options -errorline] : "?"}]
        error "design: $path, line $line: $message"
    }
    variable defaults
    set values [dict merge $defaults $collected]
    if {[dict get $values reference] ni {resistor beta}} {
        error "design: $path: reference must be resistor or beta, not [dict get $values reference]"
    }
    foreach {key kind about} $settings {
        if {![dict exists $values $key]} {
            error "design: $path does not set $key ($about)"
        }
    }
    set band [dict get $values band]
    if {[llength $band] != 2 || [lindex $band 0] >= [lindex $band 1]} {
        error "design: $path: band must be a lower and an upper frequency"
    }
    set centre [dict get $values centre]
    if {$centre <= [lindex $band 0] || $centre >= [lindex $band 1]} {
        error "design: $path: the centre $centre Hz is not inside the band"
    }
    dict set values root $root
    set limits [file join $root [dict get $values limits]]
    if {![file readable $limits]} {
        error "design: $path names limits [dict get $values limits], which cannot be read"
    }
    dict set values limits $limits
    return $values
}

proc design::setting {key kind args} {
    variable collected
    if {[dict exists $collected $key]} {
        error "$key is set twice"
    }
    switch -- $kind {
        text - path {
            if {[llength $args] != 1 || ![regexp {^[A-Za-z0-9_./+-]+$} [lindex $args 0]]} {
                error "$key needs one word, got '$args'"
            }
        }
        number {
            if {[llength $args] != 1 || ![positive [lindex $args 0]]} {
                error "$key needs one positive number, got '$args'"
            }
        }
        numbers {
            if {[llength $args] == 0} {
                error "$key needs numbers"
            }
            foreach value $args {
                if {![positive $value]} {
                    error "$key needs positive numbers, got '$value'"
                }
            }
        }
    }
    if {$kind eq "numbers"} {
        dict set collected $key $args
    } else {
        dict set collected $key [lindex $args 0]
    }
    return
}

proc design::positive {value} {
    return [expr {[regexp {^[+]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$} $value] && $value > 0}]
}

# KIT
# The model files that the operating points and the netlist use, each of
# which must exist.
proc design::models {design} {
    global env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set kit [dict get $design kit]
    set folder [file join $pdk_root $kit libs.tech ngspice]
    if {![file isdirectory [file join $pdk_root $kit]]} {
        error "design: kit '$kit' is not installed under $pdk_root"
    }
    set files [dict create]
    foreach {key name} {
        mos models/cornerMOSlv.lib
        res models/cornerRES.lib
        cap models/cornerCAP.lib
        psp osdi/psp103.osdi
        nqs osdi/psp103_nqs.osdi
        r3 osdi/r3_cmc.osdi
    } {
        set path [file join $folder $name]
        if {![file readable $path]} {
            error "design: missing model file $path"
        }
        dict set files $key $path
    }
    set inductor [file join [dict get $design root] models inductor2.lib]
    if {![file readable $inductor]} {
        error "design: missing model file $inductor"
    }
    dict set files inductor $inductor
    return $files
}

# REFINED VALUES
# Writes values into a design file: a setting that the file has is given its
# new value where it stands, any other goes under the refined heading at the
# end, which names the command.
proc design::write_refined {path values command} {
    set handle [open $path]
    set lines [split [string trimright [::read $handle] \n] \n]
    close $handle
    set heading "# REFINED"
    set at [lsearch -exact $lines $heading]
    if {$at >= 0} {
        set lines [lrange $lines 0 [expr {$at - 1}]]
        set lines [lrange $lines 0 [expr {[llength $lines] - 1 - ([lindex $lines end] eq "")}]]
    }
    set appended {}
    dict for {key value} $values {
        set text [format %.6g $value]
        set found 0
        for {set index 0} {$index < [llength $lines]} {incr index} {
            if {[regexp "^${key}\\s" [lindex $lines $index]]} {
                lset lines $index "$key $text"
                set found 1
            }
        }
        if {!$found} {
            lappend appended "$key $text"
        }
    }
    if {[llength $appended]} {
        lappend lines "" $heading "# Written by `$command`." {*}$appended
    }
    set handle [open $path.partial w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $path.partial $path
}
