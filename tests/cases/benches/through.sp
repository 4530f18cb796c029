* through: RFIN tied to RFOUT, for the noise bench's 0 dB reading
.subckt lna10g RFIN RFOUT WIDE VDD VSS
vthrough rfin rfout 0
.ends lna10g
