* cmim_array
.subckt cmim_array TOP BOT
XC1 TOP BOT cap_cmim w=10u l=10u
XC2 TOP BOT cap_cmim w=10u l=10u
XC3 TOP BOT cap_cmim w=10u l=10u
XC4 TOP BOT cap_cmim w=10u l=10u
.ends cmim_array
