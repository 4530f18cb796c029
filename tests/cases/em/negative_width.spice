* negative_width: an inductor2 instance with a negative width, which the model refuses
.subckt negative_width LA LB VSS
XL1 LA LB VSS inductor2 w=-5u s=2.1u d=80u nr_r=2 lead=20u
.ends negative_width
