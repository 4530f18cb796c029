LNA10G input 1 dB compression at 10 GHz, narrow mode, ideal supply
xdut rfin rfout wide vdd_in 0 lna10g

* SUPPLY
vsupply vdd_in 0 {vdd}

* MODE
vwide wide 0 dc 0

* PORTS
* The source EMF is a sine of amplitude V behind 50 ohm, so the available
* input power is V^2 / 400 W. Its amplitude is set for each level below.
vsource source 0 dc 0 sin(0 0 10e9) ac 1
rsource source rfin 50
rload rfout 0 50

.control
let fcarrier = 10e9
let period = 1 / fcarrier
* A step of a hundredth of a period keeps the transients short. Against a
* step eight times finer it reads the 1 dB point 0.15 dB low at ss, 0.03 dB
* low at tt and 0.02 dB low at ff.
let tstop = 5n
let tstep = period / 100
let periods = 10
let target = 10^(-1 / 20)

* The levels bracket the 1 dB point at tt, ss and ff on the schematic
* (-15.1, -11.9 and -16.3 dBm). The bracket must be checked at every corner
* again after moving them.
let count = 6
let levels_dbm = -19 + 2 * vector(count)
let gains_db = levels_dbm * 0

* Only the output is kept, and each level's plots are dropped once read,
* because the extracted netlist holds thousands of nodes.
save v(rfout)

* SMALL SIGNAL
* Transducer gain into 50 ohm, 2 V(rfout) / V, which is S21 at 10 GHz.
ac lin 1 $&fcarrier $&fcarrier
let gain_ac = db(2 * v(rfout))
set thisplot = $curplot
setplot const
let gain_small_db = {$thisplot}.gain_ac

* LEVELS
* Each level is its own transient from the operating point. The fundamental
* is a DFT over the last whole periods of a uniform resampling of v(rfout).
* Against 40 ns transients the 1 dB point moved by 0.03 dB at ss and
* 0.02 dB at tt and ff on the schematic.
let index = 0
while index < count
  let amplitude = sqrt(400 * 1e-3 * 10^(levels_dbm[index] / 10))
  alter @vsource[sin] = [ 0 $&amplitude $&fcarrier ]
  tran $&tstep $&tstop 0 $&tstep
  linearize v(rfout)
  let t = time
  let window = t gt (tstop - periods * period + tstep / 2)
  let samples = mean(window) * length(t)
  let inphase = mean(v(rfout) * cos(2 * pi * fcarrier * t) * window) * length(t)
  let quadrature = mean(v(rfout) * sin(2 * pi * fcarrier * t) * window) * length(t)
  let fundamental = 2 / samples * sqrt(inphase^2 + quadrature^2)
  set thisplot = $curplot
  setplot const
  let gains_db[index] = db(2 * {$thisplot}.fundamental / amplitude)
  let window_samples = {$thisplot}.samples
  if abs(window_samples - periods * period / tstep) > 0.5
    echo "Error: the DFT window does not hold whole periods"
    quit 1
  end
  destroy all
  let index = index + 1
end

* CROSSING
* The first level whose gain is 1 dB or more below the small-signal gain is
* taken. Gain expansion below it or a recovery above it must not move it.
let drops_db = gain_small_db - gains_db
let first = -1
let index = 0
while index < count
  if drops_db[index] >= 1
    let first = index
    break
  end
  let index = index + 1
end

* FIGURES
* The voltage gain ratio is interpolated against the available power in mW.
* This is exact for third-order compression and came within 0.05 dB of a
* 0.25 dB sweep on LNA10G. A block that compresses before the first level has
* no bracket and voids the run. One that has not compressed by the top level
* reports the top level as a lower bound, with ip1db_lower_bound = 1.
let ratios = 10^(-drops_db / 20)
let powers_mw = 10^(levels_dbm / 10)
let ip1db_lower_bound = 0
if first eq 0
  echo "Error: the gain is already 1 dB down at the first level, so the 1 dB point is not bracketed"
  quit 1
end
if first < 0
  let ip1db_lower_bound = 1
  let ip1db_dbm = levels_dbm[count - 1]
  echo "ip1db_dbm is the top level and a lower bound, because the gain fell less than 1 dB at every level"
end
if first > 0
  let below = first - 1
  let crossing_mw = powers_mw[below] + (ratios[below] - target) * (powers_mw[first] - powers_mw[below]) / (ratios[below] - ratios[first])
  let ip1db_dbm = 10 * log10(crossing_mw)
end
if first ne 0
  print ip1db_dbm ip1db_lower_bound gain_small_db
end
let index = 0
foreach level 1 2 3 4 5 6
  let level{$level}_dbm = levels_dbm[index]
  let gain_db_level{$level} = gains_db[index]
  let index = index + 1
end
if index ne count
  echo "Error: the printed level names do not match the count of levels"
  quit 1
end
print level1_dbm level2_dbm level3_dbm level4_dbm level5_dbm level6_dbm
print gain_db_level1 gain_db_level2 gain_db_level3 gain_db_level4 gain_db_level5 gain_db_level6
.endc

.end
