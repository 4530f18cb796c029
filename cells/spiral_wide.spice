* spiral_wide: test cell of the spiral leaf, w = 8 um, s = 5 um, d = 100 um, 2 turns
.subckt spiral_wide LA LB VSS
XL1 LA LB VSS inductor2 w=8u s=5u d=100u nr_r=2 lead=61u
.ends spiral_wide
