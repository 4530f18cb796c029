pmos_array on-resistance and off capacitance against one kit instance
* Every figure is measured on the test cell and on one sg13_lv_pmos with the
* schematic's w and ng. Source and NWell sit at the supply, as M3's do.

.param vdrop=10m

* DEVICES
xon_cell d1 g1 s1 w1 on_stand
xcell1 d1 g1 s1 w1 pmos_array
xon_kit d2 g2 s2 w2 on_stand
xkit1 d2 g2 s2 w2 sg13_lv_pmos w=8u l=0.13u ng=4

xoff_cell d3 g3 s3 w3 off_stand
xcell2 d3 g3 s3 w3 pmos_array
xoff_kit d4 g4 s4 w4 off_stand
xkit2 d4 g4 s4 w4 sg13_lv_pmos w=8u l=0.13u ng=4

* ON-RESISTANCE
* Gate at 0 V and the drain vdrop under the source.
.subckt on_stand d g s well
vsource s 0 {vdd}
vwell well 0 {vdd}
vgate g 0 0
vdrain d 0 {vdd - vdrop}
.ends on_stand

* DRAIN CAPACITANCE, SWITCH OFF
* Gate, source and NWell are held at the supply and the drain is driven at
* the supply too, so the switch is off with nothing across it.
.subckt off_stand d g s well
vsource s 0 {vdd}
vwell well 0 {vdd}
vgate g 0 {vdd}
vdrain d 0 dc {vdd} ac 1
.ends off_stand

.control
let fcap = 100e6

* ON-RESISTANCE
op
let ron_cell = (v(s1) - v(d1)) / abs(i(v.xon_cell.vdrain))
let ron_kit = (v(s2) - v(d2)) / abs(i(v.xon_kit.vdrain))
let ron_ohm = ron_cell
let ron_ratio = ron_cell / ron_kit
print ron_ohm ron_ratio

* OFF CAPACITANCE
ac lin 1 $&fcap $&fcap
let omega = 2 * pi * fcap
let c_cell = -imag(i(v.xoff_cell.vdrain)) / omega
let c_kit = -imag(i(v.xoff_kit.vdrain)) / omega
let coff_ff = 1e15 * c_cell
let coff_ratio = c_cell / c_kit
print coff_ff coff_ratio
.endc
.end
