* idd_wide_supplied: the tank stand-in drawing the most current in wide mode through the supply resistance
.subckt lna10g RFIN RFOUT WIDE VDD VSS
vthrough rfin rfout 0
rshunt rfout vss 100
ltank rfout vss 53.05165p
ctank rfout vss 4.774648p
bwide rfout vss i = 0.02 * v(rfout) * v(wide) / 1.2
* The current rises as VDD falls, so the 0.2 ohm in the supply raises it.
bload vdd vss i = (4m + 1m * v(wide)) * (2.4 - v(vdd)) / 1.2
.ends lna10g
