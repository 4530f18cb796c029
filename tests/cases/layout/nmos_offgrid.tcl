proc nmos_offgrid {} {
    set finger [nmos_finger w 2.0025 l 0.13]
    leaf::place $finger 0 0
}
