LNA10G start-up of the beta reference: operating points of its opened loop and the supply current after a start from the dead state
xdut rfin rfout wide vdd_in 0 lna10g

* SUPPLY
* DC analyses see VDD, and the transient ramps it from 0 in 1 us through
* 1 nH and 0.2 ohm.
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
lsupply supply feed 1n
rsupply feed vdd_in 0.2

* MODE AND TERMINATIONS
vwide wide 0 dc 0
rport1 rfin 0 50
rport2 rfout 0 50

* LOOP OPENED
* In DC analyses a switch ties the reference's NMOS gate line to vforce.
* Its current is what the loop would put into that line at each voltage, so
* each sign change over the sweep is an operating point. The switch is open
* in the transient.
vloop loop 0 dc 1 pwl(0 0 2u 0)
vforce force 0 dc 0
sloop force xdut.ngate loop 0 testswitch

* DEAD STATE
* During the ramp a switch ties the PMOS gate line to the supply, which
* holds every mirror off, and releases it at 1 us. A plain ramp starts with
* that line at VSS and the mirror on, so it cannot show whether the start-up
* devices work.
vhold hold 0 dc 0 pwl(0 1 1u 1 1.01u 0)
shold vdd_in xdut.pgate hold 0 testswitch
.model testswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set wr_vecnames
set wr_singlescale
set numdgt = 10

* SWEEP
* 400 steps from VSS to VDD
op
let top = v(supply)
let step = top / 400
dc vforce 0 $&top $&step
let iloop = i(vforce)
wrdata startup_sweep.dat iloop

* RAMP
tran 5n 2u uic
let idd = -i(vsupply)
wrdata startup_ramp.dat idd
.endc

.end
