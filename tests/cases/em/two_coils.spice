* two_coils: two inductor2 instances, which the model comparison must refuse
.subckt two_coils LA LB VSS
XL1 LA mid VSS inductor2 w=5u s=2.1u d=80u nr_r=2 lead=20u
XL2 mid LB VSS inductor2 w=5u s=2.1u d=80u nr_r=2 lead=20u
.ends two_coils
