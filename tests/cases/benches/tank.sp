* tank: parallel RLC across a through line, loaded Q 6 at 10 GHz, with a 20 mS load switched in by WIDE
.subckt lna10g RFIN RFOUT WIDE VDD VSS
vthrough rfin rfout 0
rshunt rfout vss 100
ltank rfout vss 53.05165p
ctank rfout vss 4.774648p
* An ngspice sw element stayed open in the sp analysis with WIDE high, so the
* wide-mode conductance is a B source scaled by V(WIDE) / VDD.
bwide rfout vss i = 0.02 * v(rfout) * v(wide) / 1.2
.ends lna10g
