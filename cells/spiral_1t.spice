* spiral_1t: test cell of the spiral leaf, w = 5 um, s = 2.1 um, d = 90 um, 1 turns
.subckt spiral_1t LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=90u nr_r=1 lead=44.75u
.ends spiral_1t
