# Sizing of LNA10G

LNA10G is a single-stage inductively degenerated cascode LNA centred at 10 GHz, with the bandwidth regulation of "A power efficient bandwidth regulation technique for a low-noise high-gain RF wideband amplifier" (section 2). Fortank sizes it from designs/lna10g.tcl with `bin/fortank size designs/lna10g.tcl` and writes netlist/lna10g.spice, the coupling of its spirals in netlist/lna10g.coupling.spice and build/lna10g/params.tcl. Every figure in this note was printed by that command on commit 9e735bb, whose sizes are the committed ones, and the floorplan and coupling on fa25253, unless another run is named.

## Circuit

| part | netlist | value written |
|---|---|---|
| M1, input device | XM1 | sg13_lv_nmos, w = 96 um, ng = 48, l = 0.13 um |
| M2, cascode | XM2 | sg13_lv_nmos, w = 96 um, ng = 48, gate on VDD through Rcas |
| Mb, bias diode | XMB | sg13_lv_nmos, w = 4 um, ng = 2 (mirror ratio 24) |
| M3, bandwidth switch | XM3 | sg13_lv_pmos, w = 1000 um, ng = 500, across Rtank |
| Rref, Rbias | XRREF, XRBIAS | rppd, 1 x 7.95 um (set by simulation) and 1 x 19.18 um (5 kohm) |
| Ccoup | XCCOUP_1 | cmim, 25.77 um square, 1 pF |
| Lg | XLG | spiral, w 8, s 5, d 169.47 um, 2 turns, 1.572 nH and Q 19.5 at 10 GHz |
| Ls | XLS | spiral, w 5, s 2.1, d 78.83 um, 1 turn, 0.206 nH and Q 8.2 |
| Ltank | XLTANK | spiral, w 8, s 5, d 117.92 um, 2 turns, 1.000 nH and Q 17.7 |
| Rtank | XRTANK | rppd, 29 x 0.52 um, 7.06 ohm aimed at |
| Ctank | XCTANK_1 | cmim, 181.3 fF, from the drain to VDD across Ltank and Rtank |
| Cm1, Lm, Cm2 | XCM1_1, XLM, XCM2_1 | 1 pF, spiral w 8, s 5, d 243.24 um, 2 turns (2.599 nH, Q 20.5), 88.2 fF |
| Rcas, Ccas | XRCAS, XCCAS_1 | 2 kohm and 2 pF on M2's gate |
| Cbyp, Rbyp | XCBYP_1 to _6, XRBYP | 20 pF in six units in series with 2 ohm, VDD to VSS |

The spiral sizes are inner diameters, and every spiral has 40 um of straight lead on its octagon side (the underpass lead follows from the turns). Inductances and Q are the spiral model's effective series values at 10 GHz, with the capacitance between the terminals included.

## How the block is sized

The corner points come from the locked limits file: the tt, ss and ff corners, each at -40, 27 and 125 C and at 1.08, 1.2 and 1.32 V, 27 points in all. At each point one ngspice operating point is run of the devices as they will be drawn (one instance each with its total width and finger count, 2 um fingers, rfmode 0), biased as in the block: the reference resistor from VDD into Mb, Rbias into M1's gate, M2's gate on VDD. M1's gate sees the port through the input network and its source the degeneration, so that M2's drain node is measured with the block's terminations. Each run has its own folder under build/lna10g/op and one thread, and up to `--jobs` runs go at once.

The sizing runs twice. The first pass biases M1 through Ccoup and the port alone. The second biases and measures the devices with the spirals that the first pass drew, with their series branches as the inductor model has them: the drawn DC resistance, which sets the bias, and the skin branch, which brings the series R to its stated value at 10 GHz. In each pass:

1. The reference resistor's length is set by up to eight secant steps on the operating point at tt, 27 C and 1.2 V, until M1 draws 4.8 mA within 0.2 %.
2. The gate capacitance is Cgs + (1 + gm1/gm2) Cgd, with Cgs = cgs + cgsol and Cgd = cgd + cgdol of M1, because PSP reports the overlap apart. The paper's equation 4 then gives Ls for a real part of 50 ohm less the series R of both spirals, and equation 3 set to zero gives Lg. Three passes settle the spirals' R.
3. The tank's series R in narrow mode is Ltank's R plus M3's on-resistance. Equation 5 gives Q and equation 8 the parallel load Q^2 R, to which the drain node's own loss and Ltank's substrate loss are added.
4. The output network presents that parallel resistance at the drain, with the shunt coil's own loss and terminal capacitance taken into it. Where a drawable coil gives the shunt inductance that an L-section from the 50 ohm load needs (series Cm2, shunt Lm), it is that L-section with Cm1 as a DC block. Otherwise it is a T: the largest coil that can be drawn is Lm, Cm2 gives the middle node the largest resistance that the load can reach through it, and Cm1 brings the drain's conductance to the tank's, at the cost of a capacitive susceptance at the drain that Ctank gives up (see "Self-resonance of the drawn coils").
5. Ctank takes what the drain node still lacks of 1 / (w^2 Ltank) after M2's drain node, Ltank's terminal and the output network (equation 16).
6. Rtank, seen through M3's off capacitance, lowers the tank's parallel resistance until the loaded Q in wide mode is 1.3 times lower than in narrow mode.
7. Each inductance becomes a spiral of a class that the leaf work proved readable by the LVS deck (1, 2 or 3 turns at w = 5 um, s = 2.1 um, or 2 turns at w = 8 um, s = 5 um). The current-sheet expression of "Simple accurate expressions for planar spiral inductances" (section III, octagon) gives the first diameter, and the spiral model, which is held to the field solve, sets the diameter for the effective L at 10 GHz. A class is drawn only within the inner diameters at which it is field-solved (60 to 200 um for one narrow turn, 60 to 150 um for two, 60 to 120 um for three, 85 to 200 um for two wide turns), and only where the model's self-resonance is 31.5 GHz or more: 30 GHz, the top of the band over which K and B1 are judged, and the 5 % within which the model is held to the solve. Among the classes that reach the L the one with the highest Q is taken. The current-sheet expression alone reads 10 to 13 % above the solve, so it does not size the drawn spiral.

Capacitors become square MIM units of at most 50 um, repeated as separate instances, and resistors single rppd instances at least 1 um wide, from the kit's area and edge capacitance and a fit of the rppd model at the typical corner (R = (257 l + 70) / w, within 1.2 % from 0.5 to 20 um).

## Design choices

| setting | value | reason |
|---|---|---|
| current | 4.8 mA in M1 at tt, 27 C, 1.2 V | the plan's budget. The worst supply current over the 27 points is then 7.57 mA against the 8 mA row |
| mirror_fingers | 2 | a ratio of 24 keeps the reference branch at 0.2 mA |
| switch_fingers | 500 | 1 mm of M3, inside the 0.6 to 1.5 mm window of the design review. Ron is 1.98 ohm and the off capacitance 586 fF at tt |
| ltank | 1.0 nH | the plan's value. With 1.5 nH the output coil grows to 4.6 nH |
| ccoup, cblock | 1 pF each | Ccoup sets Lg through equation 3. cblock is Cm1 where the output network is an L-section; LNA10G's is a T, which sizes Cm1 itself |
| rbias | 5 kohm | the paper's moderate bias feed |
| cbypass, rbypass, rcascode, ccascode | 20 pF, 2 ohm, 2 kohm, 2 pF | the damped supply bypass and the cascode gate's RC feed (design review, finding 6) |

The input pair uses the kit's rfmode 0. The study "rfmode of the LNA10G input pair" (studies/rfmode) shows that the ng = 48 instance in rfmode 1 disagrees with its own 48-finger split by a factor of 20 in gate resistance and 3.1 dB in NF contribution, and that its operating-point capacitances miss the input capacitance that AC shows.

## Figures at the sizing point

From `fortank size designs/lna10g.tcl` on commit 8576a32.

| quantity | value |
|---|---|
| gate capacitance Cgs + (1 + gm1/gm2) Cgd | 166.2 fF |
| gm1, gm2 | 35.07 mS, 34.64 mS |
| gm1 Ls / Cin | 39.4 ohm |
| series R of Lg and Ls | 10.6 ohm |
| M2's drain node (AC, with M1 under it) | 65.7 fF |
| tank Q in narrow mode | 10.96 |
| tank parallel resistance | 497 ohm |
| output network | T, Cm1 47.9 fF, Cm2 141.3 fF |
| Ctank | 146.5 fF |

## Over the 27 points

The tool prints every point. The extremes, with the point that is worst for each quantity's sense (`fortank size` on commit 8576a32; the device rows are those of the run before it within rounding):

| quantity | least | greatest | worst |
|---|---|---|---|
| M1 drain current | 2.89 mA (ss, -40 C, 1.08 V) | 7.24 mA (ff, 125 C, 1.32 V) | greatest |
| supply current | 3.04 mA (ss, -40 C, 1.08 V) | 7.57 mA (ff, 125 C, 1.32 V) | greatest |
| gm1 | 24.0 mS (ss, 125 C, 1.08 V) | 46.9 mS (ff, -40 C, 1.32 V) | least |
| gate capacitance | 156.2 fF (ss, 125 C, 1.08 V) | 176.7 fF (ff, -40 C, 1.08 V) | greatest |
| M2's drain node | 63.2 fF (ss, -40 C, 1.08 V) | 69.4 fF (ff, 125 C, 1.32 V) | greatest |
| M1's Vds | 0.328 V (ss, -40 C, 1.08 V) | 0.580 V (ff, 125 C, 1.32 V) | least |
| M3 on-resistance | 1.32 ohm (ff, -40 C, 1.32 V) | 2.88 ohm (ss, 125 C, 1.08 V) | greatest |
| real part by equation 4 | 39.4 ohm (ss, 125 C, 1.08 V) | 60.3 ohm (ff, -40 C, 1.32 V) | least |
| tank centre by equation 16 | 9.721 GHz (ss, 125 C, 1.32 V) | 10.300 GHz (ff, -40 C, 1.08 V) | both |

The tank centre moves by -2.8 to +3.0 %, and most of it is the MIM corner (the kit's cmim is 10 % larger at wcs and 10 % smaller at bcs). The devices alone move it by under 1 %. The real part by equation 4 follows gm1 and spans 39 to 60 ohm.

## Figures against a second simulation

tests/operating.test compares each kind of figure in the table with a separate ngspice run of its own (tt, 27 C, 1.2 V, M1 at 4.8 mA). The figures below are the table it printed in `tclsh tests/all.tcl` on the netlist and model of commit 8576a32. The estimates are compared with the netlist that the tool writes into the test's scratch folder, driven at RFIN with 50 ohm at RFOUT.

| figure | tool | second simulation | ratio |
|---|---|---|---|
| gate capacitance (AC at 1 GHz) | 166.1 fF | 160.9 fF | 1.032 |
| gm1 | 35.07 mS | 35.07 mS | 1.000 |
| M2's drain, source held (cdd + cgdol + cjd) | 55.62 fF | 57.06 fF | 0.975 |
| M2's drain node at 10 GHz, capacitance | 63.13 fF | 63.13 fF | 1.000 |
| M2's drain node at 10 GHz, conductance | 332.8 uS | 334.0 uS | 0.996 |
| M3 on-resistance | 1.979 ohm | 1.967 ohm | 1.006 |
| M3 off capacitance | 585.5 fF | 585.5 fF | 1.000 |
| real part of Zin at 10 GHz | 50.0 ohm | 48.3 ohm | 1.035 |
| tank centre | 9.999 GHz | 9.921 GHz | 1.008 |
| supply current | 5.031 mA | 5.031 mA | 1.000 |

Leaving out cgsol, the Miller factor or its sign misses the AC gate capacitance by 23 to 50 %, so the comparison has teeth. The real part now lies within its 10 % bound. On the netlist before (commit 9136730's run) the block read 44.8 ohm against the tool's 50 ohm, a listed miss: the paper's equation leaves out the feedback of the resonant drain through the cascode, and the block had read 48.2 ohm before the tool took the output coil's capacitance into the tank. With the T output network the block reads 48.3 ohm. Which part of the change closed it was not studied apart, so the equation's gap may open again with another output network.

## Floorplan and coupling

Fortank places the four spirals around a square device area, one on each side with its leads toward the devices: Lg to the west (RFIN's side), Lm to the east (RFOUT's side), Ltank to the north and Ls to the south under M1. Each octagon stands one lead length (40 um) off the device area, and both lead ends land on its edge. The device area is sized from the leaves' footprints at half fill (MIM units with 2 um around the plate, rppd bodies with their contacts, fingers at the gate pitch), 211 um square for LNA10G. Each spiral slides along its side in 20 um steps, every placement that keeps 30 um of clear space (coil to coil, coil to another spiral's leads and coil to the device area) is tried, and the one whose largest coupling coefficient is least is kept, the smaller block breaking a tie. The places go into build/lna10g/params.tcl as `floorplan` (centres, turns of the leaf counterclockwise, sides, the device area and the block's size), and the layout is to place the spirals there. The figures below were printed by `bin/fortank size designs/lna10g.tcl` on commit fa25253.

| spiral | centre x, y (um) | turn | side |
|---|---|---|---|
| Lg | 105.7, 174.3 | 90 | west |
| Ls | 357.0, 44.4 | 180 | south |
| Ltank | 317.0, 459.8 | 0 | north |
| Lm | 645.1, 194.3 | 270 | east |

The block is 788 x 540 um (0.43 mm2), and the least clear space is 40.0 um, from Lg to the device area.

The mutual inductance of a pair is the sum of the segment code's mutual inductances (fortank/spiral.tcl) over every pair of placed segments, leads and bridges included, less the same sum with the second spiral's image in the die's backside. The backside is taken as ground 184 um under the silicon's top, as in the field-solve stack, and the image carries the opposite current. For coils 400 um apart the image adds about 40 % to the free-space coupling (Ltank and Lm at the floorplan of 9e735bb: -4.65 pH free and -6.47 pH with the image, from em/pair.tcl on fa25253). k is M over the root of both main inductors (l1 of inductor2):

| pair | M (pH) | k |
|---|---|---|
| Lg, Ltank | -4.969 | -0.00438 |
| Lg, Lm | -3.300 | -0.00190 |
| Lg, Ls | -1.865 | -0.00364 |
| Ltank, Lm | -6.076 | -0.00432 |
| Ltank, Ls | 0.004 | +0.00001 |
| Lm, Ls | -2.760 | -0.00434 |

Side by side with their current in the same sense, two coils couple negatively. The octagons sit at the corners of the device area rather than face to face, so the largest k is 0.0044, against about 0.02 for two coils facing each other 30 um apart. tests/floorplan.test holds the pair code to Neumann's formula for two parallel bars and for a bar and its image, and to a midpoint sum over two placed coils and over a coil and the other's image, with both orders.

ngspice couples no inductors of two instances from inside a subcircuit (a K line there naming xlg.l1 or l.xlg.l1 fails with "coupling to non-existent inductor"). The K lines therefore name the flattened inductors of the block's instance xdut (l.xdut.xlg.l1) in a file of their own, which signoff/lna10g.toml includes at every deck's top level, and every bench names its instance of the block xdut. The block's subcircuit keeps no K line, so LVS sees the same devices as before. tests/test_benches.py checks that the configuration includes the file, that every bench names the block xdut, and that ngspice takes the K lines, which move the input impedance at tt by 4.9 ohm (that test's deck run by hand on fa25253). The extracted netlist will carry the same lines for as long as our extraction names the spirals as the schematic does.

`make em-pair` solves the pair with the largest k as one four-port layout and compares it (note "Field solve of the spiral test cells", Coupling of two spirals).

## Drawn DC resistance and coupling against the first netlist

studies/floorplan/run.sh runs the sp bench at the 27 points on five netlists, on commit fa25253: the first netlist with its own model (commit 38bc5a4), its sizes with the model's drawn DC resistance (once with the skin branch on TC1 of the metal and once on its square root, as the model has it), the same with the coupling, and the netlist that Fortank writes now, re-sized with both. S21 is the worse of the two supplies, each S11 edge the worse of the two, and Re(Zin) is at 10 GHz with the ideal supply.

| netlist | Idd at ff, 125 C, 1.32 V | S21 tt, worst | S11 at 9 GHz tt, worst | S11 at 11 GHz tt, worst | Re(Zin) tt, worst | least K |
|---|---|---|---|---|---|---|
| first | 7.461 mA | 12.67, 8.71 dB | -9.08, -8.37 dB | -18.16, -13.83 dB | 44.8, 36.8 ohm | 3.09 |
| drawn DC R, branch on TC1 | 7.775 mA | 12.77, 8.67 dB | -9.15, -8.87 dB | -18.39, -14.09 dB | 45.0, 35.9 ohm | 3.07 |
| drawn DC R | 7.775 mA | 12.77, 9.06 dB | -9.15, -8.55 dB | -18.39, -14.17 dB | 45.0, 36.8 ohm | 3.17 |
| and the coupling | 7.775 mA | 12.59, 8.92 dB | -9.43, -8.71 dB | -17.09, -12.56 dB | 46.4, 36.4 ohm | 2.45 |
| written, re-sized | 7.569 mA | 12.52, 8.84 dB | -9.40, -8.69 dB | -17.16, -12.62 dB | 46.2, 36.3 ohm | 2.46 |

The worst points are ss, 125 C, 1.08 V for S21 and ff, 125 C, 1.08 V for S11 at 9 GHz (tt, -40 C, 1.08 V with the branch on TC1), ff, -40 C, 1.32 V for S11 at 11 GHz and for K, and ff, -40 C, 1.08 V for Re(Zin).

- The drawn DC resistance raises Idd at ff, 125 C, 1.32 V by 0.31 mA with the reference unchanged, as the design review found (7.79 mA). The re-sized netlist takes 0.32 um more of Rref to bring M1 back to 4.8 mA at tt, which leaves 7.57 mA.
- The square-root law of the skin branch is worth 0.39 dB of S21 at ss, 125 C, 1.08 V against TC1 on the branch.
- The coupling costs 0.14 dB of S21 at the worst point, moves S11 at 11 GHz by 1.6 dB at its worst point and raises S12 by 2.5 dB at tt (-32.3 to -29.8 dB), which lowers the least K from 3.17 to 2.45.
- S11 still misses at 9 GHz everywhere. The centring is left to the schematic closure.

## Self-resonance of the drawn coils

The spiral model now holds the self-resonance within 5 % of the field solve on every spiral whose solve is committed, test cell or not (note "Field solve of the spiral test cells"), but reads it 5.2 to 10.8 % high on four of five coils between the solved diameters whose solves are not in this repository ("Fortank architecture", section "Inductor model"). On it, the coils of the netlist before (commit 75d97d2) resonate lower than that netlist's model put them: its gate coil, 2 wide turns at d = 169.47 um, at 30.4 GHz, and its output coil, 2 wide turns at d = 243.24 um, beyond the solved span, where the first model put it at 19.2 GHz. No class draws the 2.23 nH of that output coil with its self-resonance at 31.5 GHz or more, and the largest coil that can be drawn is 3 narrow turns at about 1.7 nH effective at 10 GHz. An L-section needs at least 1.59 nH of shunt inductance at a 50 ohm load (X = R / sqrt(R / 50 - 1) is least, 100 ohm, at R = 100 ohm) and 2.6 nH effective at LNA10G's 497 ohm (X = 166 ohm), so the output network became a T with Cm1 sized (size::t_section). The drain then sees a capacitive susceptance that Ctank gives up: Ctank falls from 181 fF to 146.5 fF. The gate coil became 3 narrow turns at d = 84.39 um (Q 10.9 at 10 GHz, against 16.6 for 2 wide turns at d = 169.42 um, whose model resonates at 30.4 GHz, under 31.5 GHz), so the series R of Lg and Ls rose from 6.6 to 10.6 ohm and the real part that M1 must give fell.

The sp bench at both points, on the netlist before and the one written now (studies/resonance/run.sh on commit 8576a32; each netlist with its own model and coupling, narrow mode, the worse of the ideal and the supplied run):

| netlist | figure | tt, 27 C, 1.2 V | ss, 125 C, 1.08 V |
|---|---|---|---|
| before (75d97d2) | S21 (dB) | 12.52 | 8.84 |
|  | S11 at 9 GHz (dB) | -9.40 | -9.18 |
|  | S11 at 11 GHz (dB) | -17.16 | -22.06 |
|  | least K, narrow mode | 3.30 | 4.81 |
| written now | S21 (dB) | 12.80 | 9.14 |
|  | S11 at 9 GHz (dB) | -10.63 | -9.34 |
|  | S11 at 11 GHz (dB) | -15.05 | -22.08 |
|  | least K, narrow mode | 3.88 | 6.05 |

The match moved toward 9 GHz (1.2 dB better at the 9 GHz edge at tt, 2.1 dB worse at 11 GHz), and S21 at the gain-limited point rose by 0.3 dB. Which change moved the match was not studied apart. The match is still off centre, and S11 still misses at the 9 GHz edge (-9.34 dB at ss, 125 C, 1.08 V at worst over the 27 points, in `signoff run signoff/lna10g.toml` on the netlist and model of 8576a32). The bandwidth ratio fell from 1.248 to 1.123 at its worst point, ff, 125 C, 1.08 V (1.123 to 1.201 over the 27 points in the same run). The sizing's wide-mode step sets Rtank from the tank's conductance and the output network's at 10 GHz only, and the T network's conductance at the drain changes faster with frequency than the L-section's did; that reading was not checked by a run of its own. S11 over 30 mismatch samples at tt now meets its row. Its closure is the next work (schematic closure at the 27 points), which will also weigh the gate coil's lower Q against a larger Ccoup or more input fingers, which would let Lg shrink to a wide coil that resonates high enough.

## Open points

- The supply current peaks at 7.57 mA at ff, 125 C and 1.32 V, 0.43 mA inside its row.
- The equations do not see the spirals' terminal capacitance at the gate and the source, the bias feed or the MIM units' bottom plates.
- The device area is an estimate from footprints. The layout will show whether 211 um holds the devices and their routes.
