* pad_6db: matched 6 dB resistive T pad (voltage ratio 2, loss 4) at the circuit temperature
.subckt lna10g RFIN RFOUT WIDE VDD VSS
rinput rfin mid {50/3}
rshunt mid vss {200/3}
routput mid rfout {50/3}
.ends lna10g
