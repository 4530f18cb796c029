* spiral_pair: two spirals side by side, for the own extraction's tests
.subckt spiral_pair LA LB VSS
XL1 LA LB VSS inductor2 w=5u s=2.1u d=50.62u nr_r=3 lead=58.95u
XL2 net1 net2 VSS inductor2 w=5u s=2.1u d=80u nr_r=2 lead=51.85u
.ends spiral_pair
