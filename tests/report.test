package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require fortank
set cases [file join $root tests cases report]
set fixtures [file join $root tests fixtures report]
set small [list --limits [file join $cases small.limits.toml] --config [file join $cases small.toml]]

# Runs bin/fortank and returns {exit-code output}.
proc fortank {args} {
    global root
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

# The printed line of one row, with its runs of spaces made single.
proc line {output row} {
    foreach line [split $output \n] {
        set words [regsub -all {\s+} [string trim $line] " "]
        if {[lindex [split $words] 0] eq $row} {
            return $words
        }
    }
    return "no line for $row"
}

# Figures and losses of an inline values table on the small rows, where gain
# has a min of 8 dB and refl a max of -10 dB.
proc small_report {text} {
    global cases
    set definitions [report::definitions [file join $cases small.limits.toml] [file join $cases small.toml]]
    set data [report::values "row,where,value,unit,netlist\n$text"]
    list [report::figures $definitions $data] [report::losses $definitions $data]
}

proc figure {figures row key} {
    foreach figure $figures {
        if {[dict get $figure row] eq $row} {
            return [dict get $figure $key]
        }
    }
    error "no figure for $row"
}

# LIMITS READER ON A SIGNOFF CONFIGURATION
test limits-2.1 {a configuration with a \[spice\] table gives its own rows} -body {
    set tables [limits::tables [file join $cases small.toml]]
    list [dict get [lindex [dict get $tables spice] 0] include] [limits::rows [file join $cases small.toml]]
} -result {models/inductor2.lib {gain_ideal {sp.gain_ideal_db 8 {}} refl_ideal {sp.refl_ideal_db {} -10}}}

test limits-2.2 {a table defined twice fails} -body {
    limits::tables [file join $cases table_twice.toml]
} -returnCodes error -match glob -result "*line 4 defines the table spice twice"

test limits-2.3 {a table repeated as an array fails} -body {
    limits::tables [file join $cases table_as_array.toml]
} -returnCodes error -match glob -result "*line 4 repeats the table spice as an array"

test report-0.1 {a row defined twice fails} -body {
    report::definitions [file join $cases small.limits.toml] [file join $cases row_twice.toml]
} -returnCodes error -match glob -result "report: *row_twice.toml defines row gain_ideal twice"

test report-0.2 {a row defined in the limits and the configuration fails} -body {
    report::definitions [file join $cases small.limits.toml] [file join $cases small.limits.toml]
} -returnCodes error -match glob -result "report: row gain is defined in both *"

# POINTS
test report-1.1 {27 and 27.0 name the same point} -body {
    list [report::point "tt temp=27.0 vdd=1.20"] [report::point "tt  temp=27 vdd=1.2 sample 7"]
} -result {{tt temp=27 vdd=1.2} {tt temp=27 vdd=1.2 sample 7}}

# SUPPLY LOSS AND MARGIN BY HAND
# gain (min 8): 9.00, 8.40, 10.00 dB against ideal 9.70, 8.90, 10.05 dB.
# Worst ss at 8.40 dB, margin 8.40 - 8 = +0.40 dB, loss there 8.90 - 8.40 =
# 0.50 dB, largest loss 9.70 - 9.00 = 0.70 dB at tt.
# refl (max -10): -12.0, -11.0, -10.5 dB against ideal -12.5, -11.2, -10.6 dB.
# Worst ff at -10.5 dB, margin -10 - (-10.5) = +0.5 dB, loss there
# -10.5 - (-10.6) = 0.1 dB, largest loss -12.0 - (-12.5) = 0.5 dB at tt.
# The ideal rows are written with temp=27.0, the others with temp=27.
test report-2.1 {margins and supply loss of the small case by hand} -body {
    lassign [fortank report [file join $cases small.csv] {*}$small] code output
    set loss [lindex [regexp -inline {supply loss.*} $output] 0]
    list $code [line $output gain] [line $output refl] [line $loss gain] [line $loss refl]
} -result [list 0 \
    {gain schematic 8.4 dB min 8 +0.4 3 ss temp=125 vdd=1.08} \
    {refl schematic -10.5 dB max -10 +0.5 3 ff temp=-40 vdd=1.32} \
    {gain schematic 0.5 dB ss temp=125 vdd=1.08 0.7 dB tt temp=27 vdd=1.2} \
    {refl schematic 0.1 dB ff temp=-40 vdd=1.32 0.5 dB tt temp=27 vdd=1.2}]

test report-2.2 {supply loss of the small case as numbers} -body {
    lassign [small_report [join {
        "gain,a,9.00,dB,x" "gain,b,8.40,dB,x" "gain,c,10.00,dB,x"
        "gain_ideal,a,9.70,dB,x" "gain_ideal,b,8.90,dB,x" "gain_ideal,c,10.05,dB,x"
    } \n]] figures losses
    set loss [lindex $losses 0]
    list [dict get $loss point] [format %.6f [dict get $loss at_worst]] \
        [dict get $loss largest_point] [format %.6f [dict get $loss largest]]
} -result {b 0.500000 a 0.700000}

# WORST POINT OF A ROW
test report-3.1 {min row, least value second} -body {
    lassign [small_report "gain,a,9.1,dB,x\ngain,b,8.6,dB,x"] figures
    list [figure $figures gain point] [figure $figures gain value]
} -result {b 8.6}

test report-3.2 {min row, least value first} -body {
    lassign [small_report "gain,a,8.6,dB,x\ngain,b,9.1,dB,x"] figures
    list [figure $figures gain point] [figure $figures gain value]
} -result {a 8.6}

test report-3.3 {max row, greatest value second} -body {
    lassign [small_report "refl,a,-12.0,dB,x\nrefl,b,-10.4,dB,x"] figures
    list [figure $figures refl point] [figure $figures refl value]
} -result {b -10.4}

test report-3.4 {max row, greatest value first} -body {
    lassign [small_report "refl,a,-10.4,dB,x\nrefl,b,-12.0,dB,x"] figures
    list [figure $figures refl point] [figure $figures refl value]
} -result {a -10.4}

test report-3.5 {a tie names the first point and lists the other} -body {
    lassign [small_report "gain,a,9.1,dB,x\ngain,b,8.6,dB,x\ngain,c,8.60,dB,x"] figures
    list [figure $figures gain point] [figure $figures gain ties]
} -result {b c}

test report-3.5a {three tied points are named and four are counted} -body {
    list [report::at a {b c d}] [report::at a {b c d e}]
} -result {{a (tied with b, c, d)} {a (tied with 4 other points)}}

test report-3.6 {mismatch samples name their worst sample} -body {
    lassign [small_report "refl,tt sample 1,-11.0,dB,x\nrefl,tt sample 2,-10.2,dB,x\nrefl,tt sample 3,-10.9,dB,x"] figures
    list [figure $figures refl point] [figure $figures refl count]
} -result {{tt sample 2} 3}

# JUST PAST EACH LIMIT
foreach {case text expected} {
    1 "gain,a,7.99,dB,x" {gain x 7.99 dB min 8 -0.01 1 a}
    2 "gain,a,8.01,dB,x" {gain x 8.01 dB min 8 +0.01 1 a}
    3 "refl,a,-9.99,dB,x" {refl x -9.99 dB max -10 -0.01 1 a}
    4 "refl,a,-10.01,dB,x" {refl x -10.01 dB max -10 +0.01 1 a}
} {
    test report-4.$case "margin printed with its sign: $text" -body {
        lassign [small_report $text] figures losses
        line [report::text run $figures $losses {name "" spec {}}] [lindex [split $text ,] 0]
    } -result $expected
}

# BAD INPUT
# Each must exit non-zero with a clear message and print no figures.
foreach {case file message} {
    1 missing_point.csv {report: row gain has no value at ss temp=125 vdd=1.08 (schematic), where row refl has one}
    2 garbled.csv {report: *garbled.csv, line 3: row gain at ss temp=125 vdd=1.08 reads '8.4O', which is not a number}
    3 absent.csv {report: no run folder or values file *absent.csv}
    4 no_column.csv {report: *no_column.csv has no column 'netlist'}
    5 unknown_row.csv {report: the values hold row reflection, which neither the limits nor the configuration defines}
    6 no_report {report: cannot read *no_report/report.json}
    7 garbled_json {report: *garbled_json/report.json is not JSON: *}
} {
    test report-5.$case "$file fails" -body {
        lassign [fortank report [file join $cases $file] {*}$small] code output
        return "$code: $output"
    } -match glob -result "1: $message"
}

test report-5.8 {a value missing from the ideal row alone fails} -body {
    small_report "gain,a,9.1,dB,x\ngain,b,8.6,dB,x\ngain_ideal,a,9.2,dB,x"
} -returnCodes error -result {report: row gain_ideal has no value at b (x), where row gain has one}

test report-5.9 {an empty value fails} -body {
    small_report "gain,a,9.1,dB,x\ngain,b,,dB,x"
} -returnCodes error -match glob -result {*line 3: row gain has no value at b}

test report-5.10 {a line with a field too many fails} -body {
    small_report "gain,a,9.1,dB,x,y"
} -returnCodes error -match glob -result {*line 2 has 6 fields where the header has 5}

test report-5.11 {a second value at one point fails} -body {
    small_report "gain,tt temp=27 vdd=1.2,9.1,dB,x\ngain,tt temp=27.0 vdd=1.2,9.0,dB,x"
} -returnCodes error -match glob -result {*row gain has a second value at tt temp=27 vdd=1.2 (x)}

test report-5.12 {nan is no figure} -body {
    small_report "gain,a,nan,dB,x"
} -returnCodes error -match glob -result {*reads 'nan', which is not a number}

# REPORT.JSON
test report-8.1 {escapes, numbers and words of JSON} -body {
    report::json {{"a": "x\"y\\/z\/\u00e9", "b": [1, -2.5e3, true, false, null], "c": {}}}
} -result [list a "x\"y\\/z/\u00e9" b {1 -2.5e3 1 0 {}} c {}]

test report-8.2 {text after the end fails} -body {
    report::json {{"a": 1} x}
} -returnCodes error -result "text after the end at offset 9"

# ROWS NOT MEASURED
test report-6.1 {a row without values is printed with the run's reason} -body {
    lassign [fortank report [file join $cases unmeasured.csv] {*}$small] code output
    list $code [line $output refl_ideal] [line [lindex [regexp -inline {supply loss.*} $output] 0] refl]
} -result {0 {refl_ideal schematic not measured (the bench prints no refl_ideal_db yet)} {refl schematic not measured (refl_ideal has no values)}}

# THE SAMPLE RUN
# A signoff run of signoff/lna10g.toml on the schematic, read with the
# default limits and configuration. The worst points are those that the
# run's own table names.
test report-7.1 {worst points of the sample run} -body {
    lassign [fortank report $fixtures] code output
    list $code [line $output s21] [line $output bw_ratio] [line $output s11_mismatch] [line $output ip1db]
} -result {0 {s21 schematic 8.7128 dB min 8 +0.71283 27 ss temp=125 vdd=1.08} {bw_ratio schematic 1.2479 min 1.25 -0.0021287 27 ff temp=125 vdd=1.08} {s11_mismatch schematic -8.7194 dB max -10 -1.2806 30 tt sample 16} {ip1db schematic not measured (there is no [[bench]] named p1db yet)}}

# The raw values: s21 8.7128264256 and s21_ideal 8.7516443313 dB at ss
# temp=125 vdd=1.08, so the loss at the worst point is 0.0388179 dB. At ff
# temp=-40 vdd=1.32, 14.333755831 - 14.184479325 = 0.1492765 dB, the largest
# of the 27 points.
test report-7.2 {supply loss of s21 in the sample run by hand} -body {
    lassign [fortank report $fixtures] code output
    line [lindex [regexp -inline {supply loss.*} $output] 0] s21
} -result {s21 schematic 0.03882 dB ss temp=125 vdd=1.08 0.1493 dB ff temp=-40 vdd=1.32}

test report-7.3 {the values file may be named itself} -body {
    lassign [fortank report [file join $fixtures values.csv]] code output
    list $code [line $output nf]
} -result {0 {nf schematic 3.0654 dB max 4.5 +1.4346 27 ss temp=125 vdd=1.08}}

cleanupTests
