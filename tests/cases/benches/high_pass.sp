* high_pass: a series capacitor, whose S21 peak at the highest frequency has no upper -3 dB edge
.subckt lna10g RFIN RFOUT WIDE VDD VSS
cseries rfin rfout 0.5p
.ends lna10g
