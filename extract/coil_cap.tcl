# Run by Magic in batch. Extracts each spiral cell named in COILS alone from
# GDS, so that its own metal capacitance to substrate can be split between
# its terminals.
set status [catch {
    drc off
    if {[info exists env(EXTRACT_STYLE)]} {
        extract style $env(EXTRACT_STYLE)
    }
    gds read $env(GDS)
    cd $env(OUT)
    foreach coil $env(COILS) {
        load $coil
        extract all
        ext2spice hierarchy off
        ext2spice cthresh 0
        ext2spice format ngspice
        ext2spice -o $coil.coil.spice
    }
} message]

if {$status} {
    puts stderr "coil_cap: $message"
    exit 1
}
quit -noprompt
