* spiral_3t: test cell of the spiral leaf, w = 5 um, s = 2.1 um, d = 90 um, 3 turns (written by cells/spirals.tcl)
.subckt spiral_3t LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=90u nr_r=3 lead_a=20u lead_b=38.95u ls=1.54373e-09 rdc=2.61963 rskin=232.143 lskin=5.542e-10 cp=8.27392e-15 cps=6.47668e-15 ca=3.60959e-14 cb=3.64268e-14 csa=1.57677e-15 csb=1.59123e-15 rsa=19818.2 rsb=19638.1 cga=4.735e-16 cgb=4.735e-16
.ends spiral_3t
