proc spiral_space_right {} {
    set coil [spiral w 5 s 2.1 d 50.62 turns 3 lead 20]
    load $coil
    box 83.82um 40um 84.02um 50um
    paint metal7
    load spiral_space_right
    leaf::place $coil 0 0
}
