.subckt nmos_array D G S VSS
XM1 D G S VSS sg13_lv_nmos w=16u l=0.13u ng=8
.ends nmos_array
