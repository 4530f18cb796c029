* spiral_3t: test cell of the spiral leaf, w = 5 um, s = 2.1 um, d = 90 um, 3 turns
.subckt spiral_3t LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=90u nr_r=3 lead=58.95u
.ends spiral_3t
