LNA10G noise figure at 10 GHz, narrow mode, with an ideal supply and with 1 nH and 0.2 ohm in series with VDD
xdut rfin rfout wide vdd_in 0 lna10g

* SUPPLY
* rideal shorts the supply inductance for the ideal run and is opened to
* 1 Tohm for the supplied one. No bench resistor is noisy, so the added
* noise is the block's alone.
vsupply supply 0 {vdd}
lsupply supply feed 1n
rsupply feed vdd_in 0.2 noisy=0
rideal supply vdd_in 1u noisy=0

* MODE
vwide wide 0 dc 0

* PORTS
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
* NF is referred to a 290 K source, 10 log10(1 + Nadded / (4 k T0 R)).
let boltzmann = 1.380649e-23
let reference = 290
let rs = 50
let fcentre = 10e9
let supplied = 0

foreach supply ideal supplied
  let ropen = 1e-6 + supplied * 1e12
  alter rideal = $&ropen

  * NOISE
  noise v(rfout) vsource lin 1 $&fcentre $&fcentre
  let nadded = inoise_spectrum^2
  set thisplot = $curplot
  setplot const
  let nf_{$supply} = 10 * log10(1 + {$thisplot}.nadded / (4 * boltzmann * reference * rs))
  let supplied = supplied + 1
end

* FIGURES
let nf_db = max(nf_ideal, nf_supplied)
let nf_ideal_db = nf_ideal
let nf_supplied_db = nf_supplied
print nf_db nf_ideal_db nf_supplied_db
.endc

.end
