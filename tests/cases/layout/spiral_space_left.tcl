proc spiral_space_left {} {
    set coil [spiral w 5 s 2.1 d 50.62 turns 3 lead 20]
    load $coil
    box 5um 40um 5.2um 50um
    paint metal7
    load spiral_space_left
    leaf::place $coil 0 0
}
