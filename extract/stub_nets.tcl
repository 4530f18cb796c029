# Run by Magic in batch. Extracts the stub layout of TOP (each spiral reduced
# to its lead ends) flat with capacitance (and wire resistance where RC
# is 1), and names the net at each spiral
# terminal listed in PINS (lines of: key layer x y, in um). EXTRACT_STYLE,
# where set, names one of the kit's extraction styles, such as
# ngspice(hrhc) for high resistance and capacitance.
set status [catch {
    drc off
    if {[info exists env(EXTRACT_STYLE)]} {
        extract style $env(EXTRACT_STYLE)
    }
    gds read $env(GDS)
    load $env(TOP)
    flatten $env(TOP)_flat
    load $env(TOP)_flat
    select top cell
    cd $env(OUT)
    extract all
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice format ngspice

    # WIRE RESISTANCE
    # extresist splits each net whose wiring resistance matters into pieces
    # (NET.nK, NET.tK at device terminals) and writes their places to the
    # .res.ext file, where our extraction finds the piece at each spiral lead.
    # RC_NETS, where set, limits it to the nets that it names.
    if {[info exists env(RC)] && $env(RC)} {
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        if {[info exists env(RC_NETS)]} {
            foreach net [split $env(RC_NETS) ,] {
                extresist include $net
            }
        }
        extresist all
        ext2spice extresist on
    }
    ext2spice -o $env(TOP).stub.spice

    set handle [open $env(PINS)]
    set pins [split [string trim [read $handle]] \n]
    close $handle
    set found [open nets.txt w]
    foreach line $pins {
        lassign $line key layer x y
        box [expr {$x - 0.01}]um [expr {$y - 0.01}]um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
        select clear
        select area $layer
        set node [getnode]
        if {$node eq ""} {
            error "no $layer under the spiral terminal $key at ($x, $y)"
        }
        puts $found "$key [lindex $node 0]"
    }
    close $found
} message]

if {$status} {
    puts stderr "stub_nets: $message"
    exit 1
}
quit -noprompt
