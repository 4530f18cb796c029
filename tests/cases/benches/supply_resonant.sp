* supply_resonant: series R and LC from RFIN, a shunt load at RFOUT with a notch at 10 GHz, and a 50 ohm shunt returned to VDD through a capacitor that series-resonates with 1 nH at 10 GHz
.subckt lna10g RFIN RFOUT WIDE VDD VSS
rseries rfin a 20
lseries a b 4.774648n
cseries b rfout 53.05165f
rshunt rfout vss 100
bwide rfout vss i = 0.02 * v(rfout) * v(wide) / 1.2
* Rnotch loads RFOUT everywhere except near 10 GHz, where the tank opens, so
* the least K and B1 fall where the supply inductance matters.
rnotch rfout notch 20
lnotch notch vss 79.56951p
cnotch notch vss 3.182781p
rsupplied rfout mid 50
csupplied mid vdd 0.2533030p
.ends lna10g
