# Sizing of LNA10G

LNA10G is a single-stage inductively degenerated cascode LNA centred at 10 GHz, with the bandwidth regulation of "A power efficient bandwidth regulation technique for a low-noise high-gain RF wideband amplifier" (section 2). Fortank sizes it from designs/lna10g.tcl with `bin/fortank size designs/lna10g.tcl` and writes netlist/lna10g.spice, the coupling of its spirals in netlist/lna10g.coupling.spice and build/lna10g/params.tcl. M1 is biased from a beta multiplier, and the design file holds the values that the bias study's refinement with that reference found and wrote under its heading "REFINED" (section "Bias", `studies/bias/refine.sh 4` on commit b5dd588, committed as 8ce9d1e). The circuit table, the figures at the sizing point, the figures over the 27 points and the floorplan are those that `bin/fortank size designs/lna10g.tcl` printed on 8ce9d1e, unless another run is named. The section "Refinement" records the first refinement, with the resistor reference and Ccoup moved freely (8cca16d).

## Circuit

| part | netlist | value written |
|---|---|---|
| M1, input device | XM1 | sg13_lv_nmos, w = 96 um, ng = 48, l = 0.13 um |
| M2, cascode | XM2 | sg13_lv_nmos, w = 96 um, ng = 48, gate on VDD through Rcas |
| Mb, bias diode | XMB | sg13_lv_nmos, w = 4 um, ng = 2 (mirror ratio 24) |
| M3, bandwidth switch | XM3 | sg13_lv_pmos, w = 1200 um, ng = 600, across Rtank, gate on gate3 (on 7fc43c3) |
| Rswitch | XRSW | rppd, 1 x 38.64 um (10 kohm), from WIDE to M3's gate |
| beta multiplier | XMN1, XMN2, XMP1, XMP2, XMP3 | sg13_lv_nmos 2 um (1 finger) and 16 um (8 fingers) at 0.13 um; sg13_lv_pmos 32, 32 and 128 um at 1 um, XMP3 into Mb |
| XRS | XRS | rppd, 1 x 10.31 um (set by simulation), in XMN2's source |
| start-up | XMS1, XMS2, XMS3 | sg13_lv_pmos 1 x 10 um, sg13_lv_nmos 1 x 0.13 um twice |
| Rbias | XRBIAS | rppd, 1 x 19.18 um (5 kohm) |
| Ccoup | XCCOUP_1 | cmim, 36.46 um square, 2 pF |
| Lg | XLG | spiral, w 5, s 2.1, d 81.00 um, 3 turns, 1.510 nH and Q 10.9 at 10 GHz |
| Ls | XLS | spiral, w 5, s 2.1, d 103.64 um, 1 turn, 0.273 nH and Q 9.0 |
| Ltank | XLTANK | spiral, w 8, s 5, d 120.47 um, 2 turns, 1.000 nH and Q 16.7 |
| Rtank | XRTANK | rppd, 10 x 0.54 um, 21 ohm aimed at (on 7fc43c3) |
| Ctank | XCTANK_1 | cmim, 9.55 um square, 138.3 fF, from the drain to VDD across Ltank and Rtank |
| Cm1, Lm, Cm2 | XCM1_1, XLM, XCM2_1 | T network: 48.8 fF (on 7fc43c3), spiral w 5, s 2.1, d 88.18 um, 3 turns (1.685 nH, Q 11.0) to VSS, 141.3 fF |
| Rcas, Ccas | XRCAS, XCCAS_1 | 2 kohm and 2 pF on M2's gate |
| Cbyp, Rbyp | XCBYP_1 to _6, XRBYP | 20 pF in six units in series with 2 ohm, VDD to VSS |

XMS1 was 0.15 um wide in the bias study. Our PMOS finger cannot draw a finger under 0.3 um, where the contact column fits, so the layout draws XMS1 at 1 um, and the start-up rows still hold on the schematic (least supply current 1 us after release 2.92 mA at ss, -40 C, 1.08 V, `signoff sim signoff/lna10g.toml startup --schematic`, run on the tree of commit 63ca5fe).

The spiral sizes are inner diameters, and every spiral has 40 um of straight lead on its octagon side (the underpass lead follows from the turns). Inductances and Q are the spiral model's effective series values at 10 GHz, with the capacitance between the terminals included.

## How the block is sized

The corner points come from the locked limits file: the tt, ss and ff corners, each at -40, 27 and 125 C and at 1.08, 1.2 and 1.32 V, 27 points in all. At each point one ngspice operating point is run of the devices as they will be drawn (one instance each with its total width and finger count, 2 um fingers, rfmode 0), biased as in the block: the reference resistor from VDD into Mb, Rbias into M1's gate, M2's gate on VDD. M1's gate sees the port through the input network and its source the degeneration, so that M2's drain node is measured with the block's terminations. Each run has its own folder under build/lna10g/op and one thread, and up to `--jobs` runs go at once.

The sizing runs twice. The first pass biases M1 through Ccoup and the port alone. The second biases and measures the devices with the spirals that the first pass drew, with their series branches as the inductor model has them: the drawn DC resistance, which sets the bias, and the skin branch, which brings the series R to its stated value at 10 GHz. In each pass:

1. The reference resistor's length is set by up to eight secant steps on the operating point at tt, 27 C and 1.2 V, until M1 draws 4.8 mA within 0.2 %.
2. The gate capacitance is Cgs + (1 + gm1/gm2) Cgd, with Cgs = cgs + cgsol and Cgd = cgd + cgdol of M1, because PSP reports the overlap apart. The paper's equation 4 then gives Ls for a real part of 50 ohm less the series R of both spirals, and equation 3 set to zero gives Lg. Three passes settle the spirals' R.
3. The tank's series R in narrow mode is Ltank's R plus M3's on-resistance and the drawn wiring of M3's path (the design setting switch_wiring). Equation 5 gives Q and equation 8 the parallel load Q^2 R, to which the drain node's own loss and Ltank's substrate loss are added.
4. The output network presents that parallel resistance at the drain, with the shunt coil's own loss and terminal capacitance taken into it. Where a drawable coil gives the shunt inductance that an L-section from the 50 ohm load needs (series Cm2, shunt Lm), it is that L-section with Cm1 as a DC block. Otherwise it is a T: the largest coil that can be drawn is Lm, Cm2 gives the middle node the largest resistance that the load can reach through it, and Cm1 brings the drain's conductance to the tank's, at the cost of a capacitive susceptance at the drain that Ctank gives up (see "Self-resonance of the drawn coils").
5. Ctank takes what the drain node still lacks of 1 / (w^2 Ltank) after M2's drain node, Ltank's terminal and the output network (equation 16).
6. Rtank, seen through M3's off capacitance, lowers the tank's parallel resistance until the loaded Q in wide mode is 1.3 times lower than in narrow mode.
7. Each inductance becomes a spiral of a class that the leaf work proved readable by the LVS deck (1, 2 or 3 turns at w = 5 um, s = 2.1 um, or 2 turns at w = 8 um, s = 5 um). The current-sheet expression of "Simple accurate expressions for planar spiral inductances" (section III, octagon) gives the first diameter, and the spiral model, which is held to the field solve, sets the diameter for the effective L at 10 GHz. A class is drawn only within the inner diameters at which it is field-solved (60 to 200 um for one narrow turn, 60 to 150 um for two, 60 to 120 um for three, 85 to 200 um for two wide turns), and only where the model's self-resonance is 31.5 GHz or more: 30 GHz, the top of the band over which K and B1 are judged, and the 5 % within which the model is held to the solve. Among the classes that reach the L the one with the highest Q is taken. The current-sheet expression alone reads 10 to 13 % above the solve, so it does not size the drawn spiral.

Capacitors become square MIM units of at most 50 um, repeated as separate instances, and resistors single rppd instances at least 1 um wide, from the kit's area and edge capacitance and a fit of the rppd model at the typical corner (R = (257 l + 70) / w, within 1.2 % from 0.5 to 20 um).

## Design choices

| setting | value | reason |
|---|---|---|
| current | 4.35 mA in M1 at tt, 27 C, 1.2 V | with the beta multiplier, the most that keeps the supply current under 7.5 mA at ff, 125 C, 1.32 V (7.29 mA). The resistor reference took the plan's 4.8 mA |
| reference | beta | the beta multiplier holds gm1 and the supply current over the corners better than Rref (section "Bias") |
| mirror_fingers | 2 | a ratio of 24 keeps Mb's branch at 0.2 mA |
| switch_fingers | 600 | set by the sp bench on our extraction with the wire resistance of tank, VDD and drain2 (before bypass and VSS were added) at ss and ff, 125 C, 1.08 V, where the bandwidth ratio is least, because M3's off capacitance across Rtank costs the wide mode more than its on-resistance costs the narrow one. With Rtank at 21 ohm, 700, 650 and 600 fingers gave 1.279, 1.307 and 1.337 at ss and 1.268, 1.286 and 1.305 at ff, and on the kit's matching extraction styles (ss on ngspice(hrhc), ff on ngspice(lrlc)) 1.245, 1.278 and 1.310 at ss and 1.283, 1.298 and 1.313 at ff, with S21 at ss, 125 C, 1.08 V of 2.18, 2.13 and 2.14 dB. An earlier scan with Rtank at 18.5 ohm on the layout before the Metal2 strip along M3's top row of ties gave 1.263 and 1.252 for 781 fingers and 1.231 and 1.228 for 860. With 700 fingers, Rtank at 16, 18.5 and 21 ohm gave 1.306, 1.304 and 1.295 at ss and 1.268, 1.278 and 1.282 at ff (before switch_wiring moved Cm1), so 21 ohm was kept. These scans are `signoff sim signoff/lna10g.toml sp` at those points on working trees between commits 2c86cf2 and 7fc43c3, each sized and drawn anew, and were not committed as trees of their own. At 550 fingers the layout generator stopped. Ron is 1.65 ohm and the off capacitance 703 fF at tt |
| switch_wiring | 0.72 ohm | M3's drawn wiring from Ltank's lead to Ctank's lower plate, read off our extraction by extract/wiring.py, added to the tank's series R in narrow mode and to the refinement's extraction estimate |
| rswitch | 10 kohm | M3's gate is fed from WIDE through an rppd resistor, so that in wide mode its gate overlap capacitances sit in series across Rtank instead of to ground, with a pole near 10 to 18 MHz (note "Benches of LNA10G", section Poles) |
| ltank | 1.0 nH | the plan's value. With 1.5 nH the output coil grows to 4.6 nH |
| ccoup, cblock | 2 pF, held; 1 pF | Ccoup sets Lg through equation 3. 2 pF gave better S11, S21 and NF than 1 pF and the 1.267 pF that the first refinement found (section "Input Q"). cblock is Cm1 where the output network is an L-section; LNA10G's is a T, which sizes Cm1 itself |
| rbias | 5 kohm | the paper's moderate bias feed |
| cbypass, rbypass, rcascode, ccascode | 20 pF, 2 ohm, 2 kohm, 2 pF | the damped supply bypass and the cascode gate's RC feed (design review, finding 6) |

The input pair uses the kit's rfmode 0. The study "rfmode of the LNA10G input pair" (studies/rfmode) shows that the ng = 48 instance in rfmode 1 disagrees with its own 48-finger split by a factor of 20 in gate resistance and 3.1 dB in NF contribution, and that its operating-point capacitances miss the input capacitance that AC shows.

## Figures at the sizing point

From `fortank size designs/lna10g.tcl` on 8ce9d1e. Ls and Ctank are the refined values, so gm1 Ls / Cin is no longer the 50 ohm less the series R that equation 4 would set: the refinement holds the worse S11 edge at the ss and ff points, where gm1 is lowest and highest, not the real part at tt.

| quantity | value |
|---|---|
| M1's current | 4.35 mA |
| gate capacitance Cgs + (1 + gm1/gm2) Cgd | 164.9 fF |
| gm1, gm2 | 33.14 mS, 32.59 mS |
| gm1 Ls / Cin | 54.8 ohm |
| series R of Lg and Ls | 10.6 ohm |
| M2's drain node (AC, with M1 under it) | 64.9 fF |
| tank Q in narrow mode | 12.51 |
| tank parallel resistance | 557 ohm |
| output network | T, Cm1 44.8 fF, Cm2 141.3 fF |
| Ctank | 138.3 fF |

## Over the 27 points

The tool prints every point. The extremes, with the point that is worst for each quantity's sense (`fortank size designs/lna10g.tcl` on 8ce9d1e):

| quantity | least | greatest | worst |
|---|---|---|---|
| M1 drain current | 2.71 mA (ss, -40 C, 1.08 V) | 6.82 mA (ff, 125 C, 1.32 V) | greatest |
| supply current | 2.92 mA (ss, -40 C, 1.08 V) | 7.29 mA (ff, 125 C, 1.32 V) | greatest |
| gm1 | 25.3 mS (ss, 125 C, 1.08 V) | 41.1 mS (ff, -40 C, 1.32 V) | least |
| gate capacitance | 155.9 fF (ss, 125 C, 1.32 V) | 176.5 fF (ff, -40 C, 1.08 V) | greatest |
| M2's drain node | 62.6 fF (ss, -40 C, 1.08 V) | 68.2 fF (ff, 125 C, 1.32 V) | greatest |
| M1's Vds | 0.334 V (ss, -40 C, 1.08 V) | 0.589 V (ff, 125 C, 1.32 V) | least |
| M3 on-resistance | 0.84 ohm (ff, -40 C, 1.32 V) | 1.84 ohm (ss, 125 C, 1.08 V) | greatest |
| real part by equation 4 | 54.1 ohm (ss, -40 C, 1.08 V) | 76.1 ohm (ff, 27 C, 1.32 V) | least |
| tank centre by equation 16 | 9.920 GHz (ss, 125 C, 1.32 V) | 10.494 GHz (ff, -40 C, 1.08 V) | both |

With the beta multiplier gm1 spans 25.3 to 41.1 mS, where Rref gave 24.0 to 46.9 mS, and the least real part by equation 4 moves from ss, 125 C, 1.08 V to ss, -40 C, 1.08 V, where M1's current is now least. The tank centre by equation 16 moves by -2.7 to +2.9 % about its tt value (10.199 GHz), and most of it is the MIM corner (the kit's cmim is 10 % larger at wcs and 10 % smaller at bcs). The equation reads the tt centre 1.5 % above the sp bench's narrow-mode peak (10.050 GHz), on which the refinement set Ctank within its 0.5 %. The real part by equation 4 reads about 16 % above the block's own at tt (next section).

## Figures against a second simulation

tests/operating.test compares each kind of figure in the table with a separate ngspice run of its own (tt, 27 C, 1.2 V, M1 at the design's current, 4.35 mA, through the beta multiplier). The figures below are the table it printed in `make tests` on the design file and netlist of 8ce9d1e. The estimates are compared with the netlist that the tool writes into the test's scratch folder, driven at RFIN with 50 ohm at RFOUT.

| figure | tool | second simulation | ratio |
|---|---|---|---|
| gate capacitance (AC at 1 GHz) | 164.8 fF | 159.8 fF | 1.031 |
| gm1 | 33.17 mS | 33.17 mS | 1.000 |
| M2's drain, source held (cdd + cgdol + cjd) | 55.59 fF | 56.95 fF | 0.976 |
| M2's drain node at 10 GHz, capacitance | 63.27 fF | 63.28 fF | 1.000 |
| M2's drain node at 10 GHz, conductance | 321.0 uS | 322.2 uS | 0.996 |
| M3 on-resistance | 1.267 ohm | 1.259 ohm | 1.006 |
| M3 off capacitance | 914.9 fF | 914.9 fF | 1.000 |
| real part of Zin at 10 GHz | 65.5 ohm | 56.7 ohm | 1.155 |
| tank centre | 10.20 GHz | 10.18 GHz | 1.002 |
| supply current | 4.663 mA | 4.663 mA | 1.000 |

Leaving out cgsol, the Miller factor or its sign misses the AC gate capacitance by 23 to 50 %, so the comparison has teeth. The real part misses its 10 % bound and operating-5.1 is a listed miss. On the netlist before refinement (8576a32) the paper's real part gave 50.0 ohm against the block's 48.3 ohm. The refinements set Ls about 40 % above the equation's value (0.261 against 0.187 nH on 8cca16d, 0.273 against 0.196 nH now), and the gap grew with it, to 66.0 against 56.7 ohm on 8cca16d and 65.5 against 56.7 ohm now. On the netlist before that (9136730's run) it had been 50 against 44.8 ohm, and the block had read 48.2 ohm before the tool took the output coil's capacitance into the tank, so the drain's load reaches the input through M1's Cgd, which the equation leaves out. How much of today's gap that is was not studied.

## Floorplan and coupling

Fortank places the four spirals around a square device area, one on each side with its leads toward the devices: Lg to the west (RFIN's side), Lm to the east (RFOUT's side), Ltank to the north and Ls to the south under M1. Each octagon stands one lead length (40 um) off the device area, and both lead ends land on its edge. The device area is sized from the leaves' footprints at half fill (MIM units with 2 um around the plate, rppd bodies with their contacts, fingers at the gate pitch), 211 um square for LNA10G. Each spiral slides along its side in 20 um steps, every placement that keeps 30 um of clear space (coil to coil, coil to another spiral's leads and coil to the device area) is tried, and the one whose largest coupling coefficient is least is kept, the smaller block breaking a tie. The places go into build/lna10g/params.tcl as `floorplan` (centres, turns of the leaf counterclockwise, sides, the device area and the block's size), and the layout is to place the spirals there. The figures below were printed by `fortank size designs/lna10g.tcl` on 8ce9d1e.

| spiral | centre x, y (um) | turn | side |
|---|---|---|---|
| Lg | 59.7, 302.1 | 90 | west |
| Ls | 187.9, 56.8 | 180 | south |
| Ltank | 347.9, 491.9 | 0 | north |
| Lm | 479.7, 162.1 | 270 | east |

The block is 543 x 573 um (0.31 mm2), and the least clear space is 40.0 um, from Lg to the device area. On commit fa25253, whose gate and output coils were 2 wide turns of 169 and 243 um, it was 788 x 540 um.

The mutual inductance of a pair is the sum of the segment code's mutual inductances (fortank/spiral.tcl) over every pair of placed segments, leads and bridges included, less the same sum with the second spiral's image in the die's backside. The backside is taken as ground 184 um under the silicon's top, as in the field-solve stack, and the image carries the opposite current. For coils 400 um apart the image adds about 40 % to the free-space coupling (Ltank and Lm at the floorplan of 9e735bb: -4.65 pH free and -6.47 pH with the image, from em/pair.tcl on fa25253). k is M over the root of both main inductors (l1 of inductor2):

| pair | M (pH) | k |
|---|---|---|
| Lg, Ltank | -2.279 | -0.00254 |
| Lg, Lm | -0.573 | -0.00062 |
| Lg, Ls | -1.113 | -0.00265 |
| Ltank, Lm | -2.077 | -0.00219 |
| Ltank, Ls | -0.120 | -0.00028 |
| Lm, Ls | -1.053 | -0.00238 |

Side by side with their current in the same sense, two coils couple negatively. The octagons sit at the corners of the device area rather than face to face, so the largest k is 0.0027 (0.0044 on fa25253), against about 0.02 for two coils facing each other 30 um apart. tests/floorplan.test holds the pair code to Neumann's formula for two parallel bars and for a bar and its image, and to a midpoint sum over two placed coils and over a coil and the other's image, with both orders.

ngspice couples no inductors of two instances from inside a subcircuit (a K line there naming xlg.l1 or l.xlg.l1 fails with "coupling to non-existent inductor"). The K lines therefore name the flattened inductors of the block's instance xdut (l.xdut.xlg.l1) in a file of their own, which signoff/lna10g.toml includes at every deck's top level, and every bench names its instance of the block xdut. The block's subcircuit keeps no K line, so LVS sees the same devices as before. tests/test_benches.py checks that the configuration includes the file, that every bench names the block xdut, and that ngspice takes the K lines, which move the input impedance at tt by 4.9 ohm (that test's deck, run on its own on fa25253). The extracted netlist will carry the same lines for as long as our extraction names the spirals as the schematic does.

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

The match moved toward 9 GHz (1.2 dB better at the 9 GHz edge at tt, 2.1 dB worse at 11 GHz), and S21 at the gain-limited point rose by 0.3 dB. Which change moved the match was not studied apart. The match is still off centre, and S11 still misses at the 9 GHz edge (-9.34 dB at ss, 125 C, 1.08 V at worst over the 27 points, in `signoff run signoff/lna10g.toml` on the netlist and model of 8576a32). The bandwidth ratio fell from 1.248 to 1.123 at its worst point, ff, 125 C, 1.08 V (1.123 to 1.201 over the 27 points in the same run). The sizing's wide-mode step sets Rtank from the tank's conductance and the output network's at 10 GHz only, and the T network's conductance at the drain changes faster with frequency than the L-section's did; that reading was not checked by a run of its own. S11 over 30 mismatch samples at tt now meets its row. The refinement below (section "Refinement") moved the match and set Rtank and M3 on the bench, and the input-Q study (section "Input Q") weighs the gate coil's lower Q against a larger Ccoup or more input fingers, which would let Lg shrink to a wide coil that resonates high enough.

## Refinement

The equations size the block at tt, 27 C, 1.2 V. The refinement (step 5 of the sizing tool in "Fortank architecture") moves the passives and the bandwidth switch on the project's own sp bench at the corner points, on the written netlist and on an extraction estimate, and writes what it finds into the design file. `bin/fortank refine designs/lna10g.tcl --jobs 5` made the values committed in 8cca16d. It ran on the tree of dfb8832 with 5 ngspice runs at once, on a machine of 8 cores whose other 3 ran the input-Q study at the same time, and used 2518 sp and noise runs in 1237 s.

### The extraction estimate

`fortank size` and `fortank refine` write build/lna10g/lna10g.estimate.spice: the written netlist with the excess that the leaf test cells' extraction measured, which the transistor model's own operating point does not hold. It is never signed off. Each element names its source in the file:

| element | between | value for LNA10G | source |
|---|---|---|---|
| RXG1 | M1's gate and an inner gate node | 1.98 ohm | M1's gate resistance in rfmode 1, 48 single fingers (study "rfmode of the LNA10G input pair", section "One instance against 48 fingers") |
| CXGS1, CXGD1 | M1's inner gate to its source and to its drain | 18.8 fF each | the outer fringe once a finger, 0.4 fF over 47 finger gaps (note "Leaf cells of LNA10G", section "Drain capacitance of the transistors": 2.8 fF over nmos_array's 7 extra fingers) |
| CXGS2 | M2's gate to its source | 18.8 fF | the same fringe on M2 |
| CXD2 | M2's drain to its gate | 25.6 fF | M2's drain, 25.6 fF over its 48 fingers extracted (same section, 53.3 against 78.9 fF) |
| CXM3 | the tank node to VDD | 148.6 fF | M3's off capacitance, 0.203 of it more extracted (pmos_coff of pmos_array, 1.203 at ss), on 732 fF at tt |

tests/refine.test works out each value by hand from the design and the sizing's operating point.

### The loops

Each pass sizes the block from the design file, then:

1. Centre: Ctank by secant steps on the narrow-mode S21 peak at tt, 27 C, 1.2 V of the written netlist, until the peak lies within 0.5 % of 10 GHz, at most 4 steps. The bench reads the peak on its 25 MHz grid.
2. Match: Lg, Ls and Ccoup by a compass search that minimises the worse S11 edge (the bench's worst from 9 to 11 GHz) over the ss and ff points of the written netlist (finding 17 of the design review). Each step tries every parameter up and down by the step in one batch of runs, moves to the best trial that gains 0.005 dB or more and widens the step by half up to 16 %, or else halves it; a round ends after 16 steps or under 0.25 %. The search runs on the active points, the three worst and the worst of each process as the sizing's worst-corner code picks them, and after each round all 18 points are run and the worst is added, at most 3 rounds.
3. Ratio: for M3 at 0.75, 1, 1.25 and 1.5 times the size the pass starts from, Rtank is scanned on a grid from 8 to 136.7 ohm in steps of 1.5 times, which spans both sides of the ratio's maximum (findings 19 and 20), the maximum is found by 6 steps of golden section between the grid neighbours of the best, and the least Rtank on the rising side that holds the target is found by 6 steps of bisection. The target is the design's 1.3 plus 0.02, the least ratio over the active ss and ff points of both netlists. M3's size that holds it with the highest least S21 on the written netlist is kept.

The match runs on the written netlist alone. On the extraction estimate the added gate capacitance moves the input resonance down, which the re-centring after extraction is to correct; in an earlier run of the same search on a working copy, not kept, the least worst S11 over both netlists stalled near -9.4 dB.

Each loop stops at its step count and reports a miss if its target is not held. In this run every loop held:

| pass | loop | steps | result |
|---|---|---|---|
| 1 | centre | 2 | Ctank 146.5 to 136.5 fF, peak 9.800 to 10.025 GHz |
| 1 | match | 30 (16 and 14 in two rounds) | worst S11 on the active points -9.95 to -11.59 dB on 3 points, -10.73 dB on 4 |
| 1 | ratio | 46 | M3 375, 500, 625, 750 fingers: least ratio 1.332, 1.325, 1.321 and 1.319 (a miss), least S21 8.07, 8.43, 8.64, 8.78 dB; 625 kept |
| 2 | centre | 2 | Ctank 136.5 to 138.9 fF, peak 10.050 to 10.000 GHz |
| 2 | match | 8 | worst S11 -10.72 to -10.73 dB on 3 points |
| 2 | ratio | 40 | M3 469, 625, 781, 938 fingers: least ratio 1.323, 1.325, 1.306 and 1.253 (both misses), least S21 8.43, 8.71, 8.89, 9.03 dB; 625 kept, Rtank 20.34 ohm |

The ratio's maximum in Rtank lay well inside the grid for every M3 size that held (1.725 at 53.7 ohm for 375 fingers, 1.388 at 31.1 ohm for 625), and the kept Rtank lies on its rising side. A larger M3 gives more S21 in narrow mode but a lower maximum ratio, because its off capacitance loads the tank in wide mode, so the ratio sets M3's size.

A plain grid over the same parameters at the same resolution would need far more runs. Ctank at 0.5 % over 10 % either way is 41 runs at one point. Lg, Ls and Ccoup at 0.25 % over the span that the search crossed (Ls moved 40 %, Ccoup 27 %), 40 % either way, is 339 values each, 3.9e7 trials at 18 points, 7.0e8 runs. Rtank at about the bisection's last step (2 to 3 %, taken as 2 %) from 8 to 136.7 ohm is 143 values, for 4 sizes of M3 at 36 points (the ss and ff points of both netlists), 2.1e4 runs. A pass would take about 7.0e8 runs and two passes 1.4e9, against 2518 here, which include the 108 sp and noise runs of the tables below.

### The block at the 27 points

The tables that the run printed for the netlist written from the refined design file (8cca16d), the sp bench in narrow mode and the noise bench, each figure the worse of the ideal and the supplied run. On that commit, as now, `fortank size` on the committed design file wrote the committed netlist again (tests/fortank.test, netlist-1.7). The design has since moved to the bias study's refinement (section "Bias").

On the written netlist:

| point | S11 (dB) | S21 (dB) | NF (dB) | bw_ratio | narrow peak (GHz) | Idd (mA) |
|---|---|---|---|---|---|---|
| tt, -40 C, 1.08 V | -12.75 | 11.74 | 1.62 | 1.483 | 10.075 | 3.715 |
| tt, -40 C, 1.2 V | -12.11 | 12.81 | 1.47 | 1.497 | 10.050 | 4.820 |
| tt, -40 C, 1.32 V | -11.54 | 13.59 | 1.37 | 1.509 | 10.050 | 5.982 |
| tt, 27 C, 1.08 V | -12.08 | 10.92 | 2.18 | 1.461 | 10.025 | 3.932 |
| tt, 27 C, 1.2 V | -12.18 | 11.92 | 2.01 | 1.476 | 10.000 | 5.030 |
| tt, 27 C, 1.32 V | -11.90 | 12.66 | 1.90 | 1.488 | 10.000 | 6.178 |
| tt, 125 C, 1.08 V | -11.19 | 9.35 | 3.12 | 1.429 | 9.975 | 4.205 |
| tt, 125 C, 1.2 V | -11.38 | 10.29 | 2.91 | 1.443 | 9.950 | 5.268 |
| tt, 125 C, 1.32 V | -11.44 | 11.00 | 2.77 | 1.454 | 9.925 | 6.375 |
| ss, -40 C, 1.08 V | -12.49 | 11.34 | 1.72 | 1.544 | 9.825 | 3.046 |
| ss, -40 C, 1.2 V | -12.77 | 12.53 | 1.55 | 1.567 | 9.800 | 4.039 |
| ss, -40 C, 1.32 V | -12.79 | 13.38 | 1.43 | 1.584 | 9.775 | 5.088 |
| ss, 27 C, 1.08 V | -11.70 | 10.39 | 2.33 | 1.514 | 9.775 | 3.213 |
| ss, 27 C, 1.2 V | -11.98 | 11.51 | 2.12 | 1.536 | 9.750 | 4.197 |
| ss, 27 C, 1.32 V | -12.05 | 12.32 | 1.99 | 1.553 | 9.750 | 5.233 |
| ss, 125 C, 1.08 V | -10.77 | 8.70 | 3.34 | 1.471 | 9.725 | 3.446 |
| ss, 125 C, 1.2 V | -11.09 | 9.75 | 3.08 | 1.491 | 9.700 | 4.401 |
| ss, 125 C, 1.32 V | -11.27 | 10.52 | 2.92 | 1.508 | 9.700 | 5.398 |
| ff, -40 C, 1.08 V | -11.14 | 11.94 | 1.52 | 1.414 | 10.350 | 4.609 |
| ff, -40 C, 1.2 V | -10.84 | 12.86 | 1.40 | 1.424 | 10.325 | 5.852 |
| ff, -40 C, 1.32 V | -10.56 | 13.55 | 1.33 | 1.431 | 10.300 | 7.153 |
| ff, 27 C, 1.08 V | -11.77 | 11.16 | 2.06 | 1.401 | 10.275 | 4.848 |
| ff, 27 C, 1.2 V | -11.33 | 12.02 | 1.93 | 1.410 | 10.275 | 6.079 |
| ff, 27 C, 1.32 V | -10.96 | 12.68 | 1.83 | 1.418 | 10.250 | 7.362 |
| ff, 125 C, 1.08 V | -11.33 | 9.62 | 2.98 | 1.378 | 10.225 | 5.123 |
| ff, 125 C, 1.2 V | -11.38 | 10.44 | 2.81 | 1.387 | 10.200 | 6.311 |
| ff, 125 C, 1.32 V | -11.34 | 11.08 | 2.68 | 1.393 | 10.175 | 7.543 |

Worst: S11 -10.56 dB at ff, -40 C, 1.32 V; S21 8.70 dB and NF 3.34 dB at ss, 125 C, 1.08 V; bw_ratio 1.378 at ff, 125 C, 1.08 V; Idd 7.543 mA at ff, 125 C, 1.32 V. The narrow peak at tt, 27 C, 1.2 V lies at 10.000 GHz.

On the extraction estimate:

| point | S11 (dB) | S21 (dB) | NF (dB) | bw_ratio | narrow peak (GHz) | Idd (mA) |
|---|---|---|---|---|---|---|
| tt, -40 C, 1.08 V | -9.15 | 9.32 | 2.06 | 1.427 | 9.400 | 3.715 |
| tt, -40 C, 1.2 V | -9.26 | 10.39 | 1.85 | 1.438 | 9.375 | 4.820 |
| tt, -40 C, 1.32 V | -9.31 | 11.18 | 1.71 | 1.446 | 9.350 | 5.982 |
| tt, 27 C, 1.08 V | -9.63 | 8.40 | 2.71 | 1.407 | 9.400 | 3.932 |
| tt, 27 C, 1.2 V | -9.65 | 9.40 | 2.48 | 1.418 | 9.375 | 5.030 |
| tt, 27 C, 1.32 V | -9.64 | 10.15 | 2.32 | 1.426 | 9.350 | 6.178 |
| tt, 125 C, 1.08 V | -10.26 | 6.73 | 3.82 | 1.377 | 9.400 | 4.205 |
| tt, 125 C, 1.2 V | -10.17 | 7.66 | 3.53 | 1.387 | 9.350 | 5.268 |
| tt, 125 C, 1.32 V | -10.09 | 8.37 | 3.34 | 1.395 | 9.350 | 6.375 |
| ss, -40 C, 1.08 V | -9.52 | 8.33 | 2.23 | 1.463 | 9.200 | 3.046 |
| ss, -40 C, 1.2 V | -9.74 | 9.52 | 1.97 | 1.480 | 9.175 | 4.039 |
| ss, -40 C, 1.32 V | -9.91 | 10.39 | 1.81 | 1.492 | 9.150 | 5.088 |
| ss, 27 C, 1.08 V | -10.08 | 7.36 | 2.94 | 1.440 | 9.175 | 3.213 |
| ss, 27 C, 1.2 V | -10.19 | 8.49 | 2.65 | 1.456 | 9.150 | 4.197 |
| ss, 27 C, 1.32 V | -10.27 | 9.31 | 2.46 | 1.469 | 9.125 | 5.233 |
| ss, 125 C, 1.08 V | -10.79 | 5.67 | 4.14 | 1.405 | 9.175 | 3.446 |
| ss, 125 C, 1.2 V | -10.77 | 6.71 | 3.79 | 1.420 | 9.150 | 4.401 |
| ss, 125 C, 1.32 V | -10.75 | 7.48 | 3.56 | 1.432 | 9.125 | 5.398 |
| ff, -40 C, 1.08 V | -8.44 | 10.05 | 1.90 | 1.385 | 9.625 | 4.609 |
| ff, -40 C, 1.2 V | -8.44 | 10.96 | 1.74 | 1.390 | 9.600 | 5.852 |
| ff, -40 C, 1.32 V | -8.41 | 11.65 | 1.62 | 1.395 | 9.575 | 7.153 |
| ff, 27 C, 1.08 V | -8.86 | 9.13 | 2.52 | 1.367 | 9.625 | 4.848 |
| ff, 27 C, 1.2 V | -8.80 | 9.99 | 2.34 | 1.373 | 9.600 | 6.079 |
| ff, 27 C, 1.32 V | -8.72 | 10.65 | 2.21 | 1.377 | 9.575 | 7.362 |
| ff, 125 C, 1.08 V | -9.43 | 7.44 | 3.58 | 1.340 | 9.625 | 5.123 |
| ff, 125 C, 1.2 V | -9.30 | 8.24 | 3.35 | 1.346 | 9.600 | 6.311 |
| ff, 125 C, 1.32 V | -9.17 | 8.87 | 3.19 | 1.350 | 9.600 | 7.543 |

Worst: S11 -8.41 dB at ff, -40 C, 1.32 V; S21 5.67 dB and NF 4.14 dB at ss, 125 C, 1.08 V; bw_ratio 1.340 at ff, 125 C, 1.08 V.

- bw_ratio holds 1.3 at every point of both netlists, with the worse of both supplies: 1.378 at least on the written netlist and 1.340 on the estimate. The last trial of the ratio loop read 1.325 at least over its active points; the netlist sized again from the design file (its floorplan and coupling planned again and Rtank drawn as 10 x 0.52 um) reads 1.340 on the estimate, a difference that was not traced.
- S11 meets the specification's -10 dB on the written netlist at every point, but not our margin of -11 dB (the next issue's), and S21 at ss, 125 C, 1.08 V has 0.70 dB over its 8 dB limit.
- The estimate costs 1.9 to 3.0 dB of S21 and 0.3 to 0.8 dB of NF, and moves the narrow peak down by 5.7 to 7.0 % (6.25 % at tt, 27 C, 1.2 V, to 9.375 GHz): M2's drain excess and M3's extra off capacitance load the tank, and M1's fringe the input. S11 on the estimate misses -10 dB at 18 of the 27 points because the input resonance moves down with it. These are what the re-centring after extraction must take back; on the estimate the bias issue's S21 margin is already short (5.67 dB at ss, 125 C, 1.08 V).
- The worst S11 on the written netlist (-10.56 dB) is 0.17 dB short of the match loop's last figure (-10.73 dB), because the ratio loop moved Rtank and M3 after it and the final sizing planned the floorplan and coupling again.

## Input Q

The gate coil is the input's largest loss: at 48 fingers and Ccoup of 1 pF its model asks about 1.6 nH, which only 3 narrow turns can draw with the self-resonance at 31.5 GHz or more (Q 10.9, against 16 to 19 for 2 wide turns). More fingers raise the gate capacitance and a larger Ccoup takes less of the series reactance, so both lower the Lg that the match asks. studies/input_q/run.sh refines the block at 40, 48, 56 and 64 fingers of M1, each with Ccoup held at 1 and at 2 pF, with today's reference and the current of 4.8 mA at tt, in one pass of `fortank refine --fixed ccoup --passes 1`. Every variant starts from the equations, with no earlier refined value.

The study ran as `studies/input_q/run.sh 4` on the tree of commit bbea478, 4 ngspice runs at once, while the main refinement used the other cores for its first 20 minutes. Each variant took 1263 to 1652 sp and noise runs in 789 to 926 s, and every loop held its target. That version of `fortank refine` wrote table.csv with a header out of step with its rows (fixed in 813e242), so the header line of each variant's table was replaced by the fixed one before studies/input_q/table.py read it. The rows were written in that column order, and the figures of one row were compared with the variant's printed table. Each figure is the worst over the 27 points, the worse of the ideal and the supplied run.

| M1 fingers | Ccoup | gate coil | netlist | worst S11 (dB) | least S21 (dB) | worst NF (dB) | least bw_ratio |
|---|---|---|---|---|---|---|---|
| 40 | 1 pF | none: no proven class draws 1.937 nH | | | | | |
| 40 | 2 pF | none: no proven class draws 1.807 nH | | | | | |
| 48 | 1 pF | 3 narrow turns, d 86.43 um | schematic | -10.43 | 8.61 | 3.37 | 1.374 |
| | | | estimate | -8.31 | 5.68 | 4.16 | 1.338 |
| 48 | 2 pF | 3 narrow turns, d 80.99 um | schematic | -10.72 | 8.81 | 3.29 | 1.417 |
| | | | estimate | -8.57 | 5.82 | 4.07 | 1.337 |
| 56 | 1 pF | 2 wide turns, d 159.93 um | schematic | -11.66 | 8.33 | 3.09 | 1.375 |
| | | | estimate | -9.47 | 5.37 | 3.96 | 1.332 |
| 56 | 2 pF | 2 wide turns, d 149.41 um | schematic | -11.99 | 8.22 | 3.05 | 1.374 |
| | | | estimate | -9.87 | 5.35 | 3.91 | 1.331 |
| 64 | 1 pF | 2 wide turns, d 148.76 um | schematic | -12.54 | 7.86 | 3.14 | 1.375 |
| | | | estimate | -10.17 | 4.89 | 4.09 | 1.331 |
| 64 | 2 pF | 2 wide turns, d 137.03 um | schematic | -13.14 | 7.81 | 3.10 | 1.375 |
| | | | estimate | -10.73 | 4.91 | 4.04 | 1.330 |

S21, NF and the ratio are worst at ss, 125 C, 1.08 V and ff, 125 C, 1.08 V in every variant. S11 is worst at ff, -40 C, 1.32 V on the schematic and at ff, -40 C, 1.32 V (48 fingers) or 1.08 V (56 and 64) on the estimate. The refined block of the section above (48 fingers, Ccoup moved freely to 1.267 pF, two passes) reads -10.56, 8.70 and 3.34 dB on the schematic.

- At 40 fingers no proven spiral class draws the gate coil that the equations ask, so the block cannot be sized.
- From 56 fingers on, Lg falls within the reach of 2 wide turns (at most 1.477 nH under 31.5 GHz of self-resonance), and the higher Q improves S11 and NF at once: 56 fingers at 2 pF gain 1.3 dB of worst S11 and 0.24 dB of NF over 48 at 2 pF on the schematic.
- Every step in fingers costs S21 at the gain-limited point, 0.3 to 0.6 dB from 48 to 56 and 0.4 to 0.5 dB more to 64, because M1's current stays at 4.8 mA while its gate capacitance grows.
- 2 pF of Ccoup improves S11 by 0.3 to 0.6 dB over 1 pF at every size, at 0.05 to 0.1 dB of S21 from 56 fingers on, and 0.2 dB more S21 at 48 fingers.
- The bandwidth ratio is set by Rtank and M3 and barely moves. No variant meets the S21 limit of 8 dB on the extraction estimate.

We keep 48 fingers. S21 at ss, 125 C, 1.08 V is the row with the least margin on both netlists, and more fingers give it away for S11 and NF margin that the block already has on the schematic. Ccoup is to be held at 2 pF, which is better than 1 pF and than the refined 1.267 pF on all three figures (one pass against two for the refined block). The bias study refined the block again with each reference at 48 fingers and 2 pF (section "Bias"), and the committed design is that refinement. Should the bias raise S21 at the gain-limited point by more than about 0.6 dB, 56 fingers with the wide gate coil are worth weighing again, and the study is to be run again with the reference kept.

## Bias

Rref lets M1's current follow the supply and the process, and S21 at ss, 125 C, 1.08 V, the gain-limited point, follows gm1. We compared it with a beta multiplier of sg13_lv devices and an rppd loop resistor, with its own start-up devices, which sources its current into Mb in Rref's place (studies/bias, whose note gives the circuit and a first comparison on a DC bench). XMN2 is eight times XMN1 with XRS in its source, the PMOS mirror is 1 um long to lower its drain conductance, and XMP3 gives four times XMP1's current to Mb. The design setting `reference beta` draws it, and the tool sets XRS by the same secant on M1's current at tt, 27 C, 1.2 V as Rref.

A constant-gm reference held at its tt value would ask more gm1 at ss, 125 C, 1.08 V than M1 can give within the supply current, so its current at tt sits lower: 4.35 mA, which leaves 7.29 mA of supply current at ff, 125 C, 1.32 V, under our 7.5 mA margin. The resistor reference keeps the plan's 4.8 mA.

`studies/bias/refine.sh 4` on commit b5dd588 refined the block with each reference from the equations, at 48 fingers with Ccoup held at 2 pF (section "Input Q"), in two passes. Both ran side by side with 4 jobs each on 8 cores: the resistor reference took 2268 sp and noise runs in 1308 s, the beta multiplier 2516 in 1689 s, and every loop held its target. studies/bias/refine_table.py gives the worst points (gm1 and Idd from the final sizing, the rest the worse of both supplies):

| reference | netlist | least gm1 (mS) | worst S11 (dB) | least S21 (dB) | worst NF (dB) | least bw_ratio | greatest Idd (mA) |
|---|---|---|---|---|---|---|---|
| resistor | schematic | 24.04 at ss/125C/1.08V | -10.75 at ff/-40C/1.32V | 8.55 at ss/125C/1.08V | 3.32 at ss/125C/1.08V | 1.357 at ff/125C/1.08V | 7.54 at ff/125C/1.32V |
| resistor | estimate | 24.04 at ss/125C/1.08V | -8.72 at ff/-40C/1.32V | 5.63 at ss/125C/1.08V | 4.10 at ss/125C/1.08V | 1.323 at ff/125C/1.08V | 7.54 at ff/125C/1.32V |
| beta | schematic | 25.30 at ss/125C/1.08V | -11.05 at ff/-40C/1.32V | 9.09 at ss/125C/1.08V | 3.23 at ss/125C/1.08V | 1.412 at ff/125C/1.08V | 7.29 at ff/125C/1.32V |
| beta | estimate | 25.30 at ss/125C/1.08V | -8.65 at ff/-40C/1.08V | 6.09 at ss/125C/1.08V | 3.99 at ss/125C/1.08V | 1.328 at ff/125C/1.08V | 7.29 at ff/125C/1.32V |

At every point (S11, S21 and NF in dB on the written netlist and, marked est., on the extraction estimate):

| point | resistor gm1 mS | resistor Idd mA | resistor S11 | resistor S21 | resistor NF | resistor est. S11 | resistor est. S21 | resistor est. NF | beta gm1 mS | beta Idd mA | beta S11 | beta S21 | beta NF | beta est. S11 | beta est. S21 | beta est. NF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt/-40C/1.08V | 30.72 | 3.722 | -12.95 | 11.50 | 1.60 | -9.65 | 9.23 | 2.04 | 30.29 | 3.723 | -13.05 | 11.72 | 1.62 | -9.51 | 9.38 | 2.05 |
| tt/-40C/1.2V | 36.25 | 4.827 | -12.17 | 12.53 | 1.46 | -9.74 | 10.27 | 1.83 | 33.28 | 4.270 | -12.67 | 12.42 | 1.52 | -9.62 | 10.07 | 1.91 |
| tt/-40C/1.32V | 41.42 | 5.990 | -11.50 | 13.28 | 1.36 | -9.75 | 11.04 | 1.69 | 35.87 | 4.779 | -12.30 | 12.94 | 1.46 | -9.69 | 10.59 | 1.82 |
| tt/27C/1.08V | 30.08 | 3.937 | -12.32 | 10.69 | 2.16 | -10.11 | 8.32 | 2.69 | 30.30 | 4.084 | -12.34 | 11.01 | 2.16 | -9.97 | 8.56 | 2.68 |
| tt/27C/1.2V | 35.07 | 5.034 | -12.22 | 11.66 | 1.99 | -10.09 | 9.29 | 2.45 | 33.14 | 4.663 | -12.20 | 11.68 | 2.04 | -10.02 | 9.22 | 2.52 |
| tt/27C/1.32V | 39.69 | 6.182 | -11.75 | 12.37 | 1.88 | -10.04 | 10.02 | 2.29 | 35.60 | 5.203 | -12.01 | 12.18 | 1.97 | -10.04 | 9.71 | 2.41 |
| tt/125C/1.08V | 27.33 | 4.207 | -11.41 | 9.16 | 3.10 | -10.70 | 6.66 | 3.78 | 29.03 | 4.830 | -11.64 | 9.70 | 3.02 | -10.48 | 7.14 | 3.68 |
| tt/125C/1.2V | 31.37 | 5.268 | -11.48 | 10.06 | 2.89 | -10.58 | 7.57 | 3.50 | 31.62 | 5.472 | -11.57 | 10.36 | 2.88 | -10.48 | 7.78 | 3.49 |
| tt/125C/1.32V | 35.09 | 6.373 | -11.41 | 10.75 | 2.75 | -10.46 | 8.26 | 3.31 | 33.81 | 6.065 | -11.45 | 10.84 | 2.79 | -10.44 | 8.26 | 3.35 |
| ss/-40C/1.08V | 27.24 | 3.053 | -12.70 | 11.15 | 1.71 | -10.16 | 8.28 | 2.21 | 26.17 | 2.920 | -12.51 | 11.25 | 1.75 | -10.00 | 8.25 | 2.26 |
| ss/-40C/1.2V | 32.46 | 4.047 | -12.73 | 12.30 | 1.53 | -10.38 | 9.44 | 1.95 | 28.90 | 3.388 | -12.50 | 12.04 | 1.63 | -10.20 | 9.03 | 2.08 |
| ss/-40C/1.32V | 37.26 | 5.097 | -12.51 | 13.12 | 1.42 | -10.51 | 10.28 | 1.79 | 31.27 | 3.825 | -12.41 | 12.62 | 1.55 | -10.34 | 9.60 | 1.97 |
| ss/27C/1.08V | 26.50 | 3.218 | -11.84 | 10.21 | 2.31 | -10.71 | 7.32 | 2.92 | 26.22 | 3.236 | -11.82 | 10.46 | 2.32 | -10.57 | 7.44 | 2.93 |
| ss/27C/1.2V | 31.15 | 4.203 | -11.93 | 11.30 | 2.11 | -10.80 | 8.41 | 2.63 | 28.81 | 3.738 | -11.81 | 11.21 | 2.18 | -10.70 | 8.18 | 2.73 |
| ss/27C/1.32V | 35.39 | 5.238 | -11.83 | 12.08 | 1.97 | -10.84 | 9.21 | 2.44 | 31.03 | 4.206 | -11.74 | 11.76 | 2.09 | -10.78 | 8.73 | 2.60 |
| ss/125C/1.08V | 24.04 | 3.450 | -10.90 | 8.55 | 3.32 | -11.40 | 5.63 | 4.10 | 25.30 | 3.896 | -11.15 | 9.09 | 3.23 | -11.19 | 6.09 | 3.99 |
| ss/125C/1.2V | 27.78 | 4.403 | -11.11 | 9.57 | 3.06 | -11.35 | 6.65 | 3.76 | 27.63 | 4.459 | -11.18 | 9.81 | 3.06 | -11.25 | 6.78 | 3.76 |
| ss/125C/1.32V | 31.16 | 5.400 | -11.17 | 10.32 | 2.90 | -11.29 | 7.41 | 3.53 | 29.57 | 4.980 | -11.15 | 10.34 | 2.95 | -11.27 | 7.30 | 3.60 |
| ff/-40C/1.08V | 35.56 | 4.615 | -11.44 | 11.65 | 1.51 | -8.79 | 9.91 | 1.88 | 35.23 | 4.648 | -11.32 | 11.84 | 1.52 | -8.65 | 10.07 | 1.90 |
| ff/-40C/1.2V | 41.40 | 5.859 | -11.08 | 12.53 | 1.39 | -8.77 | 10.81 | 1.72 | 38.38 | 5.255 | -11.19 | 12.44 | 1.45 | -8.68 | 10.67 | 1.79 |
| ff/-40C/1.32V | 46.89 | 7.160 | -10.75 | 13.19 | 1.31 | -8.72 | 11.48 | 1.61 | 41.12 | 5.820 | -11.05 | 12.90 | 1.39 | -8.69 | 11.12 | 1.71 |
| ff/27C/1.08V | 34.64 | 4.852 | -11.96 | 10.88 | 2.05 | -9.18 | 9.01 | 2.50 | 35.03 | 5.064 | -11.84 | 11.16 | 2.05 | -9.04 | 9.25 | 2.50 |
| ff/27C/1.2V | 39.91 | 6.082 | -11.46 | 11.72 | 1.91 | -9.10 | 9.85 | 2.31 | 38.04 | 5.706 | -11.59 | 11.74 | 1.96 | -9.03 | 9.82 | 2.37 |
| ff/27C/1.32V | 44.82 | 7.363 | -11.05 | 12.34 | 1.82 | -9.00 | 10.48 | 2.19 | 40.65 | 6.303 | -11.37 | 12.18 | 1.89 | -9.00 | 10.26 | 2.28 |
| ff/125C/1.08V | 31.15 | 5.123 | -11.70 | 9.38 | 2.96 | -9.72 | 7.33 | 3.55 | 33.12 | 5.918 | -11.83 | 9.84 | 2.90 | -9.49 | 7.76 | 3.48 |
| ff/125C/1.2V | 35.42 | 6.308 | -11.61 | 10.17 | 2.78 | -9.57 | 8.12 | 3.32 | 35.92 | 6.630 | -11.68 | 10.44 | 2.78 | -9.44 | 8.33 | 3.31 |
| ff/125C/1.32V | 39.39 | 7.538 | -11.43 | 10.78 | 2.66 | -9.43 | 8.73 | 3.16 | 38.29 | 7.287 | -11.48 | 10.89 | 2.69 | -9.38 | 8.77 | 3.20 |

We keep the beta multiplier. It holds more margin on every row at its worst point on the written netlist: 0.30 dB more of S11, 0.54 dB more of S21 at ss, 125 C, 1.08 V, 0.09 dB less NF, 0.055 more of the bandwidth ratio and 0.25 mA less supply current. gm1 at the gain-limited point rises from 24.0 to 25.3 mS while gm1 at ff, -40 C, 1.32 V falls from 46.9 to 41.1 mS. Its cost is at tt and at the cold points, where M1 now draws less (4.35 against 4.8 mA at tt, 27 C, 1.2 V), and sets no worst point of a row. On the written netlist the block now meets our margins of the next closure at its worst points (S11 -11.05 dB, S21 9.09 dB, NF 3.23 dB, Idd 7.29 mA, bw_ratio 1.412). On the extraction estimate S11 (-8.65 dB) and S21 (6.09 dB) are far from them, and NF (3.99 dB) barely meets 4.0 dB.

The design file now holds the beta variant's refined values (the study's command is named in its heading), and `fortank size designs/lna10g.tcl` writes the same netlist as the study did.

### Start-up

A beta multiplier has a second operating point with no current. studies/bias/run.sh opens its loop at the NMOS gate line, sweeps that line from VSS to VDD in 401 points at every corner point, and counts the sign changes of the returned voltage less the forced one. It finds one operating point at all 27 points, and also with the start-up devices removed: at the gate line's zero XMN2 carries eight times XMN1's subthreshold current, so the loop leaves the dead state by itself in the models. Only with 10 Mohm from the returned node to VSS, a stand-in for leakage of our choosing, does the removed case show three crossings, at the 15 points at -40 and 27 C other than ff, 27 C. A short supply ramp ends within 9 uA of the operating point with or without the start-up devices. The crossing count therefore cannot catch a netlist with the start-up devices left out. The block's start-up bench (note "Benches of LNA10G", section Start-up) keeps the count as a row and adds a start from the dead state, with the PMOS gate line held at the supply through the ramp, after which the block without its start-up devices stays dead. The fault startup_removed is caught there.

## Closure on the extraction estimate

Our margins for the closure are S11 -11 dB or better, S21 9 dB or more, NF 4.0 dB or less, Idd 7.5 mA or less and bw_ratio 1.3 or more at every point, on the written netlist and on the extraction estimate. The written netlist of 8ce9d1e meets all five at its worst points (section "Bias"), and the sign-off run on it finds K above 3, B1 above 0 and no right-half-plane pole (note "Benches of LNA10G"). K, B1 and the poles were not run on the estimate. On the estimate S11 and S21 miss, and four recorded attempts did not reach them (worst S11, least S21 and worst NF on the estimate, each the worse of both supplies):

| attempt | run | S11 (dB) | S21 (dB) | NF (dB) | bw_ratio |
|---|---|---|---|---|---|
| 1. first refinement, resistor reference, Ccoup moved freely | `fortank refine designs/lna10g.tcl --jobs 5`, 8cca16d | -8.41 | 5.67 | 4.14 | 1.340 |
| 2. resistor reference, Ccoup 2 pF | `studies/bias/refine.sh 4` on b5dd588 | -8.72 | 5.63 | 4.10 | 1.323 |
| 3. beta reference, Ccoup 2 pF (committed) | the same run | -8.65 | 6.09 | 3.99 | 1.328 |
| 4. as 3, centre and match searched on the estimate | `studies/estimate/run.sh 7` on 56e1b85 | -13.25 | 7.08 | 3.50 | 1.330 |

The fourth attempt runs the centre and the match on the estimate itself (`fortank refine --on estimate`), which is what re-centring after extraction will do on the extracted netlist. It took 2834 sp and noise runs in 1209 s on 7 jobs, and every loop held. Ctank fell to 117.4 fF and Lg to 1.139 nH, which 2 wide turns draw (d 133.66 um), and M3 to 733 fingers. The estimate's S11 then reaches -13.25 dB and its NF 3.50 dB, but its S21 at ss, 125 C, 1.08 V stays at 7.08 dB, under the 8 dB row and 1.9 dB short of our margin. The written netlist of that attempt is 6.8 % off centre (10.675 GHz at tt, 27 C, 1.2 V) and its S11 is -6.83 dB, so it was not kept. The best figures on the estimate are therefore S11 -13.25 dB (attempt 4) and S21 7.08 dB (attempt 4), and the S21 target is out of reach with the passives, the bias and the input size studied here: centring takes back the estimate's frequency shift, but not the gain that M1's gate resistance and fringe and M2's drain excess cost at the gain-limited point. The layout issue will show the extracted figure that the estimate stands for.

## Open points

- The supply current peaks at 7.29 mA at ff, 125 C and 1.32 V, 0.71 mA inside its row (8ce9d1e).
- The equations do not see the spirals' terminal capacitance at the gate and the source, the bias feed or the MIM units' bottom plates.
- The device area is an estimate from footprints. The layout will show whether 211 um holds the devices and their routes.
- On the extraction estimate S21 is 6.09 dB at ss, 125 C, 1.08 V, under the 8 dB limit, and 7.08 dB at best once the estimate's own tank and match are centred (section "Closure on the extraction estimate").
- The paper's real part reads 16 % above the block's at tt with the refined Ls (operating-5.1, a listed miss).
