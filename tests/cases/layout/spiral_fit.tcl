proc spiral_fit {} {
    set coil [spiral w 5 s 2.1 d 50.62 turns 3 lead 20]
    leaf::place $coil 0 0
}
