LNA10G right-half-plane pole test by AC injection at M2's gate, at M3's gate and at the inner VDD node, in both modes and with both supplies
xdut rfin rfout wide vdd_in 0 lna10g

* SUPPLY
* rideal shorts the supply inductance for the ideal runs and is opened to
* 1 Tohm for the supplied ones, so both come from one netlist. vinject sits
* in series with rideal and only carries current in the ideal runs.
vsupply supply 0 {vdd}
lsupply supply feed 1n
rsupply feed vdd_in 0.2
vinject supply ideal dc 0 ac 0
rideal ideal vdd_in 1u

* MODE
vwide wide 0 dc 0

* TERMINATIONS
rport1 rfin 0 50
rport2 rfout 0 50

* INJECTION
igate 0 xdut.gate2 dc 0 ac 0
iswitch 0 xdut.gate3 dc 0 ac 0
isupply 0 vdd_in dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
set numdgt = 15

* The sweep starts at 10 MHz, just below the pole of M3's gate feed (10.3
* to 11.8 MHz in narrow mode over the corners), and that of M2's gate feed
* lies above it. A start at 1 MHz finds the same poles. The sweep stops at
* 100 GHz, above which neither the quasi-static transistor model nor the
* lumped spiral model holds.
let points = 200
let fstart = 10e6
let fstop = 100e9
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

    * GATE
    * 1 A into gate2, so its voltage is the driving-point impedance.
    alter igate acmag = 1
    ac dec $&points $&fstart $&fstop
    wrdata poles_gate_{$mode}_{$supply}.dat v(xdut.gate2)
    alter igate acmag = 0

    * SWITCH
    * 1 A into gate3, behind M3's gate resistor from WIDE.
    alter iswitch acmag = 1
    ac dec $&points $&fstart $&fstop
    wrdata poles_switch_{$mode}_{$supply}.dat v(xdut.gate3)
    alter iswitch acmag = 0

    * VDD
    * The ideal supply holds the inner VDD node, where a current would meet a
    * short. There the test drives 1 V in series with the supply and reads the
    * admittance, whose poles are the same natural frequencies.
    if supplied
      alter isupply acmag = 1
      ac dec $&points $&fstart $&fstop
      wrdata poles_vdd_{$mode}_{$supply}.dat v(vdd_in)
      alter isupply acmag = 0
    else
      alter vinject acmag = 1
      ac dec $&points $&fstart $&fstop
      let yvdd = -i(vinject)
      wrdata poles_vdd_{$mode}_{$supply}.dat yvdd
      alter vinject acmag = 0
    end

    let level = level + 1
  end
  let supplied = supplied + 1
end
.endc

.end
