* spiral_1t: test cell of the spiral leaf, w = 5 um, s = 2.1 um, d = 90 um, 1 turns (written by cells/spirals.tcl)
.subckt spiral_1t LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=90u nr_r=1 lead_a=20u lead_b=24.75u ls=2.1548e-10 rdc=0.791607 rskin=18.5236 lskin=5.89625e-11 cp=3.9706e-16 cps=2.19465e-15 ca=1.46471e-14 cb=1.47109e-14 csa=1.38648e-15 csb=1.39252e-15 rsa=22059.9 rsb=21964.1 cga=4.22e-16 cgb=4.22e-16
.ends spiral_1t
