proc spiral_width_right {} {
    set coil [spiral w 5 s 2.1 d 50.62 turns 3 lead 20]
    load $coil
    box 88.82um 40um 89.02um 50um
    erase metal7
    load spiral_width_right
    leaf::place $coil 0 0
}
