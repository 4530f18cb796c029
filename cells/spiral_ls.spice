* spiral_ls: test cell of the spiral leaf, w = 5 um, s = 2.1 um, d = 75 um, 1 turns
.subckt spiral_ls LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=75u nr_r=1 lead=84.75u
.ends spiral_ls
