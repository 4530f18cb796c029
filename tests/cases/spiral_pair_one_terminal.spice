* spiral_pair as our extraction would write it with both halves of L2's metal capacitance on one terminal
.subckt spiral_pair LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=50.62u nr_r=3 lead_a=20u lead_b=38.95u cpar=0
CL1a LA VSS 3.6e-14
CL1b LB VSS 3.6e-14
XL2 a_130_n20# a_144_n20# VSS inductor2 w=5u s=2.1u d=80u nr_r=2 lead_a=20u lead_b=31.85u cpar=0
CL2a a_130_n20# VSS 2.28e-14
CL2b a_130_n20# VSS 2.28e-14
.ends spiral_pair
