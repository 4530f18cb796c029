LNA10G input pair noise at 10 GHz in rfmode 0 and 1, one ng=48 instance against 48 single fingers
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

* NOISE BENCHES
* A noiseless 50 ohm source drives M1's gate through lmatch, which the
* control block sets to resonate the degenerated input at 10 GHz. hout turns
* the short-circuit drain current of M2 into the output voltage (1 V per A).
vin_rf0 in_rf0 bias_rf0 dc 0 ac 1
rsource_rf0 in_rf0 a_rf0 {rsource} noisy=0
lmatch_rf0 a_rf0 gn_rf0 1n
xn_rf0 dn_rf0 gn_rf0 sn_rf0 vdd cascode rf=0
ldegen_rf0 sn_rf0 0 {ldegen}
vout_rf0 dn_rf0 0 {vdd}
hout_rf0 out_rf0 0 vout_rf0 1

vin_rf1 in_rf1 bias_rf1 dc 0 ac 1
rsource_rf1 in_rf1 a_rf1 {rsource} noisy=0
lmatch_rf1 a_rf1 gn_rf1 1n
xn_rf1 dn_rf1 gn_rf1 sn_rf1 vdd cascode rf=1
ldegen_rf1 sn_rf1 0 {ldegen}
vout_rf1 dn_rf1 0 {vdd}
hout_rf1 out_rf1 0 vout_rf1 1

vin_rf0split in_rf0split bias_rf0split dc 0 ac 1
rsource_rf0split in_rf0split a_rf0split {rsource} noisy=0
lmatch_rf0split a_rf0split gn_rf0split 1n
xn_rf0split dn_rf0split gn_rf0split sn_rf0split vdd cascode_split rf=0
ldegen_rf0split sn_rf0split 0 {ldegen}
vout_rf0split dn_rf0split 0 {vdd}
hout_rf0split out_rf0split 0 vout_rf0split 1

vin_rf1split in_rf1split bias_rf1split dc 0 ac 1
rsource_rf1split in_rf1split a_rf1split {rsource} noisy=0
lmatch_rf1split a_rf1split gn_rf1split 1n
xn_rf1split dn_rf1split gn_rf1split sn_rf1split vdd cascode_split rf=1
ldegen_rf1split sn_rf1split 0 {ldegen}
vout_rf1split dn_rf1split 0 {vdd}
hout_rf1split out_rf1split 0 vout_rf1split 1

.control
* BIAS
* Newton steps on each gate voltage, with M1's gm from the operating point.
* A split M1 has 48 times the gm of its first finger, because every finger
* sits at the same bias.
set idrain = 4.8e-3
repeat 4
  op
  let next_rf0 = @vbias_rf0[dc] + ($idrain - i(v.xn_rf0.vsense)) / @n.xn_rf0.xm1.nsg13_lv_nmos[gm]
  let next_rf1 = @vbias_rf1[dc] + ($idrain - i(v.xn_rf1.vsense)) / @n.xn_rf1.xm1.nsg13_lv_nmos[gm]
  let next_rf0split = @vbias_rf0split[dc] + ($idrain - i(v.xn_rf0split.vsense)) / (48 * @n.xn_rf0split.xm1.xf1.nsg13_lv_nmos[gm])
  let next_rf1split = @vbias_rf1split[dc] + ($idrain - i(v.xn_rf1split.vsense)) / (48 * @n.xn_rf1split.xm1.xf1.nsg13_lv_nmos[gm])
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
let rf0_id_ma = 1e3 * i(v.xn_rf0.vsense)
let rf1_id_ma = 1e3 * i(v.xn_rf1.vsense)
let rf0split_id_ma = 1e3 * i(v.xn_rf0split.vsense)
let rf1split_id_ma = 1e3 * i(v.xn_rf1split.vsense)
print rf0_vgs rf1_vgs rf0split_vgs rf1split_vgs
print rf0_id_ma rf1_id_ma rf0split_id_ma rf1split_id_ma
let worst = abs(rf0_id_ma - 1e3 * $idrain) + abs(rf1_id_ma - 1e3 * $idrain) + abs(rf0split_id_ma - 1e3 * $idrain) + abs(rf1split_id_ma - 1e3 * $idrain)
if worst > 1e-3
  echo "error: bias search left $&worst mA off M1's drain current"
  quit 1
end

* MATCH
* lmatch cancels the reactance of the degenerated input at 10 GHz. The real
* part stays as it is, so the 50 ohm source sees rmatch.
ac lin 1 10e9 10e9
let omega = 2 * pi * real(frequency)
let zin_rf0 = v(gn_rf0) / -i(vin_rf0)
let zin_rf1 = v(gn_rf1) / -i(vin_rf1)
let zin_rf0split = v(gn_rf0split) / -i(vin_rf0split)
let zin_rf1split = v(gn_rf1split) / -i(vin_rf1split)
let rf0_lmatch_nh = -1e9 * imag(zin_rf0) / omega
let rf1_lmatch_nh = -1e9 * imag(zin_rf1) / omega
let rf0split_lmatch_nh = -1e9 * imag(zin_rf0split) / omega
let rf1split_lmatch_nh = -1e9 * imag(zin_rf1split) / omega
let rf0_rmatch_ohm = real(zin_rf0)
let rf1_rmatch_ohm = real(zin_rf1)
let rf0split_rmatch_ohm = real(zin_rf0split)
let rf1split_rmatch_ohm = real(zin_rf1split)
print rf0_lmatch_nh rf1_lmatch_nh rf0split_lmatch_nh rf1split_lmatch_nh
print rf0_rmatch_ohm rf1_rmatch_ohm rf0split_rmatch_ohm rf1split_rmatch_ohm
alter lmatch_rf0 = 1e-9 * rf0_lmatch_nh
alter lmatch_rf1 = 1e-9 * rf1_lmatch_nh
alter lmatch_rf0split = 1e-9 * rf0split_lmatch_nh
alter lmatch_rf1split = 1e-9 * rf1split_lmatch_nh

* NOISE
* Noise analysis does not run under KLU. inoise_spectrum is referred to the
* source in V/sqrt(Hz), and the source is noiseless, so all of it is added by
* the cascode.
option sparse
set reference = "(4 * 1.380649e-23 * 290 * @rsource_rf0[resistance])"
noise v(out_rf0) vin_rf0 lin 1 10e9 10e9
let rf0_vnoise_nv = 1e9 * inoise_spectrum
let rf0_nf_db = 10 * log10(1 + inoise_spectrum^2 / $reference)
print rf0_vnoise_nv rf0_nf_db
noise v(out_rf1) vin_rf1 lin 1 10e9 10e9
let rf1_vnoise_nv = 1e9 * inoise_spectrum
let rf1_nf_db = 10 * log10(1 + inoise_spectrum^2 / $reference)
print rf1_vnoise_nv rf1_nf_db
noise v(out_rf0split) vin_rf0split lin 1 10e9 10e9
let rf0split_vnoise_nv = 1e9 * inoise_spectrum
let rf0split_nf_db = 10 * log10(1 + inoise_spectrum^2 / $reference)
print rf0split_vnoise_nv rf0split_nf_db
noise v(out_rf1split) vin_rf1split lin 1 10e9 10e9
let rf1split_vnoise_nv = 1e9 * inoise_spectrum
let rf1split_nf_db = 10 * log10(1 + inoise_spectrum^2 / $reference)
print rf1split_vnoise_nv rf1split_nf_db
.endc
.end
