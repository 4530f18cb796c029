# Figures of a signoff run of a block, row by row, with the worst point of
# each row against its limit and the loss of the supply impedance.

namespace eval report {
    variable usage "usage: fortank report \[RUN\] \[--limits FILE\] \[--config FILE\]"
    variable columns {row where value unit netlist}
    variable number {^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$}
}

# RUN FOLDER
# A run folder of signoff holds spec/values.csv, a copied run may hold
# values.csv beside report.json, and RUN may name the values.csv itself.
# Returns {values report}.
proc report::files {run} {
    if {[file isdirectory $run]} {
        set candidates {}
        foreach path [list [file join $run spec values.csv] [file join $run values.csv]] {
            if {[file exists $path]} {
                lappend candidates $path
            }
        }
        if {[llength $candidates] == 0} {
            error "report: $run holds neither spec/values.csv nor values.csv"
        }
        if {[llength $candidates] > 1} {
            error "report: $run holds both spec/values.csv and values.csv, so name the one to read"
        }
        set values [lindex $candidates 0]
        set report [file join $run report.json]
    } elseif {[file exists $run]} {
        set values $run
        set folder [file dirname $values]
        set report [file join $folder report.json]
        if {![file exists $report] && [file tail $folder] eq "spec"} {
            set report [file join [file dirname $folder] report.json]
        }
    } else {
        error "report: no run folder or values file $run"
    }
    foreach path [list $values $report] {
        if {![file readable $path]} {
            error "report: cannot read $path"
        }
    }
    return [list $values $report]
}

proc report::read_file {path} {
    if {![file readable $path]} {
        error "report: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ROWS OF THE SPECIFICATION
# The locked limits and the configuration's own rows, each name -> dict of
# figure, sense, limit and group. Rows of one group are swept over the same
# points, so each must have a value wherever another has one.
proc report::definitions {limits config} {
    set definitions [dict create]
    foreach path [list $limits $config] {
        set sweeps [dict create]
        set tables [limits::tables $path]
        if {[dict exists $tables spec]} {
            foreach spec [dict get $tables spec] {
                foreach key {name figure} {
                    if {![dict exists $spec $key]} {
                        error "report: a \[\[spec\]\] row of $path has no $key"
                    }
                }
                if {[dict exists $sweeps [dict get $spec name]]} {
                    error "report: $path defines row [dict get $spec name] twice"
                }
                dict set sweeps [dict get $spec name] $spec
            }
        }
        dict for {name row} [limits::rows $path] {
            lassign $row figure low high
            if {[dict exists $definitions $name]} {
                error "report: row $name is defined in both $limits and $config"
            }
            if {$low ne "" && $high ne ""} {
                error "report: row $name of $path has both a min and a max, and the report takes one sense"
            }
            if {$low eq "" && $high eq ""} {
                error "report: row $name of $path has no min or max"
            }
            set spec [dict get $sweeps $name]
            if {[dict exists $spec statistic]} {
                error "report: row $name of $path is judged on its [dict get $spec statistic], which the report does not compute"
            }
            set group [list [lindex [split $figure .] 0]]
            foreach key {at corners samples} {
                lappend group [expr {[dict exists $spec $key] ? [dict get $spec $key] : ""}]
            }
            dict set definitions $name [dict create figure $figure \
                sense [expr {$low ne "" ? "min" : "max"}] \
                limit [expr {$low ne "" ? $low : $high}] group $group]
        }
    }
    return $definitions
}

# VALUES
# A point as signoff names it in the where column, with every number in one
# form, because signoff writes 27 or 27.0 depending on the run.
proc report::point {where} {
    set words {}
    foreach word [split [string trim $where]] {
        if {$word eq ""} {
            continue
        }
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            lappend words $key=[plain $value]
        } else {
            lappend words [plain $word]
        }
    }
    return [join $words]
}

proc report::plain {word} {
    variable number
    if {[regexp $number $word]} {
        return [format %.12g [expr {double($word)}]]
    }
    return $word
}

# The fields of one CSV line, with the quoting that Python's csv module writes.
proc report::fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line $index+1] eq "\""} {
                    append field "\""
                    incr index
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            if {$field ne ""} {
                error "a quote inside an unquoted field"
            }
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "an unterminated quote"
    }
    lappend fields $field
    return $fields
}

# Returns a dict: netlists (in the order of the file), units (row -> unit)
# and values (netlist -> row -> point -> value, in the order of the file).
proc report::values {text {source values.csv}} {
    variable columns
    variable number
    set lines [split $text \n]
    set header [fields [string trimright [lindex $lines 0] \r]]
    if {[string trim [join $header ""]] eq ""} {
        error "report: $source has no header"
    }
    foreach column $columns {
        set at [lsearch -exact $header $column]
        if {$at < 0} {
            error "report: $source has no column '$column'"
        }
        if {[lsearch -exact -start [expr {$at + 1}] $header $column] >= 0} {
            error "report: $source has the column '$column' twice"
        }
        set index($column) $at
    }

    set netlists {}
    set units [dict create]
    set values [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {fields $line} found]} {
            error "report: $source, line $line_number: $found"
        }
        if {[llength $found] != [llength $header]} {
            error "report: $source, line $line_number has [llength $found] fields where the header has [llength $header]"
        }
        foreach column $columns {
            set $column [string trim [lindex $found $index($column)]]
        }
        foreach column {row where netlist} {
            if {[set $column] eq ""} {
                error "report: $source, line $line_number has no $column"
            }
        }
        set point [point $where]
        if {$value eq ""} {
            error "report: $source, line $line_number: row $row has no value at $point"
        }
        if {![regexp $number $value]} {
            error "report: $source, line $line_number: row $row at $point reads '$value', which is not a number"
        }
        if {[dict exists $units $row] && [dict get $units $row] ne $unit} {
            error "report: $source, line $line_number: row $row is in '$unit' here and in '[dict get $units $row]' above"
        }
        dict set units $row $unit
        if {[dict exists $values $netlist $row $point]} {
            error "report: $source, line $line_number: row $row has a second value at $point ($netlist)"
        }
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
        dict set values $netlist $row $point $value
    }
    return [dict create netlists $netlists units $units values $values]
}

# Every row of the values must be a row of the specification, and a row of a
# group must have a value at every point that another row of its group has
# on the same netlist.
proc report::complete {definitions data} {
    set values [dict get $data values]
    foreach netlist [dict get $data netlists] {
        dict for {row points} [dict get $values $netlist] {
            if {![dict exists $definitions $row]} {
                error "report: the values hold row $row, which neither the limits nor the configuration defines"
            }
        }
        set owners [dict create]
        dict for {row points} [dict get $values $netlist] {
            set group [dict get $definitions $row group]
            foreach point [dict keys $points] {
                if {![dict exists $owners $group $point]} {
                    dict set owners $group $point $row
                }
            }
        }
        dict for {row points} [dict get $values $netlist] {
            set group [dict get $definitions $row group]
            dict for {point owner} [dict get $owners $group] {
                if {![dict exists $points $point]} {
                    error "report: row $row has no value at $point ($netlist), where row $owner has one"
                }
            }
        }
    }
}

# The netlists of the values, or "-" for a run without any, so that every
# row is still printed as not measured.
proc report::netlists {data} {
    set netlists [dict get $data netlists]
    if {[llength $netlists] == 0} {
        return -
    }
    return $netlists
}

# The points of a row on a netlist in the order of the file, or {}.
proc report::points {data netlist row} {
    if {![dict exists $data values $netlist $row]} {
        return {}
    }
    return [dict keys [dict get $data values $netlist $row]]
}

# FIGURES
# One dict for each row and netlist, in the order of the specification:
# row netlist count, and for a measured row point value ties sense limit
# margin unit. The margin is in the row's unit, positive inside the limit.
proc report::figures {definitions data} {
    complete $definitions $data
    set figures {}
    foreach netlist [netlists $data] {
        dict for {row definition} $definitions {
            set points [points $data $netlist $row]
            set figure [dict create row $row netlist $netlist count [llength $points]]
            if {[llength $points]} {
                set sense [dict get $definition sense]
                set limit [dict get $definition limit]
                lassign [worst::pick [dict get $data values $netlist $row] $points $sense] point value ties
                set margin [expr {($sense eq "min" ? $value - $limit : $limit - $value) + 0.0}]
                dict set figure point $point
                dict set figure value $value
                dict set figure ties $ties
                dict set figure sense $sense
                dict set figure limit $limit
                dict set figure margin $margin
                dict set figure unit [dict get $data units $row]
            }
            lappend figures $figure
        }
    }
    return $figures
}

# SUPPLY LOSS
# A row ROW with a row ROW_ideal is the worse of the two supplies, and its
# loss is how much worse the supplied figure is than the ideal one at the
# same point (ideal minus supplied for a min row, supplied minus ideal for a
# max row). One dict for each such row and netlist: row ideal netlist, then
# either missing (the row of the two without values) or point at_worst
# largest largest_point ties unit.
proc report::losses {definitions data} {
    set losses {}
    foreach netlist [netlists $data] {
        dict for {row definition} $definitions {
            set ideal ${row}_ideal
            if {![dict exists $definitions $ideal]} {
                continue
            }
            set sense [dict get $definition sense]
            if {[dict get $definitions $ideal sense] ne $sense} {
                error "report: row $ideal has a [dict get $definitions $ideal sense] where row $row has a $sense"
            }
            set loss [dict create row $row ideal $ideal netlist $netlist]
            set points [points $data $netlist $row]
            foreach name [list $row $ideal] {
                if {![dict exists $loss missing] && [llength [points $data $netlist $name]] == 0} {
                    dict set loss missing $name
                }
            }
            if {[dict exists $loss missing]} {
                lappend losses $loss
                continue
            }
            set supplied [dict get $data values $netlist $row]
            set reference [dict get $data values $netlist $ideal]
            set each [dict create]
            foreach point $points {
                if {![dict exists $reference $point]} {
                    error "report: row $ideal has no value at $point ($netlist), where row $row has one"
                }
                set difference [expr {[dict get $reference $point] - [dict get $supplied $point]}]
                dict set each $point [expr {($sense eq "min" ? $difference : -$difference) + 0.0}]
            }
            set worst [lindex [worst::pick $supplied $points $sense] 0]
            lassign [worst::pick $each $points max] largest_point largest ties
            dict set loss point $worst
            dict set loss at_worst [dict get $each $worst]
            dict set loss largest $largest
            dict set loss largest_point $largest_point
            dict set loss ties $ties
            dict set loss unit [dict get $data units $row]
            lappend losses $loss
        }
    }
    return $losses
}

# REPORT.JSON
# A JSON reader for report.json: objects become dicts, arrays lists, true
# and false 1 and 0, null an empty string.
proc report::json {text} {
    set position 0
    set value [json_value $text position]
    json_space $text position
    if {$position < [string length $text]} {
        error "text after the end at offset $position"
    }
    return $value
}

proc report::json_space {text positionName} {
    upvar $positionName position
    regexp -start $position {\A[ \t\r\n]*} $text space
    incr position [string length $space]
}

proc report::json_value {text positionName} {
    upvar $positionName position
    json_space $text position
    switch -- [string index $text $position] {
        "\{" {
            incr position
            set object [dict create]
            json_space $text position
            if {[string index $text $position] eq "\}"} {
                incr position
                return $object
            }
            while 1 {
                json_space $text position
                if {[string index $text $position] ne "\""} {
                    error "an object key must be a string at offset $position"
                }
                set key [json_value $text position]
                json_space $text position
                if {[string index $text $position] ne ":"} {
                    error "':' expected at offset $position"
                }
                incr position
                dict set object $key [json_value $text position]
                json_space $text position
                set char [string index $text $position]
                incr position
                if {$char eq "\}"} {
                    return $object
                }
                if {$char ne ","} {
                    error "',' or '\}' expected at offset [expr {$position - 1}]"
                }
            }
        }
        "\[" {
            incr position
            set items {}
            json_space $text position
            if {[string index $text $position] eq "\]"} {
                incr position
                return $items
            }
            while 1 {
                lappend items [json_value $text position]
                json_space $text position
                set char [string index $text $position]
                incr position
                if {$char eq "\]"} {
                    return $items
                }
                if {$char ne ","} {
                    error "',' or '\]' expected at offset [expr {$position - 1}]"
                }
            }
        }
        "\"" {
            if {![regexp -start $position {\A"((?:[^"\\\x00-\x1f]|\\(?:["\\/bfnrt]|u[0-9a-fA-F]{4}))*)"} \
                    $text match content]} {
                error "a bad string at offset $position"
            }
            incr position [string length $match]
            return [subst -nocommands -novariables [string map {\\\\ \\\\ \\/ /} $content]]
        }
        default {
            if {[regexp -start $position {\A-?(0|[1-9]\d*)(\.\d+)?([eE][+-]?\d+)?} $text match]
                    && $match ne ""} {
                incr position [string length $match]
                return $match
            }
            foreach {word value} {true 1 false 0 null ""} {
                if {[string range $text $position [expr {$position + [string length $word] - 1}]] eq $word} {
                    incr position [string length $word]
                    return $value
                }
            }
            error "no value at offset $position"
        }
    }
}

# The spec check of a run, which holds the reasons for rows not measured.
proc report::spec_check {text source} {
    if {[catch {json $text} run]} {
        error "report: $source is not JSON: $run"
    }
    if {![dict exists $run checks spec]} {
        error "report: $source has no spec check"
    }
    return [dict create name [expr {[dict exists $run name] ? [dict get $run name] : ""}] \
        spec [dict get $run checks spec]]
}

# The reason that the run gives for a row without values: a stretch row's
# note, else the text of the row's item on that netlist, else of the row.
proc report::reason {spec row netlist} {
    if {[dict exists $spec notes]} {
        foreach note [dict get $spec notes] {
            if {[string first "stretch row $row, not measured: " $note] == 0} {
                return [string range $note [string length "stretch row $row, not measured: "] end]
            }
        }
    }
    if {[dict exists $spec items]} {
        foreach name [list $row/$netlist $row] {
            foreach item [dict get $spec items] {
                if {[dict exists $item name] && [dict get $item name] eq $name && [dict exists $item text]} {
                    return [dict get $item text]
                }
            }
        }
    }
    return "the run gives no reason"
}

# PRINTING
# Cells padded to the widest of each column, numbers to the right. The last
# cell of a line is never padded, so a long one does not widen its column.
proc report::table {lines} {
    variable number
    set widths {}
    foreach line $lines {
        set column 0
        foreach cell [lrange $line 0 end-1] {
            if {$column >= [llength $widths]} {
                lappend widths 0
            }
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set text ""
    foreach line $lines {
        set out "  "
        set column 0
        foreach cell [lrange $line 0 end-1] {
            set width [lindex $widths $column]
            if {[regexp $number [string trimleft $cell +]]} {
                append out [format "%*s  " $width $cell]
            } else {
                append out [format "%-*s  " $width $cell]
            }
            incr column
        }
        append out [lindex $line end]
        append text [string trimright $out] \n
    }
    return $text
}

# Up to three tied points are named, and a longer tie is counted.
proc report::at {point ties} {
    set count [llength $ties]
    if {$count > 3} {
        return "$point (tied with $count other points)"
    }
    if {$count} {
        return "$point (tied with [join $ties {, }])"
    }
    return $point
}

proc report::text {run figures losses spec} {
    set name [dict get $spec name]
    set text "run $run[expr {$name ne "" ? " of $name" : ""}]\n\n"
    set lines [list {row netlist worst unit limit margin points "worst point"}]
    foreach figure $figures {
        set row [dict get $figure row]
        set netlist [dict get $figure netlist]
        if {[dict get $figure count] == 0} {
            set reason [reason [dict get $spec spec] $row $netlist]
            lappend lines [list $row $netlist "not measured ($reason)"]
            continue
        }
        lappend lines [list $row $netlist [format %.5g [dict get $figure value]] \
            [dict get $figure unit] "[dict get $figure sense] [dict get $figure limit]" \
            [format %+.5g [dict get $figure margin]] [dict get $figure count] \
            [at [dict get $figure point] [dict get $figure ties]]]
    }
    append text [table $lines]

    if {[llength $losses]} {
        append text "\nsupply loss, the ideal supply against the supplied one at the same point\n\n"
        set lines [list {row netlist "at worst" unit "worst point" largest unit "at"}]
        foreach loss $losses {
            set row [dict get $loss row]
            set netlist [dict get $loss netlist]
            if {[dict exists $loss missing]} {
                lappend lines [list $row $netlist "not measured ([dict get $loss missing] has no values)"]
                continue
            }
            set unit [dict get $loss unit]
            lappend lines [list $row $netlist [format %.4g [dict get $loss at_worst]] $unit \
                [dict get $loss point] [format %.4g [dict get $loss largest]] $unit \
                [at [dict get $loss largest_point] [dict get $loss ties]]]
        }
        append text [table $lines]
    }
    return $text
}

# COMMAND
proc report::main {root args} {
    variable usage
    set run [file join $root build signoff lna10g]
    set options [dict create --limits [file join $root signoff lna10g.limits.toml] \
        --config [file join $root signoff lna10g.toml]]
    if {[llength $args] % 2 == 1} {
        if {[string match --* [lindex $args 0]]} {
            error $usage
        }
        set run [lindex $args 0]
        set args [lrange $args 1 end]
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error $usage
        }
        dict set options $key $value
    }
    lassign [files $run] values_path report_path
    set definitions [definitions [dict get $options --limits] [dict get $options --config]]
    set data [values [read_file $values_path] $values_path]
    set spec [spec_check [read_file $report_path] $report_path]
    return [text $run [figures $definitions $data] [losses $definitions $data] $spec]
}
