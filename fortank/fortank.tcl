package require Tcl 8.6
package provide fortank 0.1

namespace eval fortank {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable here [file dirname [file normalize [info script]]]
}

foreach part {spiral synthesis floorplan limits design operating paper worst size netlist report refine} {
    source [file join $fortank::here $part.tcl]
}

# TABLE COLUMNS
# name, heading, scale, format, sense of the worst (min: least is worst,
# max: greatest is worst). Device figures come from the operating points,
# re_zin and f_tank from the equations at each point.
namespace eval fortank {
    variable columns {
        id1     "Id1 mA"      1e3   %.3f max
        idd     "Idd mA"      1e3   %.3f max
        gm1     "gm1 mS"      1e3   %.2f min
        gm2     "gm2 mS"      1e3   %.2f min
        cgs1    "Cgs1 fF"     1e15  %.1f max
        cgd1    "Cgd1 fF"     1e15  %.1f max
        cin     "Cin fF"      1e15  %.1f max
        cdrain2 "Cd2 fF"      1e15  %.1f max
        cnode2  "Cnode2 fF"   1e15  %.1f max
        vds1    "Vds1 V"      1     %.3f min
        ron3    "Ron3 ohm"    1     %.2f max
        coff3   "Coff3 fF"    1e15  %.0f max
        re_zin  "ReZin ohm"   1     %.1f min
        f_tank  "ftank GHz"   1e-9  %.3f min
    }
}

# OPTIONS
# A design file followed by --key value pairs among the defaults given.
# Returns the path and the options.
proc fortank::arguments {arguments defaults usage} {
    if {[llength $arguments] < 1 || [llength $arguments] % 2 != 1} {
        error $usage
    }
    set options $defaults
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $options $key]} {
            error $usage
        }
        dict set options $key $value
    }
    return [list [lindex $arguments 0] $options]
}

proc fortank::jobs {options} {
    set jobs [dict get $options --jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "fortank: --jobs needs a whole count of one or more, got '$jobs'"
    }
    return $jobs
}

# SIZE
proc fortank::size {args} {
    variable root
    set usage "usage: fortank size DESIGN \[--jobs N\] \[--out NETLIST\] \[--build FOLDER\]"
    lassign [arguments $args [dict create --jobs 2 --out "" --build ""] $usage] path options
    # A failed run leaves no netlist or parameters that could pass for its
    # own. The default paths follow the design's name, so a design file that
    # cannot be read clears the files of the name the file bears.
    set name [file rootname [file tail $path]]
    set out [dict get $options --out]
    if {$out eq ""} {
        set out [file join $root netlist $name.spice]
    }
    set build [dict get $options --build]
    if {$build eq ""} {
        set build [file join $root build $name]
    }
    set params [file join $build params.tcl]
    set coupling [netlist::coupling_path $out]
    file delete $out $coupling $params

    set jobs [jobs $options]
    set design [design::from_file $path $root]
    if {[dict get $design name] ne $name} {
        error "fortank: $path names the block [dict get $design name], not $name"
    }
    set command "fortank size [relative $path]"
    set sizes [run $design $build $jobs]
    file mkdir [file dirname $out] $build
    write_atomic $out [netlist::text $command $design $sizes [file tail $coupling]]
    write_atomic $coupling [netlist::coupling $command $design $sizes]
    write_atomic $params [netlist::params $command $design $sizes]
    set estimate [file join $build $name.estimate.spice]
    write_atomic $estimate [netlist::text $command $design $sizes [file tail $coupling] 1]
    puts "wrote [relative $out], [relative $coupling], [relative $params] and [relative $estimate]"
    return [dict create design $design sizes $sizes netlist $out coupling $coupling estimate $estimate]
}

# REFINE
# Step 5 of the flow, outside CI: sizes the block, moves Ctank, the match
# and the bandwidth switch by the sp bench at the corner points, writes the
# values it keeps into the design file and sizes the block again from it.
proc fortank::refine {args} {
    variable root
    set usage "usage: fortank refine DESIGN \[--jobs N\] \[--out NETLIST\] \[--build FOLDER\] \[--fixed ccoup\] \[--passes N\] \[--on schematic|estimate\]"
    lassign [arguments $args [dict create --jobs 2 --out "" --build "" --fixed "" --passes $refine::passes \
        --on schematic] $usage] path options
    set jobs [jobs $options]
    set passes [dict get $options --passes]
    if {![string is integer -strict $passes] || $passes < 1 || $passes > $refine::passes} {
        error "fortank: --passes needs a whole count from 1 to $refine::passes, got '$passes'"
    }
    set fixed [dict get $options --fixed]
    if {$fixed ni {"" ccoup}} {
        error "fortank: --fixed takes ccoup, got '$fixed'"
    }
    set on [dict get $options --on]
    if {$on ni {schematic estimate}} {
        error "fortank: --on takes schematic or estimate, got '$on'"
    }
    set name [file rootname [file tail $path]]
    set build [dict get $options --build]
    if {$build eq ""} {
        set build [file join $root build $name]
    }
    set started [clock seconds]
    set design [design::from_file $path $root]
    set sizes [run $design $build $jobs]

    set folder [file join $build refine]
    file delete -force $folder
    file mkdir $folder
    set points [dict create]
    foreach point [limits::points [dict get $design limits]] {
        dict set points [dict get $point name] $point
    }
    set state [dict create design $design sizes $sizes models [design::models $design] points $points \
        folder $folder jobs $jobs coils {} trial 0 fixed $fixed on $on]
    set refine::count 0
    set values [refine::values $state]
    set record {}
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set coupling [file join $folder coupling_$pass.spice]
        write_atomic $coupling [netlist::coupling "fortank refine" [dict get $state design] [dict get $state sizes]]
        dict set state coupling $coupling
        puts ""
        puts "refinement pass $pass of $passes"
        foreach loop {centre match ratio} {
            lassign [refine::$loop state $values] values steps held
            lappend record [list $pass $loop $steps $held]
            if {!$held} {
                puts "miss: the $loop loop of pass $pass did not reach its target in its fixed steps"
            }
        }
        # FLOORPLAN
        lassign [refine::variant state $values] design_now sizes_now
        set spirals [dict create]
        foreach part {lg ls ltank lm} {
            dict set spirals $part [dict get $sizes_now parts $part]
        }
        dict set sizes_now floorplan [floorplan::plan $design_now [dict get $sizes_now parts] $spirals]
        dict set state design $design_now
        dict set state sizes $sizes_now
    }

    # DESIGN FILE
    design::write_refined $path $values "fortank refine [relative $path]"
    puts ""
    puts "wrote the refined values into [relative $path]"
    set written [size $path --jobs $jobs {*}[expr {[dict get $options --out] eq "" ? {} : [list --out [dict get $options --out]]}] \
        --build $build]

    # TABLE
    set netlists [dict create schematic [dict get $written netlist] estimate [dict get $written estimate]]
    set results [refine::table state $netlists [dict get $written coupling]]
    refine::report $state $results
    puts ""
    puts "loops (pass, loop, steps, target held)"
    foreach entry $record {
        puts "  [join $entry {, }]"
    }
    puts [format "sp and noise runs: %d in %d s on %d jobs" $refine::count [expr {[clock seconds] - $started}] $jobs]
}

proc fortank::run {design build jobs} {
    set models [design::models $design]
    set limits [dict get $design limits]
    set points [limits::points $limits]
    set nominal [limits::nominal $limits]
    set folder [file join $build op]
    file delete -force $folder
    file mkdir $folder

    # The first pass holds M1's gate on the port through Ccoup alone.
    set devices [dict create rsource 0 rsource_skin 0 lsource_skin 0 rdrain 0 rdrain_skin 0 ldrain_skin 0 \
        lsource 0 lgate 0 rgate 0 \
        cgate [dict get $design ccoup] rport [dict get $design source]]
    foreach key {finger length input_fingers cascode_fingers mirror_fingers switch_fingers reference} {
        dict set devices $key [dict get $design $key]
    }
    lassign [size::rppd [dict get $design rbias]] width length
    dict set devices rbias_w [expr {$width * 1e-6}]
    dict set devices rbias_l [expr {$length * 1e-6}]
    dict set devices rref_w 1e-6
    set order {}
    foreach point $points {
        lappend order [dict get $point name]
    }
    if {[dict get $nominal name] ni $order} {
        error "fortank: the sizing point [dict get $nominal name] is not among the corner points"
    }

    # Two passes: the second biases and measures the devices with the
    # spirals that the first pass drew in M1's source and gate and M2's drain.
    for {set pass 1} {$pass <= 2} {incr pass} {
        # BIAS
        puts "pass $pass of 2: sizing the reference resistor at [dict get $nominal name]"
        lassign [size::bias $design $models $nominal $devices $folder] devices

        # OPERATING POINTS
        set runs [dict create]
        set names [dict create]
        foreach point $points {
            set run [file join $folder [string map {/ _} [dict get $point name]]]
            dict set runs $run [operating::deck $point $models $devices [dict get $design centre]]
            dict set names $run [dict get $point name]
        }
        set results [operating::run $runs $models $jobs [list fortank::progress $pass $names]]
        set op [dict create]
        dict for {run figures} $results {
            dict set op [dict get $names $run] $figures
        }
        set here [dict get $op [dict get $nominal name]]

        # EQUATIONS AND SPIRALS
        set match [size::input_match $design $here]
        set tank [size::tank $design $here]
        set on [dict get $here ron3]
        set rtank [dict get $tank rtank]
        set source [dict get $match degeneration model]
        set drain [dict get $tank coil model]
        dict set devices rsource [dict get $source rdc]
        dict set devices rsource_skin [dict get $source rskin]
        dict set devices lsource_skin [dict get $source lskin]
        # The skin branch carries ls - l1 of the series L at the centre.
        dict set devices lsource [expr {[dict get $match degeneration inductance]
            - [dict get $source ls] + [dict get $source l1]}]
        dict set devices lgate [dict get $match gate inductance]
        dict set devices rgate [dict get $match gate resistance]
        dict set devices rdrain [expr {[dict get $drain rdc] + $on * $rtank / ($on + $rtank)}]
        dict set devices rdrain_skin [dict get $drain rskin]
        dict set devices ldrain_skin [dict get $drain lskin]
    }

    set parts [dict create]
    dict set parts rref [list [expr {[dict get $devices rref_w] * 1e6}] [expr {[dict get $devices rref_l] * 1e6}]]
    dict set parts rbias [list [expr {[dict get $devices rbias_w] * 1e6}] [expr {[dict get $devices rbias_l] * 1e6}]]
    dict set parts rcascode [size::rppd [dict get $design rcascode]]
    dict set parts rtank [size::rppd [dict get $tank rtank]]
    dict set parts rswitch [size::rppd [dict get $design rswitch]]
    dict set parts rbypass [size::rppd [dict get $design rbypass]]
    dict set parts ccoup [size::mim [dict get $design ccoup]]
    dict set parts ccascode [size::mim [dict get $design ccascode]]
    dict set parts ctank [size::mim [dict get $tank ctank]]
    dict set parts cm1 [size::mim [dict get $tank cm1]]
    dict set parts cm2 [size::mim [dict get $tank cm2]]
    dict set parts cbypass [size::mim [dict get $design cbypass]]
    dict set parts lg [dict get $match gate]
    dict set parts ls [dict get $match degeneration]
    dict set parts ltank [dict get $tank coil]
    dict set parts lm [dict get $tank match]
    set sizes [dict create parts $parts match $match tank $tank devices $devices \
        ctank_drawn [size::mim_value {*}[dict get $parts ctank]]]

    # FLOORPLAN
    set spirals [dict create]
    foreach part {lg ls ltank lm} {
        dict set spirals $part [dict get $parts $part]
    }
    dict set sizes floorplan [floorplan::plan $design $parts $spirals]

    # ESTIMATES
    foreach point $order {
        set figures [dict get $op $point]
        dict set op $point [dict merge $figures [size::estimates $design $sizes $figures $here]]
    }
    report $design $sizes $op $order [dict get $nominal name]
    dict set sizes op $op
    dict set sizes nominal [dict get $nominal name]
    return $sizes
}

proc fortank::progress {pass names count total run} {
    puts "pass $pass of 2: operating point $count of $total: [dict get $names $run]"
    flush stdout
}

# REPORT
proc fortank::report {design sizes op order nominal} {
    variable columns
    set parts [dict get $sizes parts]
    set match [dict get $sizes match]
    set tank [dict get $sizes tank]
    set here [dict get $op $nominal]

    puts ""
    puts "sizing point $nominal"
    puts [format "  %-34s %8.1f fF" "input capacitance Cgs+(1+gm1/gm2)Cgd" [expr {[dict get $match cin] * 1e15}]]
    puts [format "  %-34s %8.1f ohm" "gm1 Ls / Cin" [dict get $match real]]
    puts [format "  %-34s %8.1f ohm" "series R of Lg and Ls" [dict get $match series]]
    puts [format "  %-34s %8.1f fF" "Ctank" [expr {[dict get $sizes ctank_drawn] * 1e15}]]
    puts [format "  %-34s %8.1f fF" "drain node capacitance of M2" [expr {[dict get $here cnode2] * 1e15}]]
    puts [format "  %-34s %8.2f" "tank Q in narrow mode" [dict get $tank q_narrow]]
    puts [format "  %-34s %8.1f ohm" "tank parallel resistance" [dict get $tank r_parallel]]
    puts [format "  %-34s %8.2f ohm" "Rtank" [dict get $tank rtank]]
    puts [format "  %-34s %8s" "output network" [dict get $tank output]]
    puts [format "  %-34s %8.1f fF" "Cm1" [expr {[dict get $tank cm1] * 1e15}]]
    puts [format "  %-34s %8.1f fF" "Cm2" [expr {[dict get $tank cm2] * 1e15}]]
    puts ""
    puts "spirals at [format %.3g [expr {[dict get $design centre] * 1e-9}]] GHz"
    puts [format "  %-6s %5s %5s %8s %5s %9s %8s %6s" part w s d turns "L nH" "R ohm" Q]
    foreach part {lg ls ltank lm} {
        set spiral [dict get $parts $part]
        puts [format "  %-6s %5s %5s %8.2f %5d %9.4f %8.3f %6.2f" $part [dict get $spiral w] \
            [dict get $spiral s] [dict get $spiral d] [dict get $spiral turns] \
            [expr {[dict get $spiral inductance] * 1e9}] [dict get $spiral resistance] [dict get $spiral q]]
    }

    # FLOORPLAN
    set plan [dict get $sizes floorplan]
    puts ""
    lassign [dict get $plan size] width height
    puts [format "floorplan %.0f x %.0f um, least clear space %.1f um (%s)" $width $height \
        [dict get $plan space] [dict get $plan tightest]]
    puts [format "  %-6s %8s %8s %6s %6s" part "x um" "y um" turn side]
    foreach part {lg ls ltank lm} {
        set placed [dict get $plan parts $part]
        puts [format "  %-6s %8.1f %8.1f %6d %6s" $part [dict get $placed x] [dict get $placed y] \
            [dict get $placed angle] [dict get $placed side]]
    }
    puts [format "  %-14s %8s %9s" pair "M pH" k]
    foreach pair [dict get $plan couplings] {
        lassign $pair first second mutual k
        puts [format "  %-14s %8.3f %+9.5f" "$first-$second" [expr {$mutual * 1e12}] $k]
    }

    # POINTS
    puts ""
    puts "operating points ([llength $order] corner points)"
    set heading [format "  %-16s" point]
    foreach {name title scale format sense} $columns {
        append heading [format " %10s" [lindex $title 0]]
    }
    puts $heading
    set units [format "  %-16s" ""]
    foreach {name title scale format sense} $columns {
        append units [format " %10s" [lindex $title 1]]
    }
    puts $units
    foreach point $order {
        set line [format "  %-16s" $point]
        foreach {name title scale format sense} $columns {
            append line [format " %10s" [format $format [expr {[dict get $op $point $name] * $scale}]]]
        }
        puts $line
    }

    # WORST CORNERS
    puts ""
    puts "worst corner of each quantity"
    foreach {name title scale format sense} $columns {
        set values [dict create]
        foreach point $order {
            dict set values $point [dict get $op $point $name]
        }
        lassign [worst::pick $values $order $sense] point value ties
        set word [expr {$sense eq "min" ? "least" : "greatest"}]
        set line [format "  %-10s %-8s %10s %-5s at %s" [lindex $title 0] $word \
            [format $format [expr {$value * $scale}]] [lindex $title 1] $point]
        if {[llength $ties]} {
            append line " (tied with [join $ties {, }])"
        }
        puts $line
    }
    set values [dict create]
    foreach point $order {
        dict set values $point [dict get $op $point f_tank]
    }
    lassign [worst::pick $values $order max] point value
    puts [format "  %-10s %-8s %10s %-5s at %s" ftank greatest [format %.3f [expr {$value * 1e-9}]] GHz $point]
}

# FILES
proc fortank::relative {path} {
    variable root
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $path
}

proc fortank::write_atomic {path text} {
    set temporary $path.partial
    set handle [open $temporary w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $temporary $path
}

# COMMAND LINE
proc fortank::main {argv} {
    set command [lindex $argv 0]
    switch -- $command {
        size {
            size {*}[lrange $argv 1 end]
        }
        refine {
            refine {*}[lrange $argv 1 end]
        }
        report {
            variable root
            puts -nonewline [::report::main $root {*}[lrange $argv 1 end]]
        }
        help - "" {
            puts "usage: fortank size DESIGN \[--jobs N\] \[--out NETLIST\] \[--build FOLDER\]"
            puts "usage: fortank refine DESIGN \[--jobs N\] \[--out NETLIST\] \[--build FOLDER\] \[--fixed ccoup\] \[--passes N\] \[--on schematic|estimate\]"
            puts $::report::usage
        }
        default {
            error "fortank: unknown command '$command' (try fortank help)"
        }
    }
}
