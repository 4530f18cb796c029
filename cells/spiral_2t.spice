* spiral_2t: test cell of the spiral leaf, w = 5 um, s = 2.1 um, d = 80 um, 2 turns
.subckt spiral_2t LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=80u nr_r=2 lead=51.85u
.ends spiral_2t
