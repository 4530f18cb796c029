* spiral_wide: test cell of the spiral leaf, w = 8 um, s = 5 um, d = 100 um, 2 turns (written by cells/spirals.tcl)
.subckt spiral_wide LA LB VSS
XL1 LA LB VSS inductor2 w=8u s=5u d=100u nr_r=2 lead_a=20u lead_b=41u ls=7.51986e-10 rdc=1.22387 rskin=2.79417 lskin=4.89176e-11 cp=5.19395e-15 cps=5.33625e-15 ca=3.37393e-14 cb=3.50179e-14 csa=2.08745e-15 csb=2.16655e-15 rsa=15655.7 rsb=15084 cga=6.12e-16 cgb=6.12e-16
.ends spiral_wide
