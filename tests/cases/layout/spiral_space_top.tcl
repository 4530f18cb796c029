proc spiral_space_top {} {
    set coil [spiral w 5 s 2.1 d 50.62 turns 3 lead 20]
    load $coil
    box 40um 83.82um 45um 84.02um
    paint metal7
    load spiral_space_top
    leaf::place $coil 0 0
}
