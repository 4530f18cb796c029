proc spiral_width_left {} {
    set coil [spiral w 5 s 2.1 d 50.62 turns 3 lead 20]
    load $coil
    box 0um 40um 0.2um 50um
    erase metal7
    load spiral_width_left
    leaf::place $coil 0 0
}
