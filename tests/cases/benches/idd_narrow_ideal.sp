* idd_narrow_ideal: the tank stand-in drawing the most current in narrow mode with the ideal supply
.subckt lna10g RFIN RFOUT WIDE VDD VSS
vthrough rfin rfout 0
rshunt rfout vss 100
ltank rfout vss 53.05165p
ctank rfout vss 4.774648p
bwide rfout vss i = 0.02 * v(rfout) * v(wide) / 1.2
rbias vdd vss 240
bnarrow vdd vss i = 1m * (1.2 - v(wide)) / 1.2
.ends lna10g
