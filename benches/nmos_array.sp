nmos_array transconductance and drain capacitance against one kit instance
* Every figure is measured on the test cell and on one sg13_lv_nmos with the
* schematic's w and ng, and a ratio of 1 means that they agree.

.param idrain=0.8m vds=0.6 loop=200 vlow=0.1 vhigh=1.1

* DEVICES
xgm_cell d1 g1 gm_stand
xcell1 d1 g1 0 0 nmos_array
xgm_kit d2 g2 gm_stand
xkit1 d2 g2 0 0 sg13_lv_nmos w=16u l=0.13u ng=8

xoff_cell d3 off_stand
xcell2 d3 0 0 0 nmos_array
xoff_kit d4 off_stand
xkit2 d4 0 0 0 sg13_lv_nmos w=16u l=0.13u ng=8

xbulk_cell d5 g5 s5 bulk_stand volts={vds}
xcell3 d5 g5 s5 0 nmos_array
xbulk_kit d6 g6 s6 bulk_stand volts={vds}
xkit3 d6 g6 s6 0 sg13_lv_nmos w=16u l=0.13u ng=8

xlow_cell d7 g7 s7 bulk_stand volts={vlow}
xcell4 d7 g7 s7 0 nmos_array
xlow_kit d8 g8 s8 bulk_stand volts={vlow}
xkit4 d8 g8 s8 0 sg13_lv_nmos w=16u l=0.13u ng=8
xhigh_cell d9 g9 s9 bulk_stand volts={vhigh}
xcell5 d9 g9 s9 0 nmos_array
xhigh_kit d10 g10 s10 bulk_stand volts={vhigh}
xkit5 d10 g10 s10 0 sg13_lv_nmos w=16u l=0.13u ng=8

* GM AT A FIXED DRAIN CURRENT
* The current source sets the drain current and a slow loop moves the gate
* until the drain sits at vds. At the probe frequency the large R and C cut
* the loop and cshort grounds the drain, so the drain current is gm times the
* gate signal.
.subckt gm_stand d g
vsupply supply 0 {vdd}
ibias supply d {idrain}
bloop control 0 v = {1.2 * (0.5 + 0.5 * tanh(loop * (v(d) - vds)))}
rloop control g 1g
cgate in g 1
vin in 0 dc 0 ac 1
cshort d probe 1
vprobe probe 0 0
.ends gm_stand

* DRAIN CAPACITANCE, DEVICE OFF
* Gate, source and bulk are grounded and the drain is driven at vds.
.subckt off_stand d
vdrain d 0 dc {vds} ac 1
.ends off_stand

* DRAIN TO BULK
* Gate and source follow the drain's signal, so only the capacitance from the
* drain to the bulk draws current: the drain junction and the wiring to VSS.
.subckt bulk_stand d g s volts=0.6
vdrain d 0 dc {volts} ac 1
bgate g 0 v = v(d) - {volts}
bsource s 0 v = v(d) - {volts}
.ends bulk_stand

.control
let fprobe = 1e6
let fcap = 100e6

* BIAS
op
let vds_cell = v(d1)
let vds_kit = v(d2)
print vds_cell vds_kit

* GM
ac lin 1 $&fprobe $&fprobe
let gm_cell = mag(i(v.xgm_cell.vprobe)) / mag(v(g1))
let gm_kit = mag(i(v.xgm_kit.vprobe)) / mag(v(g2))
let gm_ms = 1e3 * gm_cell
let gm_ratio = gm_cell / gm_kit
print gm_ms gm_ratio

* CAPACITANCES
* Wiring does not change with bias, so the change of the drain to bulk
* capacitance from vlow to vhigh is the junction's alone.
ac lin 1 $&fcap $&fcap
let omega = 2 * pi * fcap
let c_cell = -imag(i(v.xoff_cell.vdrain)) / omega
let c_kit = -imag(i(v.xoff_kit.vdrain)) / omega
let cb_cell = -imag(i(v.xbulk_cell.vdrain)) / omega
let cb_kit = -imag(i(v.xbulk_kit.vdrain)) / omega
let swing_cell = (imag(i(v.xhigh_cell.vdrain)) - imag(i(v.xlow_cell.vdrain))) / omega
let swing_kit = (imag(i(v.xhigh_kit.vdrain)) - imag(i(v.xlow_kit.vdrain))) / omega

* FIGURES
let cdrain_ff = 1e15 * c_cell
let cdrain_ratio = c_cell / c_kit
let cbulk_ff = 1e15 * cb_cell
let cbulk_ratio = cb_cell / cb_kit
let cjunction_swing_ff = 1e15 * swing_cell
let cjunction_ratio = swing_cell / swing_kit
print cdrain_ff cdrain_ratio cbulk_ff cbulk_ratio cjunction_swing_ff cjunction_ratio
.endc
.end
