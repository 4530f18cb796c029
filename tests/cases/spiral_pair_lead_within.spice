* spiral_pair with the LA lead of XL2 at 20.19 um, 0.95 % over the drawn 20 um
.subckt spiral_pair LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=50.62u nr_r=3 lead_a=20u lead_b=38.95u ls=8.31966e-10 rs=5.18722 cp=5.23336e-15 cps=3.28605e-15 ca=2.36309e-14 cb=2.62903e-14 csa=1.87975e-15 csb=1.87975e-15 rsa=28026.3 rsb=28026.3
XL2 net1 net2 VSS inductor2 w=5u s=2.1u d=80u nr_r=2 lead_a=20.19u lead_b=31.85u ls=6.38263e-10 rs=3.60619 cp=5.98369e-15 cps=2.63166e-15 ca=2.17661e-14 cb=2.36942e-14 csa=2.57551e-15 csb=2.57551e-15 rsa=20455.1 rsb=20455.1
.ends spiral_pair
