proc spiral_1t {} {
    set coil [spiral w 5 s 2.1 d 90 turns 1 lead 20]
    leaf::place $coil 0 0
    leaf::label_ports $coil 0 0
    box -30um -21um -26um -17um
    paint psd
    box -29um -20um -27um -18um
    paint psc
    box -29.2um -20.2um -26.8um -17.8um
    paint metal1
    leaf::port VSS metal1 -29 -20 -27 -18
}
