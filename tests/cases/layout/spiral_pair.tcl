proc spiral_pair {} {
    set first [spiral w 5 s 2.1 d 50.62 turns 3 lead 20]
    set second [spiral w 5 s 2.1 d 80 turns 2 lead 20]
    leaf::place $first 0 0
    leaf::place $second 130 0
    leaf::label_ports $first 0 0
    box -30um -21um -26um -17um
    paint psd
    box -29um -20um -27um -18um
    paint psc
    box -29.2um -20.2um -26.8um -17.8um
    paint metal1
    leaf::port VSS metal1 -29 -20 -27 -18
}
