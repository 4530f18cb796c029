* spiral_pair: two spirals side by side, for the own extraction's tests (written by cells/spirals.tcl)
.subckt spiral_pair LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=50.62u nr_r=3 lead_a=20u lead_b=38.95u ls=8.242e-10 rdc=1.75838 rskin=147.831 lskin=3.5292e-10 cp=5.23336e-15 cps=4.37089e-15 ca=2.45719e-14 cb=2.53494e-14 csa=1.55933e-15 csb=1.60867e-15 rsa=20039.9 rsb=19425.2 cga=4.735e-16 cgb=4.735e-16
XL2 net1 net2 VSS inductor2 w=5u s=2.1u d=80u nr_r=2 lead_a=20u lead_b=31.85u ls=6.37593e-10 rdc=1.50258 rskin=5261.13 lskin=1.67467e-09 cp=5.98369e-15 cps=3.5382e-15 ca=2.24414e-14 cb=2.30188e-14 csa=1.56388e-15 csb=1.60412e-15 rsa=19981.5 rsb=19480.3 cga=4.735e-16 cgb=4.735e-16
.ends spiral_pair
