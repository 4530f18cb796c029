# Run by Magic in batch: CELL names a test cell or block under layout/cells/
# (or in CELL_FILE), GDS names the file to write.
set root [file dirname [file dirname [file normalize [info script]]]]
set status [catch {
    drc off
    foreach file [lsort [glob $root/layout/leaf/*.tcl]] {
        source $file
    }
    set cell $env(CELL)
    set gds $env(GDS)
    file delete -force $gds
    if {[info exists env(CELL_FILE)]} {
        source $env(CELL_FILE)
    } else {
        source $root/layout/cells/$cell.tcl
    }
    load $cell -silent
    $cell
    load $cell -silent
    select top cell
    file mkdir [file dirname $gds]
    gds write $gds.part
    file rename -force $gds.part $gds
} message]

# Magic leaves a script on an uncaught error with status 0, so stop here
# with the error and without a GDS.
if {$status} {
    puts stderr "layout: $message"
    puts stderr $::errorInfo
    catch {file delete -force $env(GDS) $env(GDS).part}
    exit 1
}
quit -noprompt
