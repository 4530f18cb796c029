* tank_low: the tank stand-in tuned to 9.8 GHz, so that its worst in-band S11 is at 11 GHz
.subckt lna10g RFIN RFOUT WIDE VDD VSS
vthrough rfin rfout 0
rshunt rfout vss 100
ltank rfout vss 55.23912p
ctank rfout vss 4.774648p
bwide rfout vss i = 0.02 * v(rfout) * v(wide) / 1.2
.ends lna10g
