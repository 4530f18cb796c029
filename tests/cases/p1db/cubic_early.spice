.subckt lna10g RFIN RFOUT WIDE VDD VSS
rin RFIN VSS 50
bcore core VSS v = 4 * v(RFIN, VSS) - 900 * v(RFIN, VSS) * v(RFIN, VSS) * v(RFIN, VSS)
rout core RFOUT 50
.ends lna10g
