* spiral_ls: test cell of the spiral leaf, w = 5 um, s = 2.1 um, d = 75 um, 1 turns (written by cells/spirals.tcl)
.subckt spiral_ls LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=75u nr_r=1 lead_a=40u lead_b=44.75u ls=1.94833e-10 rdc=0.798237 rskin=2.3188 lskin=2.47263e-11 cp=7.1361e-16 cps=1.65719e-15 ca=1.36992e-14 cb=1.53856e-14 csa=1.71375e-15 csb=1.71375e-15 rsa=30741.1 rsb=30741.1
.ends spiral_ls
