.subckt pmos_array D G S VDD
XM1 D G S VDD sg13_lv_pmos w=8u l=0.13u ng=4
.ends pmos_array
