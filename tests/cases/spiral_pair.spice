* spiral_pair: two spirals side by side, for the own extraction's tests (written by cells/spirals.tcl)
.subckt spiral_pair LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=50.62u nr_r=3 lead_a=20u lead_b=38.95u ls=8.31966e-10 rdc=1.75838 rskin=955.885 lskin=9.12803e-10 cp=5.23336e-15 cps=3.28605e-15 ca=2.36309e-14 cb=2.62903e-14 csa=1.87975e-15 csb=1.87975e-15 rsa=28026.3 rsb=28026.3
XL2 net1 net2 VSS inductor2 w=5u s=2.1u d=80u nr_r=2 lead_a=20u lead_b=31.85u ls=6.38263e-10 rdc=1.50258 rskin=586.44 lskin=5.60009e-10 cp=5.98369e-15 cps=2.63166e-15 ca=2.17661e-14 cb=2.36942e-14 csa=2.57551e-15 csb=2.57551e-15 rsa=20455.1 rsb=20455.1
.ends spiral_pair
