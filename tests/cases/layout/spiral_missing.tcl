proc spiral_missing {} {
    set coil [spiral w 5 s 2.1 d 80 turns 2]
    leaf::place $coil 0 0
}
