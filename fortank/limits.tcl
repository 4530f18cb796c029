# Corners and corner points of a signoff limits file.
#
# Only the part of TOML that a limits or signoff configuration file uses is
# read: [[table]] and [table] headers, key = value with strings, numbers,
# booleans, arrays and inline tables, and comments. Any other line is
# refused, so a file that this reader does not understand stops the sizing
# instead of losing a corner.

namespace eval limits {}

# TOML READER

proc limits::tables {path} {
    if {![file readable $path]} {
        error "limits: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [parse $text $path]
}

# Returns a dict of table name -> list of tables (each a dict), plus the
# top-level keys under the name "". A [table] is a list of one.
proc limits::parse {text {source limits}} {
    set tables [dict create "" [list [dict create]]]
    set single {}
    set current ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set body [string trim [strip_comment $line]]
        if {$body eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z_][A-Za-z0-9_]*)\s*\]\]$} $body -> name]} {
            if {$name in $single} {
                error "$source: line $number repeats the table $name as an array"
            }
            dict lappend tables $name [dict create]
            set current $name
            continue
        }
        if {[regexp {^\[\s*([A-Za-z_][A-Za-z0-9_]*)\s*\]$} $body -> name]} {
            if {[dict exists $tables $name]} {
                error "$source: line $number defines the table $name twice"
            }
            dict set tables $name [list [dict create]]
            lappend single $name
            set current $name
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $body -> key value]} {
            error "$source: line $number is not understood: $line"
        }
        if {[catch {value $value} parsed]} {
            error "$source: line $number: $parsed"
        }
        set list [dict get $tables $current]
        set table [lindex $list end]
        if {[dict exists $table $key]} {
            error "$source: line $number sets $key twice"
        }
        dict set table $key $parsed
        lset list end $table
        dict set tables $current $list
    }
    return $tables
}

proc limits::strip_comment {line} {
    set quoted 0
    set index 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    return $line
}

# One value; the whole text must be used.
proc limits::value {text} {
    set position 0
    set result [scan_value $text position]
    if {[string trim [string range $text $position end]] ne ""} {
        error "unexpected text after the value: $text"
    }
    return $result
}

proc limits::skip_space {text positionName} {
    upvar $positionName position
    while {$position < [string length $text] && [string is space [string index $text $position]]} {
        incr position
    }
}

proc limits::scan_value {text positionName} {
    upvar $positionName position
    skip_space $text position
    set rest [string range $text $position end]
    switch -- [string index $rest 0] {
        "\"" {
            if {![regexp {^"([^"\\]*)"} $rest match content]} {
                error "unterminated string: $rest"
            }
            incr position [string length $match]
            return $content
        }
        "\[" {
            incr position
            set items {}
            skip_space $text position
            if {[string index $text $position] eq "\]"} {
                incr position
                return $items
            }
            while 1 {
                lappend items [scan_value $text position]
                skip_space $text position
                set char [string index $text $position]
                incr position
                if {$char eq "\]"} {
                    return $items
                }
                if {$char ne ","} {
                    error "an array needs ',' or '\]': $text"
                }
            }
        }
        "\{" {
            incr position
            set table [dict create]
            skip_space $text position
            if {[string index $text $position] eq "\}"} {
                incr position
                return $table
            }
            while 1 {
                skip_space $text position
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=} [string range $text $position end] match key]} {
                    error "an inline table needs key = value: $text"
                }
                incr position [string length $match]
                dict set table $key [scan_value $text position]
                skip_space $text position
                set char [string index $text $position]
                incr position
                if {$char eq "\}"} {
                    return $table
                }
                if {$char ne ","} {
                    error "an inline table needs ',' or '\}': $text"
                }
            }
        }
        default {
            if {[regexp {^(true|false)\M} $rest match]} {
                incr position [string length $match]
                return [expr {$match eq "true"}]
            }
            if {[regexp {^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?} $rest match]} {
                incr position [string length $match]
                return $match
            }
            error "not a value: $rest"
        }
    }
}

# CORNER POINTS
# Each corner of the file at every temperature and supply that its binding
# rows name in 'at', in the file's order: corner, then temperature, then
# supply. Each point is a dict: name process temp vdd res cap.
proc limits::points {path} {
    set tables [tables $path]
    if {![dict exists $tables corner] || [llength [dict get $tables corner]] == 0} {
        error "limits: $path names no corner"
    }
    set temps {}
    set supplies {}
    if {[dict exists $tables spec]} {
        foreach spec [dict get $tables spec] {
            if {[dict exists $spec stretch] && [dict get $spec stretch]} {
                continue
            }
            if {![dict exists $spec at]} {
                continue
            }
            set at [dict get $spec at]
            foreach key [dict keys $at] {
                if {$key ni {temp vdd}} {
                    error "limits: $path sweeps '$key', which the operating points do not cover"
                }
            }
            if {[dict exists $at temp]} {
                foreach temp [dict get $at temp] {
                    if {$temp ni $temps} {
                        lappend temps $temp
                    }
                }
            }
            if {[dict exists $at vdd]} {
                foreach vdd [dict get $at vdd] {
                    if {$vdd ni $supplies} {
                        lappend supplies $vdd
                    }
                }
            }
        }
    }

    set points {}
    foreach corner [dict get $tables corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "limits: a corner of $path has no $key"
            }
        }
        set name [dict get $corner name]
        set process [dict get $corner process]
        if {$process ni {tt ss ff sf fs}} {
            error "limits: corner $name has an unknown process '$process'"
        }
        foreach key {res cap} {
            set $key [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typ"}]
            if {[set $key] ni {typ wcs bcs}} {
                error "limits: corner $name has an unknown $key corner '[set $key]'"
            }
        }
        set corner_temps [expr {[llength $temps] ? $temps : [list [dict get $corner temp]]}]
        set corner_supplies [expr {[llength $supplies] ? $supplies : [list [dict get $corner vdd]]}]
        foreach temp $corner_temps {
            foreach vdd $corner_supplies {
                lappend points [dict create name [point_name $name $temp $vdd] corner $name \
                    process $process temp $temp vdd $vdd res $res cap $cap]
            }
        }
    }
    return $points
}

proc limits::point_name {corner temp vdd} {
    return "$corner/${temp}C/${vdd}V"
}

# The corner of the file itself at its own temperature and supply, which is
# where the block is sized.
proc limits::nominal {path {name tt}} {
    set tables [tables $path]
    foreach corner [dict get $tables corner] {
        if {[dict get $corner name] eq $name} {
            set temp [dict get $corner temp]
            set vdd [dict get $corner vdd]
            set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
            set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
            return [dict create name [point_name $name $temp $vdd] corner $name \
                process [dict get $corner process] temp $temp vdd $vdd res $res cap $cap]
        }
    }
    error "limits: $path has no corner named $name"
}

# Binding and stretch rows with their sense: name -> {figure min max}.
proc limits::rows {path} {
    set tables [tables $path]
    set rows [dict create]
    if {[dict exists $tables spec]} {
        foreach spec [dict get $tables spec] {
            set low [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
            set high [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
            dict set rows [dict get $spec name] [list [dict get $spec figure] $low $high]
        }
    }
    return $rows
}
