* spiral_ls: test cell of the spiral leaf, w = 5 um, s = 2.1 um, d = 75 um, 1 turns (written by cells/spirals.tcl)
.subckt spiral_ls LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=75u nr_r=1 lead_a=40u lead_b=44.75u ls=1.92547e-10 rdc=0.798237 rskin=18.6788 lskin=5.94563e-11 cp=7.1361e-16 cps=2.28369e-15 ca=1.43043e-14 cb=1.47805e-14 csa=1.36675e-15 csb=1.41225e-15 rsa=22378.3 rsb=21657.2 cga=4.22e-16 cgb=4.22e-16
.ends spiral_ls
