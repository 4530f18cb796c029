LNA10G S-parameters in both modes, with an ideal supply and with 1 nH and 0.2 ohm in series with VDD
xdut rfin rfout wide vdd_in 0 lna10g

* SUPPLY
* rideal shorts the supply inductance for the ideal runs and is opened to
* 1 Tohm for the supplied ones, so both come from one netlist.
vsupply supply 0 {vdd}
lsupply supply feed 1n
rsupply feed vdd_in 0.2
rideal supply vdd_in 1u

* MODE
vwide wide 0 dc 0

* PORTS
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* 25 MHz steps from 0.1 to 30 GHz put 9, 10 and 11 GHz on the grid.
let fstart = 0.1e9
let fstop = 30e9
let points = 1197
let fcentre = 10e9
let fband_low = 9e9
let fband_high = 11e9
let supplied = 0

foreach supply ideal supplied
  let ropen = 1e-6 + supplied * 1e12
  alter rideal = $&ropen
  let level = 0

  foreach mode narrow wide

    * BIAS
    op
    let vdd_volts = v(supply)
    set thisplot = $curplot
    setplot const
    let wide_volts = level * {$thisplot}.vdd_volts
    alter vwide dc = $&wide_volts
    op
    let idd = -1000 * i(vsupply)
    set thisplot = $curplot
    setplot const
    let idd_{$mode}_{$supply} = {$thisplot}.idd

    * SWEEP
    sp lin $&points $&fstart $&fstop
    let f = real(frequency)
    let n = length(f)
    let s11m = mag(s_1_1)
    let s22m = mag(s_2_2)
    let s21db = db(s_2_1)

    * STABILITY
    let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
    let k = (1 - s11m^2 - s22m^2 + mag(delta)^2) / (2 * mag(s_1_2 * s_2_1))
    let b1 = 1 + s11m^2 - s22m^2 - mag(delta)^2
    let kmin = vecmin(k)
    let b1min = vecmin(b1)

    * BAND
    let inband = (f ge fband_low * (1 - 1e-9)) and (f le fband_high * (1 + 1e-9))
    let bandpoints = mean(inband) * n
    if bandpoints < 81
      echo "Error: fewer than 81 points from 9 to 11 GHz"
      quit 1
    end
    let s11worst = vecmax(db(s_1_1) * inband - 1000 * (1 - inband))
    let icentre = 0
    let i = 1
    while i < n
      if abs(f[i] - fcentre) < abs(f[icentre] - fcentre)
        let icentre = i
      end
      let i = i + 1
    end
    if abs(f[icentre] - fcentre) > 1
      echo "Error: 10 GHz is not on the sweep's grid"
      quit 1
    end
    let s21c = s21db[icentre]
    let s12c = db(s_1_2)[icentre]
    let s22c = db(s_2_2)[icentre]

    * BANDWIDTH
    * The -3 dB (half-power) edges are the nearest crossings on each side of
    * the S21 peak, interpolated between points. An edge that is not found
    * ends the run with an error and no figure.
    let ipeak = 0
    let i = 1
    while i < n
      if s21db[i] > s21db[ipeak]
        let ipeak = i
      end
      let i = i + 1
    end
    let level3 = s21db[ipeak] - 10 * log10(2)
    let ilow = ipeak
    while ilow > 0
      if s21db[ilow] < level3
        break
      end
      let ilow = ilow - 1
    end
    if s21db[ilow] >= level3
      echo "Error: no lower -3 dB edge of S21 in $mode mode with the $supply supply"
      quit 1
    end
    let ihigh = ipeak
    while ihigh < n - 1
      if s21db[ihigh] < level3
        break
      end
      let ihigh = ihigh + 1
    end
    if s21db[ihigh] >= level3
      echo "Error: no upper -3 dB edge of S21 in $mode mode with the $supply supply"
      quit 1
    end
    let flow = f[ilow] + (level3 - s21db[ilow]) * (f[ilow + 1] - f[ilow]) / (s21db[ilow + 1] - s21db[ilow])
    let fhigh = f[ihigh - 1] + (level3 - s21db[ihigh - 1]) * (f[ihigh] - f[ihigh - 1]) / (s21db[ihigh] - s21db[ihigh - 1])
    let bw = fhigh - flow

    * TOUCHSTONE
    let Rbase = 50
    wrs2p lna10g_{$mode}_{$supply}.s2p

    * KEEP
    set thisplot = $curplot
    setplot const
    let k_{$mode}_{$supply} = {$thisplot}.kmin
    let b1_{$mode}_{$supply} = {$thisplot}.b1min
    let s11_{$mode}_{$supply} = {$thisplot}.s11worst
    let s21_{$mode}_{$supply} = {$thisplot}.s21c
    let s12_{$mode}_{$supply} = {$thisplot}.s12c
    let s22_{$mode}_{$supply} = {$thisplot}.s22c
    let bw_{$mode}_{$supply} = {$thisplot}.bw
    let fpeak_{$mode}_{$supply} = {$thisplot}.f[{$thisplot}.ipeak]
    let level = level + 1
  end
  let supplied = supplied + 1
end

* FIGURES
setplot const
let idd_ma = max(max(idd_narrow_ideal, idd_wide_ideal), max(idd_narrow_supplied, idd_wide_supplied))
let s21_db = min(s21_narrow_ideal, s21_narrow_supplied)
let s11_db = max(s11_narrow_ideal, s11_narrow_supplied)
let s22_db = max(s22_narrow_ideal, s22_narrow_supplied)
let s12_db = max(s12_narrow_ideal, s12_narrow_supplied)
let bw_ratio_ideal = bw_wide_ideal / bw_narrow_ideal
let bw_ratio_supplied = bw_wide_supplied / bw_narrow_supplied
let bw_ratio = min(bw_ratio_ideal, bw_ratio_supplied)
let k_narrow = min(k_narrow_ideal, k_narrow_supplied)
let b1_narrow = min(b1_narrow_ideal, b1_narrow_supplied)
let k_wide = min(k_wide_ideal, k_wide_supplied)
let b1_wide = min(b1_wide_ideal, b1_wide_supplied)
let s21_ideal_db = s21_narrow_ideal
let s11_ideal_db = s11_narrow_ideal
let bw_narrow_ghz = bw_narrow_ideal / 1e9
let bw_wide_ghz = bw_wide_ideal / 1e9
let fpeak_narrow_ghz = fpeak_narrow_ideal / 1e9
let fpeak_wide_ghz = fpeak_wide_ideal / 1e9
print idd_ma s21_db s11_db s22_db s12_db bw_ratio
print k_narrow b1_narrow k_wide b1_wide
print s21_ideal_db s11_ideal_db bw_ratio_ideal
print k_narrow_ideal b1_narrow_ideal k_wide_ideal b1_wide_ideal
print k_narrow_supplied b1_narrow_supplied k_wide_supplied b1_wide_supplied
print bw_narrow_ghz bw_wide_ghz fpeak_narrow_ghz fpeak_wide_ghz
.endc

.end
