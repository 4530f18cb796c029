* spiral_2t: test cell of the spiral leaf, w = 5 um, s = 2.1 um, d = 80 um, 2 turns (written by cells/spirals.tcl)
.subckt spiral_2t LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=80u nr_r=2 lead_a=20u lead_b=31.85u ls=6.37593e-10 rdc=1.50258 rskin=5261.13 lskin=1.67467e-09 cp=5.98369e-15 cps=3.5382e-15 ca=2.24414e-14 cb=2.30188e-14 csa=1.56388e-15 csb=1.60412e-15 rsa=19981.5 rsb=19480.3 cga=4.735e-16 cgb=4.735e-16
.ends spiral_2t
