* spiral_wide: test cell of the spiral leaf, w = 8 um, s = 5 um, d = 100 um, 2 turns (written by cells/spirals.tcl)
.subckt spiral_wide LA LB VSS
XL1 LA LB VSS inductor2 w=8u s=5u d=100u nr_r=2 lead_a=20u lead_b=41u ls=7.78769e-10 rdc=1.22387 rskin=4.93781 lskin=5.26538e-11 cp=5.19395e-15 cps=3.63043e-15 ca=3.26278e-14 cb=3.61295e-14 csa=4.7828e-15 csb=4.7828e-15 rsa=11015 rsb=11015
.ends spiral_wide
