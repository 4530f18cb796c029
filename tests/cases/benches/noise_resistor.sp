* noise_resistor: a noisy 50 ohm shunt returned to VDD, which the supply inductance isolates
.subckt lna10g RFIN RFOUT WIDE VDD VSS
vthrough rfin rfout 0
rnoisy rfin vdd 50
.ends lna10g
