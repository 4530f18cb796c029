* spiral_3t: test cell of the spiral leaf, w = 5 um, s = 2.1 um, d = 90 um, 3 turns (written by cells/spirals.tcl)
.subckt spiral_3t LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=90u nr_r=3 lead_a=20u lead_b=38.95u ls=1.55592e-09 rdc=2.61963 rskin=1424.07 lskin=1.35989e-09 cp=8.27392e-15 cps=4.2786e-15 ca=3.49317e-14 cb=3.7591e-14 csa=3.91061e-15 csb=3.91061e-15 rsa=13471.7 rsb=13471.7
.ends spiral_3t
