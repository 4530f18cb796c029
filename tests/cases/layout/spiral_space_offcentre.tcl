proc spiral_space_offcentre {} {
    set coil [spiral w 5 s 2.1 d 50.62 turns 3 lead 20]
    load $coil
    box 30um 83.82um 35um 84.02um
    paint metal7
    load spiral_space_offcentre
    leaf::place $coil 0 0
}
