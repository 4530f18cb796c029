.subckt lna10g RFIN RFOUT WIDE VDD VSS
rin RFIN VSS 50
rout RFOUT VSS 50
.ends lna10g
