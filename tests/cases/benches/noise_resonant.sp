* noise_resonant: a noisy 50 ohm shunt returned to VDD through a capacitor that series-resonates with 1 nH at 10 GHz
.subckt lna10g RFIN RFOUT WIDE VDD VSS
vthrough rfin rfout 0
rnoisy rfin mid 50
cresonant mid vdd 0.2533030p
.ends lna10g
