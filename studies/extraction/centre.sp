LNA10G match and centre at one point, narrow mode, ideal supply
xdut rfin rfout wide vdd_in 0 lna10g

* SUPPLY AND MODE
vsupply vdd_in 0 {vdd}
vwide wide 0 dc 0

* PORTS
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set numdgt = 8

* BIAS
op
let idd_ma = -1000 * i(vsupply)
print idd_ma

* SWEEP
* 25 MHz steps from 8 to 12 GHz put 9, 10 and 11 GHz on the grid.
sp lin 161 8e9 12e9
let f = real(frequency)
let s21m = mag(s_2_1)

* FIGURES
let s21_db = db(s_2_1[80])
let s11_9_db = db(s_1_1[40])
let s11_11_db = db(s_1_1[120])
let zin = 50 * (1 + s_1_1[80]) / (1 - s_1_1[80])
let re_zin = real(zin)
let ipeak = 0
let i = 1
while i < length(f)
  if s21m[i] > s21m[ipeak]
    let ipeak = i
  end
  let i = i + 1
end
let centre_ghz = f[ipeak] / 1e9
let f9 = f[40] / 1e9
let f10 = f[80] / 1e9
let f11 = f[120] / 1e9
print f9 f10 f11
print s21_db s11_9_db s11_11_db re_zin centre_ghz
.endc

.end
