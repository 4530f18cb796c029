LNA10G kicked at M2's gate, narrow mode, 1 nH and 0.2 ohm in series with VDD
xdut rfin rfout wide vdd_in 0 lna10g

* SUPPLY
vsupply supply 0 {vdd}
lsupply supply feed 1n
rsupply feed vdd_in 0.2

* MODE
vwide wide 0 dc 0

* TERMINATIONS
rport1 rfin 0 50
rport2 rfout 0 50

* KICK
* 1 mA for 15 ps into gate2, about 15 fC, from the operating point.
ikick 0 xdut.gate2 dc 0 pulse(0 1m 20p 5p 5p 10p 1)

.control
set wr_vecnames
set wr_singlescale
set numdgt = 15
tran 0.25p 1.5n 0 0.25p
let vdrain = v(xdut.drain2)
wrdata kick.dat vdrain
.endc

.end
