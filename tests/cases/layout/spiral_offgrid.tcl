proc spiral_offgrid {} {
    set coil [spiral w 5.002 s 2.1 d 80 turns 2 lead 20]
    leaf::place $coil 0 0
}
