* spiral_1t: test cell of the spiral leaf, w = 5 um, s = 2.1 um, d = 90 um, 1 turns (written by cells/spirals.tcl)
.subckt spiral_1t LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=90u nr_r=1 lead_a=20u lead_b=24.75u ls=2.17748e-10 rdc=0.791607 rskin=2.29954 lskin=2.45209e-11 cp=3.9706e-16 cps=1.42546e-15 ca=1.40806e-14 cb=1.52774e-14 csa=2.37208e-15 csb=2.37208e-15 rsa=22209.4 rsb=22209.4
.ends spiral_1t
