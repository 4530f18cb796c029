* low_pass: series R and shunt C, whose S21 peak at the lowest frequency has no lower -3 dB edge
.subckt lna10g RFIN RFOUT WIDE VDD VSS
rseries rfin rfout 10
cshunt rfout vss 1p
.ends lna10g
