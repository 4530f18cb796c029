# Spirals that are solved by `make em` but are not signed-off test cells:
# each class at more diameters, so that the spiral model is held to the
# field solve over the span that the synthesis may draw. Each is drawn by the
# spiral leaf proc with 40 um leads, as the block's own coils are. Sourced by
# layout/build.tcl (CELL_FILE) to draw one of them and by cells/spirals.tcl
# to write their schematics into em/coils.spice.
#
# name, w, s, d, turns and the leaf's lead (um)
set em_coils {
    em_1t_60    5 2.1  60 1 40
    em_1t_200   5 2.1 200 1 40
    em_2t_60    5 2.1  60 2 40
    em_2t_150   5 2.1 150 2 40
    em_3t_60    5 2.1  60 3 40
    em_3t_120   5 2.1 120 3 40
    em_wide_85  8 5    85 2 40
    em_wide_150 8 5   150 2 40
    em_wide_200 8 5   200 2 40
}

foreach {name w s d turns lead} $em_coils {
    proc $name {} [list apply {{w s d turns lead} {
        set coil [spiral w $w s $s d $d turns $turns lead $lead]
        leaf::place $coil 0 0
        leaf::label_ports $coil 0 0
    }} $w $s $d $turns $lead]
}
