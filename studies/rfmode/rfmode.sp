LNA10G input pair in rfmode 0 and 1, one ng=48 instance against 48 single fingers
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27

* KLU orders the matrix of the split benches in a fraction of the time that
* Sparse 1.3 takes.
.options klu

.param vdd=1.2 ldegen=0.2n rsource=50

* CASCODE
* M1 under M2, each one instance of w=96u in 48 fingers. vsense carries M1's
* drain current.
.subckt cascode d g s cg rf=0
xm1 d1 g s 0 sg13_lv_nmos w=96u l=0.13u ng=48 rfmode={rf}
vsense m2s d1 0
xm2 d cg m2s 0 sg13_lv_nmos w=96u l=0.13u ng=48 rfmode={rf}
.ends cascode

* The same cascode with M1 and M2 each split into 48 instances of one finger.
.subckt cascode_split d g s cg rf=0
xm1 d1 g s 0 fingers48 rf={rf}
vsense m2s d1 0
xm2 d cg m2s 0 fingers48 rf={rf}
.ends cascode_split

.subckt fingers48 d g s b rf=0
xf1 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf2 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf3 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf4 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf5 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf6 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf7 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf8 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf9 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf10 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf11 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf12 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf13 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf14 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf15 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf16 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf17 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf18 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf19 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf20 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf21 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf22 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf23 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf24 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf25 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf26 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf27 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf28 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf29 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf30 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf31 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf32 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf33 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf34 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf35 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf36 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf37 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf38 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf39 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf40 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf41 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf42 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf43 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf44 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf45 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf46 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf47 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
xf48 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 rfmode={rf}
.ends fingers48

* SUPPLY AND GATE BIAS
* The control block sets each vbias so that M1 carries 4.8 mA. Every bench of
* a variant takes its gate bias from that variant's node.
vdd vdd 0 {vdd}
vbias_rf0 bias_rf0 0 0.7
vbias_rf1 bias_rf1 0 0.7
vbias_rf0split bias_rf0split 0 0.7
vbias_rf1split bias_rf1split 0 0.7

* INPUT ADMITTANCE AND GM
* M1's source on ground and M2's drain on VDD, gate driven by an ideal source.
vgate_rf0 gy_rf0 bias_rf0 dc 0 ac 1
xy_rf0 vdd gy_rf0 0 vdd cascode rf=0
vgate_rf1 gy_rf1 bias_rf1 dc 0 ac 1
xy_rf1 vdd gy_rf1 0 vdd cascode rf=1
vgate_rf0split gy_rf0split bias_rf0split dc 0 ac 1
xy_rf0split vdd gy_rf0split 0 vdd cascode_split rf=0
vgate_rf1split gy_rf1split bias_rf1split dc 0 ac 1
xy_rf1split vdd gy_rf1split 0 vdd cascode_split rf=1

* DRAIN ADMITTANCE
* M1's gate held at its bias and M2's drain driven.
vdrain_rf0 dd_rf0 0 dc {vdd} ac 1
xd_rf0 dd_rf0 bias_rf0 0 vdd cascode rf=0
vdrain_rf1 dd_rf1 0 dc {vdd} ac 1
xd_rf1 dd_rf1 bias_rf1 0 vdd cascode rf=1
vdrain_rf0split dd_rf0split 0 dc {vdd} ac 1
xd_rf0split dd_rf0split bias_rf0split 0 vdd cascode_split rf=0
vdrain_rf1split dd_rf1split 0 dc {vdd} ac 1
xd_rf1split dd_rf1split bias_rf1split 0 vdd cascode_split rf=1

.control
* BIAS
* Newton steps on each gate voltage, with M1's gm from the operating point.
* A split M1 has 48 times the gm of its first finger, because every finger
* sits at the same bias.
set idrain = 4.8e-3
repeat 4
  op
  let next_rf0 = @vbias_rf0[dc] + ($idrain - i(v.xy_rf0.vsense)) / @n.xy_rf0.xm1.nsg13_lv_nmos[gm]
  let next_rf1 = @vbias_rf1[dc] + ($idrain - i(v.xy_rf1.vsense)) / @n.xy_rf1.xm1.nsg13_lv_nmos[gm]
  let next_rf0split = @vbias_rf0split[dc] + ($idrain - i(v.xy_rf0split.vsense)) / (48 * @n.xy_rf0split.xm1.xf1.nsg13_lv_nmos[gm])
  let next_rf1split = @vbias_rf1split[dc] + ($idrain - i(v.xy_rf1split.vsense)) / (48 * @n.xy_rf1split.xm1.xf1.nsg13_lv_nmos[gm])
  alter vbias_rf0 dc = next_rf0
  alter vbias_rf1 dc = next_rf1
  alter vbias_rf0split dc = next_rf0split
  alter vbias_rf1split dc = next_rf1split
end

* OPERATING POINT
op
let rf0_vgs = v(bias_rf0)
let rf1_vgs = v(bias_rf1)
let rf0split_vgs = v(bias_rf0split)
let rf1split_vgs = v(bias_rf1split)
let rf0_id_ma = 1e3 * i(v.xy_rf0.vsense)
let rf1_id_ma = 1e3 * i(v.xy_rf1.vsense)
let rf0split_id_ma = 1e3 * i(v.xy_rf0split.vsense)
let rf1split_id_ma = 1e3 * i(v.xy_rf1split.vsense)
print rf0_vgs rf1_vgs rf0split_vgs rf1split_vgs
print rf0_id_ma rf1_id_ma rf0split_id_ma rf1split_id_ma
let worst = abs(rf0_id_ma - 1e3 * $idrain) + abs(rf1_id_ma - 1e3 * $idrain) + abs(rf0split_id_ma - 1e3 * $idrain) + abs(rf1split_id_ma - 1e3 * $idrain)
if worst > 1e-3
  echo "error: bias search left $&worst mA off M1's drain current"
  quit 1
end

* GATE RESISTANCE AND OPERATING-POINT CAPACITANCE
* cgs and cgd are read as fortank/operating.tcl reads them.
let rf0_rg_ohm = @n.xy_rf0.xm1.nsg13_lv_nmos[rg]
let rf1_rg_ohm = @n.xy_rf1.xm1.nsg13_lv_nmos[rg]
let rf0split_rg_ohm = @n.xy_rf0split.xm1.xf1.nsg13_lv_nmos[rg] / 48
let rf1split_rg_ohm = @n.xy_rf1split.xm1.xf1.nsg13_lv_nmos[rg] / 48
let rf0_cgs_op_ff = 1e15 * (@n.xy_rf0.xm1.nsg13_lv_nmos[cgs] + @n.xy_rf0.xm1.nsg13_lv_nmos[cgsol])
let rf1_cgs_op_ff = 1e15 * (@n.xy_rf1.xm1.nsg13_lv_nmos[cgs] + @n.xy_rf1.xm1.nsg13_lv_nmos[cgsol])
let rf0_cgd_op_ff = 1e15 * (@n.xy_rf0.xm1.nsg13_lv_nmos[cgd] + @n.xy_rf0.xm1.nsg13_lv_nmos[cgdol])
let rf1_cgd_op_ff = 1e15 * (@n.xy_rf1.xm1.nsg13_lv_nmos[cgd] + @n.xy_rf1.xm1.nsg13_lv_nmos[cgdol])
print rf0_rg_ohm rf1_rg_ohm rf0split_rg_ohm rf1split_rg_ohm
print rf0_cgs_op_ff rf1_cgs_op_ff rf0_cgd_op_ff rf1_cgd_op_ff

* SWEEP
* ac lin 2 returns a single point in ngspice 45, so the two frequencies
* come from ac dec 1.
ac dec 1 1e9 10e9
let omega = 2 * pi * real(frequency)
let y_rf0 = -i(vgate_rf0)
let y_rf1 = -i(vgate_rf1)
let y_rf0split = -i(vgate_rf0split)
let y_rf1split = -i(vgate_rf1split)
let id_rf0 = i(v.xy_rf0.vsense)
let id_rf1 = i(v.xy_rf1.vsense)
let id_rf0split = i(v.xy_rf0split.vsense)
let id_rf1split = i(v.xy_rf1split.vsense)
let ydrain_rf0 = -i(vdrain_rf0)
let ydrain_rf1 = -i(vdrain_rf1)
let ydrain_rf0split = -i(vdrain_rf0split)
let ydrain_rf1split = -i(vdrain_rf1split)

* FIGURES
let rf0_gm_ms = 1e3 * mag(id_rf0[0])
let rf1_gm_ms = 1e3 * mag(id_rf1[0])
let rf0split_gm_ms = 1e3 * mag(id_rf0split[0])
let rf1split_gm_ms = 1e3 * mag(id_rf1split[0])
let rf0_cin_1g_ff = 1e15 * imag(y_rf0[0]) / omega[0]
let rf1_cin_1g_ff = 1e15 * imag(y_rf1[0]) / omega[0]
let rf0split_cin_1g_ff = 1e15 * imag(y_rf0split[0]) / omega[0]
let rf1split_cin_1g_ff = 1e15 * imag(y_rf1split[0]) / omega[0]
let rf0_cin_10g_ff = 1e15 * imag(y_rf0[1]) / omega[1]
let rf1_cin_10g_ff = 1e15 * imag(y_rf1[1]) / omega[1]
let rf0split_cin_10g_ff = 1e15 * imag(y_rf0split[1]) / omega[1]
let rf1split_cin_10g_ff = 1e15 * imag(y_rf1split[1]) / omega[1]
let rf0_rin_10g_ohm = real(1 / y_rf0[1])
let rf1_rin_10g_ohm = real(1 / y_rf1[1])
let rf0split_rin_10g_ohm = real(1 / y_rf0split[1])
let rf1split_rin_10g_ohm = real(1 / y_rf1split[1])
let rf0_cdrain_1g_ff = 1e15 * imag(ydrain_rf0[0]) / omega[0]
let rf1_cdrain_1g_ff = 1e15 * imag(ydrain_rf1[0]) / omega[0]
let rf0split_cdrain_1g_ff = 1e15 * imag(ydrain_rf0split[0]) / omega[0]
let rf1split_cdrain_1g_ff = 1e15 * imag(ydrain_rf1split[0]) / omega[0]
let rf0_cdrain_10g_ff = 1e15 * imag(ydrain_rf0[1]) / omega[1]
let rf1_cdrain_10g_ff = 1e15 * imag(ydrain_rf1[1]) / omega[1]
let rf0split_cdrain_10g_ff = 1e15 * imag(ydrain_rf0split[1]) / omega[1]
let rf1split_cdrain_10g_ff = 1e15 * imag(ydrain_rf1split[1]) / omega[1]
let rf0_gdrain_10g_us = 1e6 * real(ydrain_rf0[1])
let rf1_gdrain_10g_us = 1e6 * real(ydrain_rf1[1])
let rf0split_gdrain_10g_us = 1e6 * real(ydrain_rf0split[1])
let rf1split_gdrain_10g_us = 1e6 * real(ydrain_rf1split[1])
print rf0_gm_ms rf1_gm_ms rf0split_gm_ms rf1split_gm_ms
print rf0_cin_1g_ff rf1_cin_1g_ff rf0split_cin_1g_ff rf1split_cin_1g_ff
print rf0_cin_10g_ff rf1_cin_10g_ff rf0split_cin_10g_ff rf1split_cin_10g_ff
print rf0_rin_10g_ohm rf1_rin_10g_ohm rf0split_rin_10g_ohm rf1split_rin_10g_ohm
print rf0_cdrain_1g_ff rf1_cdrain_1g_ff rf0split_cdrain_1g_ff rf1split_cdrain_1g_ff
print rf0_cdrain_10g_ff rf1_cdrain_10g_ff rf0split_cdrain_10g_ff rf1split_cdrain_10g_ff
print rf0_gdrain_10g_us rf1_gdrain_10g_us rf0split_gdrain_10g_us rf1split_gdrain_10g_us
.endc
.end
