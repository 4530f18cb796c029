# Benches of LNA10G

LNA10G is judged by five ngspice benches under benches/, which `signoff run signoff/lna10g.toml` runs at every corner point of the specification (tt, ss and ff, each at -40, 27 and 125 C and at 1.08, 1.2 and 1.32 V) and over 30 mismatch samples at tt. Each deck instantiates the block as `xdut rfin rfout wide vdd_in 0 lna10g`, takes its supply from `{vdd}` and prints its figures as `name = value`. signoff supplies the models, the temperature, the supply and the netlist. Every figure below comes from `signoff run signoff/lna10g.toml` on commit bc33a6d, on the schematic (netlist/lna10g.spice as written by the sizing core), unless another run is named.

| bench | deck | figures | rows |
|---|---|---|---|
| sp | benches/sp.sp | idd_ma, s21_db, s11_db, s22_db, s12_db, bw_ratio, k_narrow, b1_narrow, k_wide, b1_wide, and the ideal-supply figures s21_ideal_db, s11_ideal_db, bw_ratio_ideal | s21, s11, idd, bw_ratio, K and B1 of both modes, both mismatch rows, s22, s12 |
| noise | benches/noise.sp | nf_db, nf_ideal_db | nf |
| p1db | benches/p1db.sp | ip1db_dbm, with the small-signal gain and the gain at each level | ip1db |
| poles | benches/poles.sp with benches/poles.py | rhp_poles, the count of each case, the least damping | poles (our own) |
| startup | benches/startup.sp with benches/startup.py | crossings, drive_at_vss_ua, idd_release_ma | startup_crossings, startup_idd (our own) |

## Supply and mode

The sp, noise and pole benches run every point twice, once with an ideal supply and once with 1 nH and 0.2 ohm in series with VDD. Both come from one netlist. A resistor `rideal` across the supply impedance is 1 uohm for the ideal run and is altered to 1 Tohm for the supplied one. Each figure of a row is the worse of the two, because the ideal source shorts the on-chip bypass and would hide its loss. WIDE is driven by a source that the control script sets to 0 V (narrow mode) and then to the operating point's VDD (wide mode), so both modes come from one run.

Every bench ties VSS to the ground of both ports with no impedance between them. Inductance in series with VSS adds to the degeneration and couples the output to the input, so it moves the match and can take K below 1. The block's VSS must reach the RF ground of both ports directly.

## S-parameters

The sp bench sweeps 0.1 to 30 GHz in 25 MHz steps (1197 points), so 9, 10 and 11 GHz lie on the grid and the band holds 81 points with both edges. The bench stops with an error if it finds fewer than 81 points in the band or no point at 10 GHz.

- idd_ma is the supply current of the operating point, the largest of both modes and both supplies.
- s21_db, s22_db and s12_db are read at 10 GHz and s11_db is the worst point from 9 to 11 GHz, all in narrow mode.
- K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|) and B1 = 1 + |S11|^2 - |S22|^2 - |D|^2 with D = S11 S22 - S12 S21, each the least over the whole sweep.
- The bandwidth of each mode lies between the half-power crossings of S21 nearest to its peak on either side, each interpolated linearly in dB between two points. A crossing that is not found ends the run with a named error and prints no figure. bw_ratio is the wide bandwidth over the narrow one.
- The bench writes lna10g_MODE_SUPPLY.s2p for both modes and both supplies.

Note that `meas sp ... when` crashed ngspice 45 with a segmentation fault in our first trial of this bench, so peaks and crossings are found by loops over the vectors.

## Noise

The noise bench runs `.noise` at 10 GHz in narrow mode, from a 50 ohm source into a 50 ohm load. The source, the load and the supply's 0.2 ohm are noiseless (`noisy=0`), so the input-referred density Nadded that ngspice gives is the block's own. NF = 10 log10(1 + Nadded / (4 k T0 R)) with T0 = 290 K and R = 50 ohm.

The load's noise is no part of the block's noise figure, and leaving it in would read high. `studies/noise_load/run.sh` runs the bench with a noisy load beside the bench as it stands. On commit 6252e9f it printed:

| point | nf_ideal_db, noiseless load | nf_ideal_db, noisy load |
|---|---|---|
| tt, 27 C, 1.2 V | 1.771 | 2.017 |
| ss, 125 C, 1.08 V | 3.062 | 3.797 |

## Compression

The p1db bench runs six transients of 5 ns each from the operating point, at available input powers of -19 to -9 dBm in 2 dB steps, in narrow mode with the ideal supply. The source is a 10 GHz sine behind 50 ohm and the load is 50 ohm. The fundamental at RFOUT is a DFT over the last 10 periods of each transient, resampled at a hundredth of a period. The small-signal reference is an AC run at 10 GHz. The first level whose gain is 1 dB or more below it is taken, and the gain ratio is interpolated linearly in input power (mW) between it and the level below, which is exact for third-order compression.

- A block that is already 1 dB down at -19 dBm has no bracket, and the run ends with a named error.
- A block that has not compressed by -9 dBm prints -9 dBm with ip1db_lower_bound = 1. The figure is then a measured lower bound and never exceeds what was simulated.
- Against 40 ns transients the 5 ns figure is 0.016 to 0.032 dB low on the schematic, and against a step eight times finer the step of a hundredth of a period reads 0.015 dB low at ff, 0.03 dB at tt and 0.15 dB at ss. These trials were run once, on copies of the bench as committed in 4146445 that were not kept, so no command here repeats them.

| corner | ip1db_dbm | small-signal gain (dB) | gain at -19 / -17 / -15 / -13 / -11 / -9 dBm (dB) |
|---|---|---|---|
| tt | -15.14 | 12.75 | 12.49 / 12.22 / 11.71 / 10.95 / 10.00 / 8.85 |
| ss | -11.89 | 8.75 | 8.61 / 8.50 / 8.32 / 8.01 / 7.48 / 6.69 |
| ff | -16.26 | 14.33 | 13.98 / 13.55 / 12.86 / 11.96 / 10.84 / 9.52 |

The stretch row (-15 dBm or more) is met at ss and missed at tt and ff.

## Poles

K and B1 hold only where the block has no pole in the right half-plane with its ports terminated. The pole bench terminates both ports in 50 ohm and injects a 1 A AC current at three places, in both modes and with both supplies, from 10 MHz to 100 GHz at 200 points a decade. With the ideal supply the inner VDD node is held by the source, so there the bench drives 1 V in series with the supply and reads the admittance, whose poles are the same natural frequencies.

| probe | node | response |
|---|---|---|
| gate | M2's gate (`xdut.gate2`) | impedance |
| switch | M3's gate (`xdut.gate3`), fed from WIDE through about 10 kohm | impedance |
| vdd | the inner VDD node | impedance, or admittance with the ideal supply |

Each response is written as poles_PROBE_MODE_SUPPLY.dat. The pole of M3's gate feed lies just above the sweep's start, between 10.3 MHz (ss) and 11.8 MHz (ff) in narrow mode and near 18 MHz in wide mode (AC runs of the three process corners at -40, 27 and 125 C and 1.08 and 1.32 V). We kept the start at 10 MHz, because a sweep from 1 MHz found the same poles at tt, 27 C, 1.2 V for every probe and at ss, -40 C, 1.08 V for the switch probe (10.95 and 10.26 MHz in narrow mode). These runs were made on the netlist written with M3's gate resistor, before refinement.

benches/poles.py fits each of the twelve driving-point responses with a rational function by relaxed vector fitting. The order rises from 8 poles until the fit reaches 1e-8 relative rms error, and the fit is repeated with 8 more poles, which must give the same count. The pole relocation does not converge at every order: on the refined netlist one response at ff, 27 C, 1.08 V fitted to 9.9e-9 with 12 poles, 7.9e-11 with 16, 1.9e-8 with 20 and 3.3e-11 with 24. The repeat therefore takes the first of 8, 12 and 16 more poles that fits within the bound, and the run fails where none does. A pole whose term stays below 1e-6 of the response over the whole sweep is taken as cancelled by a zero. A pole closer to the axis than a damping ratio of 1e-4 is undecided and fails the run, as does a missing or garbled file or a fit that does not converge. rhp_poles counts the remaining poles right of the axis, a complex pair as two.

- Only modes seen from M2's gate, M3's gate or VDD are tested. A mode that cancels at all three nodes, or adds less than 1e-6 to every response, is missed.
- Poles above 100 GHz are not counted, because neither the transistor model nor the spiral model holds there.
- The test is small-signal, around the operating point. It says nothing about start-up or large-signal behaviour.

The row is our own and is a stretch row, so that it needs no pending row before the layout exists. A goal on its schematic figure (at most 0) gates it. signoff lets neither a stretch row nor a goal catch a fault, so the planted fault tank_negative_resistance (-200 ohm from M2's drain to VDD) is caught by the pole test's own case on the block's netlist. The block has no right-half-plane pole at any of the 27 points. Its least damping ratio is 0.0748 (ff, -40 C, 1.32 V), and 0.0865 at 9.92 GHz at tt, 27 C, 1.2 V.

A short transient that starts from a kick (1 mA for 15 ps into M2's gate, 1.5 ns, tt, 27 C, 1.2 V, narrow mode, 1 nH supply) agrees with the fit. The figures are those that tests/test_poles.py printed in the CI run of a clean clone of 6252e9f:

| circuit | fit | transient |
|---|---|---|
| the block | no pole right of the axis, 9.916 GHz at -5.41 per ns | decays, 9.951 GHz at -5.50 per ns |
| the block with -200 ohm across the tank | 8 poles right of the axis, 9.981 GHz at +1.449 per ns | grows, 9.980 GHz at +1.453 per ns |

With the switch probe added we ran tests/test_poles.py and `signoff sim signoff/lna10g.toml poles --schematic --samples 0 --corner tt` on a copy of the tree that held the netlist written with M3's gate resistor, before refinement. That run was not in CI.

| circuit | fit | transient |
|---|---|---|
| the block | no pole right of the axis, least damping 0.123 at 8.582 GHz, nearest the kick 10.28 GHz at -8.94 per ns | decays, 10.52 GHz at -5.64 per ns |
| the block with -200 ohm across the tank | 12 poles right of the axis (a pair in each narrow-mode response, M3's gate included), 9.846 GHz at +2.08 per ns | grows, 9.885 GHz at +2.00 per ns |

On the refined netlist (commit 8cca16d), tests/test_poles.py in `make tests` on 8cca16d's tree and `signoff run signoff/lna10g.toml` on 2d2fb02 (the bench with the repeat described above) gave:

| circuit | fit | transient |
|---|---|---|
| the block | no pole right of the axis at any of the 27 points; least damping 0.1143 at 9.054 GHz (ff, -40 C, 1.32 V), 0.1297 at 8.663 GHz at tt, 27 C, 1.2 V; nearest the kick 10.44 GHz at -8.65 per ns | decays, 10.66 GHz at -6.06 per ns |
| the block with -200 ohm across the tank | 12 poles right of the axis, 10.06 GHz at +2.66 per ns | grows, 10.10 GHz at +2.55 per ns |

With -250 and -240 ohm across the tank the block now has its pair right of the axis (damping -0.0029 and -0.0095), so those cases pass and have left the list of misses.

With the beta multiplier (design and netlist of 8ce9d1e, tests/test_poles.py in `make tests` on that tree and `signoff run signoff/lna10g.toml` on it):

| circuit | fit | transient |
|---|---|---|
| the block | no pole right of the axis at any of the 27 points; least damping 0.1264 at 10.45 GHz at tt, 27 C, 1.2 V, at -8.37 per ns | decays, 10.62 GHz at -6.38 per ns |
| the block with -200 ohm across the tank | 12 poles right of the axis, 10.10 GHz at +3.10 per ns | grows, 10.13 GHz at +3.00 per ns |

The least damped pole is now the tank's own, and the kick rings 1.6 % from it and decays at 0.76 of its rate, so both kick cases pass and have left the list of misses. The rate lies just inside the test's 25 %, and why the ringing decays slower than the fitted pole was not studied.

In narrow mode M3 conducts, so the tank's pair is seen from its gate too. A separate fit of that stand-in's switch responses with the functions of benches/poles.py puts the pair's term at up to 1.6 % of the switch probe's response with the ideal supply and 6.4 % with the supplied one, far above the 1e-6 at which a pole is taken as cancelled. At tt the nine points have no right-half-plane pole, and the least damping is 0.1156 at 8.601 GHz (-40 C, 1.32 V), 0.1229 at 8.582 GHz at 27 C, 1.2 V and at most 0.1328 (125 C, 1.08 V). A 1 A current into `xdut.gate2` and into `xdut.gate3` gives the same voltage as the same current into a port of a copy of the block wired to that node, within 2e-15 and 1.1e-11 relative from 0.1 to 100 GHz.

A copy of the block without the supply bypass and the cascode gate's RC, run once with the pole bench of commit 40d871b and 1 nH in the supply on a copy that was not kept, has no right-half-plane pole with 50 ohm ports (least damping 0.045 at 4.69 GHz), and its kick decays. The K of -0.92 that the design review found on a stand-in without bypass says that some terminations could make it oscillate, not that 50 ohm ports do.

## Start-up

The beta reference has a second operating point with no current in it, and a plain supply ramp cannot show whether the start-up devices take it out of that state, because the ramp starts with the PMOS gate line at VSS and the mirror on (design review, finding 16). The start-up bench does two things at every corner point.

- It opens the reference's loop at its NMOS gate line. In the DC analyses a switch ties that line to a swept source, from VSS to VDD in 400 steps, and the source's current is what the loop would put into the line. Each sign change is an operating point, and samples within 1 pA of zero carry no sign. `crossings` is their count, and `drive_at_vss_ua` the current at VSS, which is what pulls the loop out of the dead state.
- It ramps the supply from 0 to VDD in 1 us through 1 nH and 0.2 ohm, with a second switch holding the PMOS gate line at the supply, which is the dead state, and releases it at 1 us. `idd_release_ma` is the supply current at 2 us.

Both switches are bench elements with 1 ohm on and 1 Tohm off. The rows are our own stretch rows, gated by goals: at most one crossing and at least 2 mA, which lies below the least supply current of the live block (2.92 mA at ss, -40 C, 1.08 V).

At tt, 27 C, 1.2 V on the netlist of 8ce9d1e (tests/test_startup.py in `make tests`), the block has one crossing, 608 uA of drive at VSS and 4.659 mA at 2 us, within 1 % of the supply current of a plain operating point, and the crossing lies within one step of the operating point's gate line voltage. A copy without the start-up devices has one crossing as well, because at VSS XMN2 still carries eight times XMN1's subthreshold current (0.67 nA of drive), but it draws 0.08 uA at 2 us. The crossing count therefore cannot catch the fault startup_removed, which test_crossings_catch_removed_startup lists as a miss, and the start-up test on the block's netlist catches it through the current after release.

## Checks of the benches

The results below are those of the unit tests in the CI run of a clean clone of 6252e9f.

| check | where | result |
|---|---|---|
| NF of a plain through | tests/test_benches.py | 0.000 dB (0.00 +/- 0.01 asked) |
| NF of a matched 6 dB T pad at 27 C | tests/test_benches.py | 6.1331 dB, hand 6.1331 dB (6.13 +/- 0.05 asked) |
| worse of the two supplies, in both orders, for nf_db, s21_db, s11_db, s22_db, s12_db, bw_ratio, K and B1 of both modes, and the largest idd of four | tests/test_benches.py, two stand-ins whose shunt legs return to VDD | every figure picked correctly in both orders |
| half-power bandwidth of a shunt RLC, (G + Gp) / (2 pi C), and its wide-mode ratio | tests/test_benches.py | ratio 1.39999 against 1.4 |
| worst S11 at the 9 and 11 GHz edges, and a missing -3 dB edge | tests/test_benches.py | read at both edges; a missing edge ends the run with a named error and no bw_ratio |
| K and B1 recomputed with scikit-rf from the bench's Touchstone files at tt, 27 C, 1.2 V | tests/test_stability.py | least K within 1e-6 relative in all four runs; least B1 7.125e-6 against the bench's 7.205e-6 |
| ip1db of cubic stand-ins against hand figures | tests/test_p1db.py | within 0.01 dB (-12.37, -15.30, -14.70 dBm) |
| the pole fit on known rational functions, and a kick on the block and on an unstable copy | tests/test_poles.py | as in the table above |

The least B1 sits near 0.1 GHz, where it is a difference of terms close to 1. The Touchstone file carries seven significant digits, which leave 2.0e-7 of uncertainty there, so the 1 % comparison fails by 1.1 % and is a listed miss (test_least_b1_narrow and test_least_b1_wide). The difference found (8.0e-8) lies within those digits, which test_least_b1_within_touchstone_digits checks.

## Against the sizing core's runs

On the committed netlist the ideal-supply figures agree with the two points that the sizing core's quick bench gave:

| point | figure | sizing core | bench | difference |
|---|---|---|---|---|
| tt, 27 C, 1.2 V | idd_ma | 5.04 | 5.036 | 0.1 % |
| | s21_ideal_db | 12.75 | 12.753 | 0.003 dB |
| | s11_ideal_db | -9.08 | -9.077 | 0.003 dB |
| | bw_ratio_ideal | 1.327 | 1.330 | 0.2 % |
| | least K | 4.26 | 4.262 | |
| | nf_ideal_db | 2.02 | 1.771 | load noise, see below |
| ss, 125 C, 1.08 V | idd_ma | 3.45 | 3.451 | 0.0 % |
| | s21_ideal_db | 8.75 | 8.752 | 0.002 dB |
| | s11_ideal_db | -8.54 | -8.538 | 0.002 dB |
| | bw_ratio_ideal | 1.279 | 1.278 | 0.1 % |
| | least K | 6.52 | 6.515 | |
| | nf_ideal_db | 3.80 | 3.062 | load noise, see below |

The NF differs by 0.25 and 0.74 dB, past the 0.1 dB asked. The sizing core's bench left its 50 ohm load noisy at the circuit temperature. With the load made noisy our bench gives 2.017 and 3.797 dB (section Noise), within 0.003 dB of its figures, so the difference is the load's noise and our bench's figure is the block's.

## Supply impedance

`studies/supply/run.sh` runs the sp and pole benches at every one of the 27 points with 0.2, 0.5 and 1 nH (and 0.2 ohm) in series with VDD, on commit bc33a6d. The benches' ideal runs stand for 0 nH.

| supply nH | mode | least K | at | least B1 | right-half-plane poles |
|---|---|---|---|---|---|
| 0 | narrow | 3.095 | ff, -40 C, 1.32 V | 4.37e-6 | 0 |
| 0 | wide | 3.949 | ff, -40 C, 1.32 V | 4.37e-6 | 0 |
| 0.2 | narrow | 3.097 | ff, -40 C, 1.32 V | 4.37e-6 | 0 |
| 0.2 | wide | 4.144 | ff, -40 C, 1.32 V | 4.37e-6 | 0 |
| 0.5 | narrow | 3.097 | ff, -40 C, 1.32 V | 4.37e-6 | 0 |
| 0.5 | wide | 4.142 | ff, -40 C, 1.32 V | 4.37e-6 | 0 |
| 1 | narrow | 3.097 | ff, -40 C, 1.32 V | 4.37e-6 | 0 |
| 1 | wide | 4.141 | ff, -40 C, 1.32 V | 4.37e-6 | 0 |

The least B1 lies at 0.1 GHz at every inductance. 1 nH and 0.2 ohm cost at most 0.15 dB of S21 (ff, -40 C, 1.32 V) and 0.04 dB at ss, 125 C, 1.08 V, 0.009 of bandwidth ratio and 0.006 dB of NF (`fortank report`).

## Figures on the first netlist

| row | worst | at | limit | state on the schematic |
|---|---|---|---|---|
| s21 | 8.71 dB | ss, 125 C, 1.08 V | 8 dB or more | met |
| s11 | -8.37 dB | ff, 125 C, 1.08 V | -10 dB or less | missed at all 27 points |
| nf | 3.07 dB | ss, 125 C, 1.08 V | 4.5 dB or less | met |
| idd | 7.46 mA | ff, 125 C, 1.32 V | 8 mA or less | met |
| bw_ratio | 1.248 | ff, 125 C, 1.08 V | 1.25 or more | missed at that point alone (1.253 with the ideal supply) |
| k_narrow, k_wide | 3.09, 3.95 | ff, -40 C, 1.32 V | 1 or more | met |
| b1_narrow, b1_wide | 4.4e-6 | ff, -40 C, 1.32 V | 0 or more | met |
| s21_mismatch | 12.55 dB | tt, sample 7 | 8 dB or more | met |
| s11_mismatch | -8.72 dB | tt, sample 16 | -10 dB or less | missed |
| s22 (stretch) | -5.65 dB | ff, 125 C, 1.08 V | -10 dB or less | missed at 21 points |
| s12 (stretch) | -31.98 dB | ff, 125 C, 1.08 V | -25 dB or less | met |
| ip1db (stretch) | -16.26 dBm | ff | -15 dBm or more | missed at tt and ff |
| poles (own) | 0 | every point | 0 | met |

The missed rows stayed in signoff/pending with these figures until the refinement centred the match and set Rtank and M3 (next section).

## Figures on the refined netlist

`signoff run signoff/lna10g.toml` on the design and netlist of 8ce9d1e (the beta multiplier, Ccoup 2 pF, refined by the bias study), with `fortank report` of that run; the start-up rows and the fault startup_removed are from the same run on the tree of 39d50ca, whose netlist is the same. The run ended SIGNOFF OPEN: every row of the specification is met on the schematic and stays open until the layout exists, and the five planted faults were caught.

| row | worst | at | limit | state on the schematic |
|---|---|---|---|---|
| s21 | 9.09 dB | ss, 125 C, 1.08 V | 8 dB or more | met |
| s11 | -11.05 dB | ff, -40 C, 1.32 V | -10 dB or less | met |
| nf | 3.23 dB | ss, 125 C, 1.08 V | 4.5 dB or less | met |
| idd | 7.29 mA | ff, 125 C, 1.32 V | 8 mA or less | met |
| bw_ratio | 1.412 | ff, 125 C, 1.08 V | 1.25 or more | met |
| k_narrow, k_wide | 3.23, 9.56 | ff, -40 C, 1.32 V | 1 or more | met |
| b1_narrow, b1_wide | 5.2e-6 | ff, -40 C, 1.32 V | 0 or more | met |
| s21_mismatch | 11.43 dB | tt, sample 26 | 8 dB or more | met |
| s11_mismatch | -11.72 dB | tt, sample 16 | -10 dB or less | met |
| s22 (stretch) | -10.02 dB | ff, -40 C, 1.32 V | -10 dB or less | met, by 0.02 dB |
| s12 (stretch) | -30.58 dB | ff, 125 C, 1.08 V | -25 dB or less | met |
| ip1db (stretch) | -14.45 dBm | ff | -15 dBm or more | met |
| poles (own) | 0 | every point | 0 | met |
| startup_crossings (own) | 1 | every point | 1 or fewer | met |
| startup_idd (own) | 2.92 mA | ss, -40 C, 1.08 V | 2 mA or more | met (the drive at VSS is 335 uA at least, at ss, 125 C, 1.08 V) |

The supply costs at most 0.31 dB of S21 (ff, -40 C, 1.32 V) and 0.19 dB at the worst point. On the first refined netlist (8cca16d, resistor reference, run on 2d2fb02) the same rows read S21 8.70 dB, S11 -10.56 dB, NF 3.34 dB, Idd 7.54 mA and bw_ratio 1.378. The written netlist now meets the next closure's margins at its worst points (S11 -11 dB, S21 9 dB, NF 4.0 dB, Idd 7.5 mA, bw_ratio 1.3), but the extraction estimate does not (note "Sizing of LNA10G", section "Bias").

## Run time

On this machine (8 cores), one point on one core takes 1.9 s for sp and 0.6 s for noise (`signoff sim` of ss, 125 C, 1.08 V under taskset on one core, with the benches of b1a3cce), about 2.1 s a corner for p1db (`signoff sim` of one corner, bench as committed in 4146445) and about 4.3 s a point for poles, of which 4 s is the fit (`signoff sim` of the 9 points of a corner on two cores in 18 to 25 s, bench as committed in 40d871b). The whole `signoff run signoff/lna10g.toml` took 45 s on six cores. CI (`HOME=$(mktemp -d) bash .ci/run` on a clean clone of bc33a6d, held to two cores with taskset) took 242 s in all, of which the block's sign-off took 112 s and the unit tests 84 s.
