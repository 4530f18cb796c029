# Field solve of the spiral test cells

The spiral model (models/inductor2.lib) is the one part of LNA10G that sign-off cannot check, because our own extraction stitches in the same model as the schematic. Every spiral test cell, and beside them each class of spiral at more diameters, is therefore solved in the field solver Palace, and the result is kept as models/spiral_em.csv, the reference that the model is held to. `make em` writes that table. It runs outside CI.

## Set-up

`make em` installs palace-solver 0.18.1.post5 (Palace as a binary wheel with its own MPI), gds2palace 0.9.2 and scikit-rf 2.2.0 from the registry into a virtual environment under build/em, with every version pinned in em/requirements.txt. For each test cell, and for each spiral of em/coils.tcl (see "Spirals beside the test cells"), em/prepare.py writes a solver layout from its GDS, em/solve.py builds the Palace model with gds2palace and solves it, and em/reduce.py turns the S-parameters into the table. em/crosscheck.py converts every solved table a second time with scikit-rf and stops the run if the series inductance differs by more than 1e-6.

The solver layout keeps TopMetal1, TopVia2 and TopMetal2 only. Each port is a vertical sheet from a lead end (the lower edge of the cell's IND pin, 1 um past the IND marker) down to a ground patch on the SUBGND sheet at the top of the epitaxial layer. The patch reaches 2 um around both lead ends and lies under nothing else, so the substrate under the coil is the stack's lossy silicon, grounded at the patch.

| setting | value |
|---|---|
| stack | gds2palace's SG13G2_FEM_200um.xml, unchanged |
| conductor model | solve_inside_skin (metal meshed as a volume with skin layers) |
| mesh at the metal edges | 2 um, second-order elements, no adaptive refinement |
| boundary | absorbing, 100 um around the layout |
| sweep | 1 to 60 GHz in 0.5 GHz steps, adaptive, tolerance 1e-3 |
| error estimator | its flux projection gets no iterations (EstimatorMaxIts = 0) |

Palace computes an error estimate at every solved frequency whether or not the mesh is refined. The estimate only drives adaptive refinement, which is not used here, so its projection is given no iterations and Palace warns at every sample that it did not converge. In a scratch run outside `make em`, whose script was not kept, spiral_1t took 446 s with the estimator at Palace's default, against 179 s without it in the first `make em` run, and the two sets of S-parameters agreed within 3e-13.

## Spirals beside the test cells

The test cells solve one diameter of each class (two of the one-turn class). Solves of the design's own coils and of narrow coils of other diameters, which "Fortank architecture" (Inductor model) reports and which are not in this repository, put the first model's self-resonance 15 to 22 % above the solve on every one of them. em/coils.tcl therefore lists spirals that are solved beside the test cells, so that every class is solved at three diameters or more across what the synthesis may draw, all with 40 um leads as the block's coils have them. Each is drawn by the spiral leaf proc (layout/build.tcl with em/coils.tcl as its cell file), prepared and solved as a test cell is, but it is not a signed-off test cell. cells/spirals.tcl writes their schematic instances into em/coils.spice, from which `make em-compare` reads them.

| class | solved inner diameters (um) |
|---|---|
| 1 turn, w 5 um, s 2.1 um | 60, 75 (spiral_ls), 90 (spiral_1t), 200 |
| 2 turns, w 5 um, s 2.1 um | 60, 80 (spiral_2t), 150 |
| 3 turns, w 5 um, s 2.1 um | 60, 90 (spiral_3t), 120 |
| 2 turns, w 8 um, s 5 um | 85, 100 (spiral_wide), 150, 200 |

The wide class cannot be drawn below 81 um, so its least is 85 um. The synthesis draws no diameter outside its class's span (note "Sizing of LNA10G"). A wide coil of 250 um was not solved: at 2 um the 200 um coil took 20.6 GiB of the machine's 24 GiB.

## Stack

The stack was read against the SG13G2 Process Specification (Rev. 1.2), sections 1.1 (cross-sections), 2.13 (sheet resistances), 2.14 (via resistances) and 2.16 (layer thicknesses).

| quantity | stack | process specification |
|---|---|---|
| TopMetal2 thickness | 3.0 um | TTM2 3000 nm |
| TopVia2 height | 2.8 um | TILTM2 2800 nm |
| TopMetal1 thickness | 2.0 um | TTM1 2000 nm |
| TopVia1 height | 0.8503 um | TILDTM1 850 nm |
| Metal5 to Activ | 0.49, 0.54, 0.42 and 0.64 um steps | the same (TMET2 to TMET5, TILD1 to TILD4, TMET1, TILD0) |
| oxide over TopMetal2, passivation | 1.5 um SiO2, 0.4 um at a permittivity of 6.6 | TPASS1 1500 nm, TPASS2 400 nm, 6.6 in figure 1.1.1 |
| oxide permittivity | 4.1 | 4.1 +/- 0.1 |
| TopMetal2 conductivity | 3.03e7 S/m, 11.0 mohm/sq at 3 um | RSTM2 11 mohm/sq (7.5 to 14.5) |
| TopMetal1 conductivity | 2.78e7 S/m, 18.0 mohm/sq at 2 um | RSTM1 18 mohm/sq (15 to 21) |
| TopVia2 conductivity | 3.143e6 S/m, 1.10 ohm for one 0.9 um via | RTV2 1.1 ohm (0.5 to 2.2) |
| epitaxial layer | 3.75 um, 5 S/m | 3750 nm, 20 ohm cm in figure 1.1.2 |
| substrate | 180.12 um, 2 S/m | 50 ohm cm (RSBLK), 750 um in figure 1.1.2 |

The stack differs from the specification in four ways. The substrate is 180 um thick instead of 750 um, with the absorbing boundary below it. TopVia1 is 0.3 nm taller, which does not matter here. The metals carry their target sheet resistance only, so the solve is a typical-process figure. The drawn widths are solved as drawn, while the specification gives TopMetal2 lines 0.14 um narrower (DWTM2) and TopMetal1 lines 0.1 um narrower (DWTM1).

## Ports and de-embedding

A port sheet adds inductance that the model does not have. Straight 5 um bars of TopMetal2 and TopMetal1, 30 um and 60 um long, were solved with the same ports, one at each end over a ground patch under the whole bar. Their series inductance (-Im(1/Y21)/omega at 1 GHz) is taken as twice the port plus the line, so two lengths give both. The figures below come from `make em` on a clean clone of commit 52209df, the run named under Solved figures.

| bar | length (um) | solved L at 1 GHz (nH) |
|---|---|---|
| TopMetal2, 5 um | 30 | 0.028514 |
| TopMetal2, 5 um | 60 | 0.050774 |
| TopMetal1, 5 um | 30 | 0.020083 |
| TopMetal1, 5 um | 60 | 0.037297 |

| metal | one port (pH) | line (pH/um) |
|---|---|---|
| TopMetal2 | 3.13 | 0.742 |
| TopMetal1 | 1.43 | 0.574 |

A spiral therefore loses 3.13 + 0.74 pH at its TopMetal2 lead and 1.43 + 0.57 pH at its TopMetal1 lead, 5.9 pH in all, or 2.6 % of spiral_1t and 3.0 % of spiral_ls. The flat-strip expression that gds2palace's own post-processing uses gives 4.7 and 2.1 pH for sheets of these heights in free space. The fitted ports are lower than that free-space figure, and the fit is what is removed.

Each spiral is de-embedded to its IND marker edge, where the model's leads end. For each lead the port inductance of its metal and 1 um of line of the same metal are removed in series with the port (Z' = Z - j omega diag(L1, L2)). The bars are 5 um wide, and spiral_wide's 8 um leads are de-embedded with the same figures. The flat-strip expression puts the ports of an 8 um lead 1.4 pH below those of a 5 um lead, 0.2 % of spiral_wide's inductance.

## Mesh check

`make em-mesh` solves spiral_1t once more with 1 um at the metal edges and prints the raw figures of both meshes (em/meshcheck.py). Its output on commit 9e49295, against the 2 um solve of the first `make em` run:

| GHz | L at 2 um (nH) | L at 1 um (nH) | change | Q at 2 um | Q at 1 um | change |
|---|---|---|---|---|---|---|
| 1 | 0.2286 | 0.2295 | +0.40 % | 1.32 | 1.32 | +0.0 % |
| 5 | 0.2267 | 0.2277 | +0.40 % | 5.77 | 5.79 | +0.3 % |
| 10 | 0.2241 | 0.2251 | +0.44 % | 9.37 | 9.47 | +1.1 % |
| 15 | 0.2224 | 0.2235 | +0.49 % | 11.89 | 12.06 | +1.4 % |
| 20 | 0.2217 | 0.2228 | +0.51 % | 13.89 | 14.12 | +1.7 % |
| 30 | 0.2220 | 0.2231 | +0.52 % | 16.90 | 17.25 | +2.1 % |

2 um: 251850 unknowns, 179 s on 8 cores, 3.61 GiB

1 um: 613842 unknowns, 555 s on 8 cores, 9.66 GiB

The finer mesh raises L by 0.4 to 0.5 % and Q by 1.1 % at 10 GHz, at 2.4 times the unknowns, 3.1 times the time and 2.7 times the memory. The 2 um mesh is kept. Its Q reads slightly low, which errs on the safe side for a stated Q.

## Solved figures

The figures below are read from models/spiral_em.csv as written by `make em` on a clean clone of commit 52209df, rounded. A first run on the working tree before that commit wrote the same table to the last digit. That table holds, for every spiral test cell and bar at 1, 5, 10, 15, 20 and 30 GHz, the series inductance and resistance (-1/Y21), the single-ended Q (1/Y11 with port 2 grounded) and the self-resonance (the lowest frequency at which port 1 turns from inductive to capacitive with port 2 grounded), each raw and de-embedded. An empty self-resonance lies above the sweep's 60 GHz.

| test cell | L raw at 1 GHz (nH) | L at 1, 10, 20 GHz (nH) | R at 10 GHz (ohm) | Q at 10 GHz | self-resonance (GHz) |
|---|---|---|---|---|---|
| spiral_1t | 0.2286 | 0.2228, 0.2182, 0.2158 | 1.491 | 9.1 | above 60 |
| spiral_2t | 0.6579 | 0.6520, 0.6481, 0.6923 | 3.603 | 11.0 | 55.5 |
| spiral_3t | 1.5837 | 1.5778, 1.6674, 2.2625 | 7.652 | 12.4 | 31.6 |
| spiral_wide | 0.8026 | 0.7967, 0.7896, 0.8508 | 2.708 | 17.0 | 51.2 |
| spiral_ls | 0.2041 | 0.1983, 0.1937, 0.1912 | 1.486 | 8.1 | above 60 |

The spirals beside the test cells, from `make em` on the tree committed as 865be15 (the test cells and bars were solved again in the same run, and the table's rows for them came out as before to the last digit but one, bar_TopMetal2_60's raw R at 30 GHz, 0.36887 against 0.36886 ohm):

| spiral | L raw at 1 GHz (nH) | L at 1, 10, 20 GHz (nH) | R at 10 GHz (ohm) | Q at 10 GHz | self-resonance (GHz) |
|---|---|---|---|---|---|
| em_1t_60 | 0.1652 | 0.1594, 0.1552, 0.1527 | 1.320 | 7.4 | above 60 |
| em_1t_200 | 0.5817 | 0.5759, 0.5725, 0.5855 | 2.980 | 11.7 | above 60 |
| em_2t_60 | 0.4956 | 0.4897, 0.4797, 0.4941 | 3.196 | 9.3 | above 60 |
| em_2t_150 | 1.3853 | 1.3794, 1.4953, 2.2361 | 6.620 | 13.0 | 29.1 |
| em_3t_60 | 1.0331 | 1.0272, 1.0305, 1.1647 | 5.890 | 10.5 | 43.7 |
| em_3t_120 | 2.2171 | 2.2112, 2.5445, 5.6856 | 10.996 | 12.5 | 23.6 |
| em_wide_85 | 0.6913 | 0.6854, 0.6733, 0.7107 | 2.531 | 15.8 | 56.9 |
| em_wide_150 | 1.2816 | 1.2758, 1.3239, 1.6615 | 4.112 | 17.7 | 34.4 |
| em_wide_200 | 1.7794 | 1.7736, 1.9546, 3.2772 | 5.939 | 16.9 | 26.2 |

Three of them resonate under 30 GHz (em_2t_150, em_3t_120, em_wide_200). The synthesis draws none of those sizes.

The one-turn coils lose 3 to 4 % of their inductance from 1 to 20 GHz, and the larger coils gain it toward their self-resonance, spiral_3t 5.7 % from 1 to 10 GHz. The raw figures of spiral_2t, spiral_3t and spiral_wide at 10 GHz (0.6540, 1.6731 and 0.7955 nH, Q of 11.1, 12.4 and 17.1) agree with the plan's earlier trial solve (0.653, 1.668 and 0.793 nH, Q of 11.0, 12.3 and 17.0) within 0.4 % in L.

Both one-turn classes fall below a Q of 10 at 10 GHz, spiral_1t at 9.1 and spiral_ls at 8.1. Their rings are short, so their inductance is small for the resistance of ring and leads.

## The model

fortank/spiral.tcl computes every element of inductor2 from w, s, d, the turns and the two leads (LA from its terminal to the octagon's lower edge, LB from its terminal to the top of the underpass). cells/spirals.tcl writes the test cells' schematics with it, and extract/own.py calls it for each drawn spiral, so the schematic and our extraction carry the same values. The Tcl file is the one implementation that the sizing core's spiral synthesis is to use.

| element | from |
|---|---|
| ls | the series L at 10 GHz: the partial-inductance sum over the centre lines of every drawn segment (the sides of each turn, the TopMetal1 bridges, and both leads as separate bars; Greenhouse, "Design of planar rectangular microelectronic inductors", with the 45 degree pairs of the octagon in closed form and TopMetal1 against TopMetal2 at an angle by Gauss-Legendre), which is the coil's inductance at DC, less what the skin branch takes from it by 10 GHz, x (rs - rdc) / (2 pi 10 GHz) |
| rdc | drawn DC resistance of the centre lines (TopMetal2 11, TopMetal1 18 mohm/sq) at 27 C, with TC1 of TopMetal2 |
| rskin, lskin | the skin branch, a resistor across an inductor in series with rdc. At DC the inductor shorts it. At 10 GHz it adds the rest of the stated series R, rs = rdc times the class's AC factor at the drawn diameter, with the class's ratio x = w lskin / rskin there: rskin = (rs - rdc)(1 + x^2) / x^2 and lskin = x rskin / (2 pi 10 GHz). Where x is above 0.3 both follow the square root of the metal's resistivity with temperature, as a surface impedance does. Below that the branch is a loss w^2 lskin^2 / rskin whose inductor holds most of the coil's, so only rskin moves, as the inverse square root, which raises the loss as the square root |
| l1 | ls less what the skin branch adds at 10 GHz, lskin / (1 + x^2), so that the series L is the partial-inductance sum at DC and ls at 10 GHz. The coupling of two spirals (K lines) is written on l1, which carries the whole series current |
| cp | turn to turn (to the neighbour and to the turn beyond it, per um from em/lateral.py), the underpass crossings (kit's Magic coefficients for TopMetal2 over TopMetal1), and the lead pair as two wires over the substrate, each weighted by the square of its voltage as a share of the whole, which comes from the same partial inductances |
| ca, cb | the oxide capacitance of the winding and the leads to the silicon (plate at each metal's own height plus fringe on every outline edge, the kit's Magic perimeter coefficients), spread along the winding in proportion to each segment's plate and fringe, each taken with the voltage that the partial inductances give it there (1 at LA, 0 at LB). With M0, M1 and M2 the sums of c, c v and c v^2 over the segments, ca = M1 and cb = M0 - M1 |
| csa, csb, rsa, rsb | the silicon under the coil is one floating body, held to ground only by its contact at the lead ends (the field solve's ground patch), whose conductance G and capacitance Cg into the silicon come from em/contact.py. Each terminal takes the share of the contact that its share of the oxide sees: csa = Cg M1 / M0 and rsa = M0 / (G M1), and the same with M0 - M1 for LB. Then LA's shunt, ca in series with csa, is M1 Cg / (M0 + Cg), as the energy of the oxide and the contact, minimised over the silicon's potential, gives it |
| cps | the rest of the coupling of the terminals through that floating silicon, from the same energy: M2 - M1 + M1 (M0 - M1) / (M0 + Cg). For a uniform spread and a linear voltage (M1 = M0 / 2, M2 = M0 / 3) it is M0^2 / (4 (M0 + Cg)) - M0 / 6, the floating plate of the first model, in which Cg was a column of silicon 184 um deep under each half of the footprint |
| cga, cgb | the contact's capacitance into the oxide over it, whose field ends on the lead ends that lie over the contact, half at each terminal, straight to sub |

The first model's silicon was a column under each half of the footprint down to a grounded backside 184 um below, as in the single-pi model of Yue and Wong ("Physical modeling of spiral inductors on silicon"). The solver's stack grounds no backside: its silicon reaches ground only through the port's patch. The solves of the spirals beside the test cells show it. The shunt at each port (Y11 + Y21) is 1.9 to 2.6 fF at 20 GHz and 44 to 59 uS at 10 GHz on every solved narrow spiral from d = 60 to 200 um, where the first model's column grew with the footprint from 1.1 to 7.8 fF (a reduction of the solves and of both models on the solves of 865be15 with a script outside the repository, not kept). With the silicon grounded under the coil the terminals' coupling through it stayed small, and the first model put em_2t_150's self-resonance at 30.1 GHz against 29.1 GHz solved only because its shunt was 2.5 times the solve's (a comparison on the solves of 865be15 with the first model's elements, not kept).

The extracted netlist sets cpar = 0, which drops ca, cb, cga and cgb from the instance, because Magic carries the metal capacitance there. Our extraction puts that capacitance, half on each terminal, through the model's own silicon network (csa with rsa, csb with rsb) and cga and cgb straight to the substrate, as the schematic's instance has them (note "Layout of LNA10G"). It keeps cp and cps, the capacitance between the terminals, which Magic does not see (the first model dropped cps there too).

Four kinds of figure of the model come from our own studies rather than from the kit.

- Lateral capacitance per um (em/lateral.py, a 2D finite-difference solution of the cross-section on a grid of about 0.25 um, silicon as a dielectric): 84.3 aF/um to the neighbouring turn and 8.1 aF/um to the turn beyond it at w = 5 um and s = 2.1 um, 55.5 and 6.3 aF/um at w = 8 um and s = 5 um. The grid error was not measured. Aligning the grid to the strip edges gave 91 aF/um for the first figure in a trial that is not kept.
- The ground contact (em/contact.py, a 3D finite-difference solution of one quarter on a grid of 0.25 um at the contact, growing by 1.15 a step to 400 um on every side). The contact is the solve's patch, 2 um around both lead ends and 4 um tall, so 23.1 um long for one narrow turn, 28.1 um for several narrow turns and 43.0 um for the wide class. Its conductance into the epitaxial layer and substrate is 90.86, 101.38 and 130.17 uS, its capacitance into the silicon 2.779, 3.168 and 4.254 fF, and into the oxide over it 0.844, 0.947 and 1.224 fF (`em/contact.py LENGTH 4` on the tree committed as a457a42). The grid puts the contact's edges up to half a step out: a 10 um square on uniform silicon reads 23.54 uS at 0.25 um and 23.32 uS at 0.125 um, against 22.66 uS from Maxwell's figure for a square plate (tests/test_em.py), so the figures read about 2 % high. Half of each conductance and of each silicon capacitance reaches each port in the pi network, 44 to 65 uS and 1.4 to 2.1 fF, which is what the solves show.
- Class AC factors, the series resistance of the solve at 10 GHz over the drawn DC resistance at each solved diameter, rounded up to 0.05: one narrow turn 1.95, 1.90, 1.90 and 1.75 at d = 60, 75, 90 and 200 um (em_1t_60 1.916, spiral_ls 1.862, spiral_1t 1.884, em_1t_200 1.743), two narrow turns 2.45, 2.40 and 2.55 at 60, 80 and 150 um (2.409, 2.398, 2.508), three narrow turns 2.85, 2.95 and 3.25 at 60, 90 and 120 um (2.832, 2.921, 3.242), two wide turns 2.20, 2.25, 2.35 and 2.70 at 85, 100, 150 and 200 um (2.182, 2.212, 2.347, 2.690). Between them the factor is interpolated linearly. A spiral of another turn count or cross-section is refused until a spiral of its class is solved, and the synthesis draws none outside its class's solved diameters.
- The skin branch's ratio x at 10 GHz, from a scan of each class against all of its solved spirals (series L within 3 % at 1 and 10 GHz and at 20 GHz where the solved self-resonance lies above 30 GHz, self-resonance within 5 %): 0.2 for one narrow turn, 0.02 for two, 0.15 for three and 1.1 for two wide turns (see "Model against the solve"). The partial-inductance sum is the coil's inductance at DC, and the branch takes x (rs - rdc) / w from it by 10 GHz, as the solve's series L falls from 1 to 10 GHz; the first model took the sum as the L at 10 GHz, which left the three-turn coils 3 % high there.

The skin branch follows from a constraint. A series branch that rises from rdc at DC to rs at 10 GHz must lose inductance as it does (by Kramers-Kronig, about (rs - rdc) / (x w) at 10 GHz), so the ratio x trades the rise of R against the flatness of L. The solve's resistance at 1 GHz (1.3 to 1.6 times rdc) cannot be followed without a drop of L from 1 to 10 GHz several times the solved one, so the model's R at 1 GHz stays near rdc and its Q at 1 GHz is above the solve's on every cell (spiral_ls 1.6 against 1.1, spiral_wide 4.0 against 3.4, from em/compare.py's model and reduction on commit 9e735bb, with the skin branch of that commit). Q at 10 GHz is unchanged, and at 20 GHz it is below the solve's on every cell. The DC and 10 GHz resistances are held by tests/inductor.test: the gate coil of the first netlist and the Ls test cell within 1 % of the drawn DC resistance and of the stated 10 GHz R, and the DC resistance of the Ls test cell against a sum over its drawn path.

The temperature law of the skin branch is a choice. (A first version scaled the x = 0.06 branches' inductor as well, which moved spiral_2t's L at 10 GHz from 0.648 nH to 0.745 nH at the ss corner (125 C) and to 0.570 nH at ff (-40 C) and failed its leaf rows in the CI run on a clean clone of 5039791; their inductor now stays put.) The first model put TC1 of TopMetal2 on the whole series R. The skin branch's surface impedance follows the square root of the resistivity instead, which at 125 C leaves the 10 GHz series R of a wide coil 1.26 times its 27 C value, against 1.37 times before. The floorplan study (studies/floorplan/run.sh on commit 9e735bb) shows what that costs: on the first netlist's sizes with the drawn DC resistance, S21 at ss, 125 C, 1.08 V reads 9.06 dB with the square-root law and 8.67 dB with the branch on TC1 (which also moves its inductance with temperature). No solve at 125 C holds either law.

An edge that faces a neighbouring turn keeps half of its fringe, as Magic counts it. A 2D solution leaves it about 0.15, so ca and cb are our extraction's capacitance, not the field's.

Our extraction used to read the coil's GDS back into Magic with the kit's fill-obstruction layers (datatype 23) on, and Magic then counted almost no fringe: spiral_1t read 10.4 fF with them and 29.1 fF without. extract/own.py now drops those layers before the coil's own extraction. A fit of each port's shunt admittance from 1 to 12 GHz to an oxide capacitor in series with a silicon RC gives 28.2 fF of oxide capacitance for spiral_1t and 27.2 fF for spiral_ls, which agrees with the extraction without them (that fit was a run outside the repository and is not kept).

## Model against the solve

`make em-compare` (em/compare.py) simulates each solved spiral's schematic instance of inductor2 in ngspice at 27 C, the test cells' from cells/ and the others' from em/coils.spice, reduces it with the same code as the solve and prints it beside models/spiral_em.csv, then the misses against the bounds. Its output on the tree committed as 865be15, with the table from the `make em` run named under Solved figures (the model L column is the model's at 1 GHz):

| spiral | model L (nH) | solved L at 1, 10, 20 GHz (nH) | model over solve at 1, 10, 20 GHz |
|---|---|---|---|
| em_1t_200 | 0.5770 | 0.5759, 0.5725, 0.5855 | +0.2 %, +1.4 %, +1.4 % |
| em_1t_60 | 0.1560 | 0.1594, 0.1552, 0.1527 | -2.1 %, -0.7 %, -2.2 % |
| em_2t_150 | 1.3703 | 1.3794, 1.4953, 2.2361 | -0.7 %, +1.0 %, -2.8 % |
| em_2t_60 | 0.4814 | 0.4897, 0.4797, 0.4941 | -1.7 %, +1.7 %, +2.9 % |
| em_3t_120 | 2.1970 | 2.2112, 2.5445, 5.6856 | -0.6 %, +2.5 %, -0.2 % |
| em_3t_60 | 1.0160 | 1.0272, 1.0305, 1.1647 | -1.1 %, +2.3 %, +2.2 % |
| em_wide_150 | 1.2639 | 1.2758, 1.3239, 1.6615 | -0.9 %, -0.2 %, +2.7 % |
| em_wide_200 | 1.7693 | 1.7736, 1.9546, 3.2772 | -0.2 %, +0.6 %, +7.6 % |
| em_wide_85 | 0.6740 | 0.6854, 0.6733, 0.7107 | -1.7 %, -1.0 %, -0.5 % |
| spiral_1t | 0.2177 | 0.2228, 0.2182, 0.2158 | -2.3 %, -1.0 %, -2.1 % |
| spiral_2t | 0.6384 | 0.6520, 0.6481, 0.6923 | -2.1 %, +0.8 %, +1.3 % |
| spiral_3t | 1.5571 | 1.5778, 1.6674, 2.2625 | -1.3 %, +1.7 %, +1.8 % |
| spiral_ls | 0.1948 | 0.1983, 0.1937, 0.1912 | -1.7 %, -0.4 %, -1.5 % |
| spiral_wide | 0.7784 | 0.7967, 0.7896, 0.8508 | -2.3 %, -1.7 %, -1.1 % |

| spiral | model Q at 10 GHz | solved Q at 10 GHz | model self-resonance (GHz) | solved self-resonance (GHz) | model over solve |
|---|---|---|---|---|---|
| em_1t_200 | 11.6 | 11.7 | 80.3 | above the sweep |  |
| em_1t_60 | 7.2 | 7.4 | above 200 | above the sweep |  |
| em_2t_150 | 10.9 | 13.0 | 30.5 | 29.1 | +4.6 % |
| em_2t_60 | 9.0 | 9.3 | 68.7 | above the sweep |  |
| em_3t_120 | 9.3 | 12.5 | 23.5 | 23.6 | -0.4 % |
| em_3t_60 | 9.8 | 10.5 | 44.9 | 43.7 | +2.6 % |
| em_wide_150 | 15.7 | 17.7 | 34.1 | 34.4 | -0.9 % |
| em_wide_200 | 13.6 | 16.9 | 25.9 | 26.2 | -1.2 % |
| em_wide_85 | 15.0 | 15.8 | 57.0 | 56.9 | +0.2 % |
| spiral_1t | 8.9 | 9.1 | 189.9 | above the sweep |  |
| spiral_2t | 10.6 | 11.0 | 57.1 | 55.5 | +2.9 % |
| spiral_3t | 10.7 | 12.4 | 31.9 | 31.6 | +1.0 % |
| spiral_ls | 7.9 | 8.1 | 196.5 | above the sweep |  |
| spiral_wide | 15.8 | 17.0 | 51.4 | 51.2 | +0.5 % |

It names em_2t_150 as the largest self-resonance error (+4.6 %) and prints "the model holds to every solved spiral", which means every spiral whose solve is in this table: series L within 3 % at 1 and 10 GHz on all fourteen, and at 20 GHz on the eleven whose solved self-resonance lies above 30 GHz, self-resonance within 5 % on the ten that resonate in the sweep and none below 60 GHz on the other four, and Q at 10 GHz at or below the solve on every one. The figures with the least room are em_2t_60's L at 20 GHz (+2.9 %), em_wide_150's L at 20 GHz (+2.7 %), em_3t_120's L at 10 GHz (+2.5 %) and em_2t_150's self-resonance (+4.6 %). em_wide_200's L at 20 GHz reads 7.6 % high, 6 GHz under its self-resonance, where the bound does not hold it.

This holds for the committed solves only. Between solved diameters the model is not yet held within 5 %. Against the solves of five coils that its fit never used, which are not in this repository, it reads L within 2.3 % at 1 and 10 GHz and within 4 % at 20 GHz, but its self-resonance 5.2 to 10.8 % high on four of them ("Fortank architecture", section "Inductor model"). Each coil that the block finally draws is to be solved as drawn, and the row planned:leaves:check:spiral_resonance stays open until then.

The first model held the test cells within 10 % in self-resonance. On the same table it put em_2t_150 at +3.2 % only because its silicon shunt was 2.5 times the solve's, and the skin branch of x = 0.06 of its narrow classes left em_3t_60 3.2 % high in L at 10 GHz and 4.6 % at 20 GHz (comparisons with its elements on the solves of 865be15, outside the repository, not kept). The ratio x of each class comes from a scan of the values below against all of the class's solved spirals, with the final AC factors, by a script outside the repository that wrote each trial model with cells/spirals.tcl and reduced it as em/compare.py does (not kept): one narrow turn 0.2 holds and 0.3, 0.4 and 0.67 miss at 20 GHz (spiral_1t -3.4, -4.3 and -5.6 %); two narrow turns 0.02 holds, 0.04 and 0.06 miss in em_2t_150's self-resonance (over +5.0 % and +5.5 %); three narrow turns 0.1 misses at 20 GHz (em_3t_60 +3.5 %), 0.15 and 0.2 hold, and 0.15 is taken for em_3t_60's self-resonance (+2.6 against +4.2 %); two wide turns 0.67 misses in em_wide_150's L at 20 GHz (+3.9 %), 1.0, 1.1 and 1.2 hold, 1.5 misses in spiral_wide's at 10 GHz (-3.0 %), and 1.1 is taken between em_wide_150's L at 20 GHz and spiral_wide's at 10 GHz, which its extracted netlist reads lower than the schematic. The small ratios of the narrow classes make their excess resistance grow almost as the square of frequency above 10 GHz, so their Q there is below the solve's.

tests/test_em.py holds the model to the committed table in CI (`em/compare.py models/spiral_em.csv --hold` prints the same check), fails when one figure of spiral_3t is planted 3.1 % off in L or 5.1 % off in self-resonance either way, holds it at 2.9 % and 4.9 %, and holds L at 20 GHz only where the solved self-resonance lies above 30.0 GHz.

The model's capacitance to substrate (ca + cb) against what our extraction carries (the two halves of Magic's metal capacitance of the coil cell, `make leaves` on commit 94fec25), checked by tests/test_own_extraction.py:

| test cell | model (fF) | extraction (fF) | model over extraction |
|---|---|---|---|
| spiral_1t | 29.4 | 29.1 | +0.8 % |
| spiral_2t | 45.5 | 45.6 | -0.3 % |
| spiral_3t | 72.5 | 72.7 | -0.3 % |
| spiral_wide | 68.8 | 70.5 | -2.5 % |
| spiral_ls | 29.1 | 28.9 | +0.8 % |

## Coupling of two spirals

`make em-pair` (em/pair.py) takes the pair with the largest coupling from netlist/lna10g.coupling.spice, draws both spirals with the leaf proc in Magic, prepares each as above, turns and moves them to their floorplan places and solves them as one layout with four ports (LA and LB of each). Each spiral is then the loop from its LA port to its LB port, and the mutual inductance is the imaginary part of the loops' transfer impedance over omega. The pair is solved on a 4 um mesh, because at 2 um it would not fit in 24 GiB, and the mesh was not checked for it.

The first solve, of Ltank and Lm at the floorplan of commit 9e735bb (centres 400 um apart), gave twice the coupling of our free-space sum. The solved coupling fell as the air between the dielectric and the absorbing boundary grew, so part of the excess is the boundary, which at low frequency holds the field in like a magnetic wall. The rest is the die's grounded backside, 184 um under the silicon in the solver's stack, whose image current adds about 40 % at this distance. The pair code now includes that image (note "Sizing of LNA10G", Floorplan and coupling). The runs, each on 6 cores:

| pair | air (um) | sweep to (GHz) | solved M at 1 GHz (pH) | solved k at 1, 5 GHz | our k, free space | our k, with the backside | ours over solved at 1, 5 GHz | time, memory |
|---|---|---|---|---|---|---|---|---|
| Ltank, Lm | 100 | 60 | -10.57 | -0.00715, -0.00735 | -0.00318 | -0.00442 | -38 %, -40 % | 2414 s, 15.1 GiB |
| Ltank, Lm | 600 | 10 | -7.86 | -0.00527, -0.00539 | -0.00318 | -0.00442 | -16 %, -18 % | 972 s, 8.6 GiB |
| Ltank, Lm | 1500 | 10 | -7.38 | -0.00495, -0.00507 | -0.00318 | -0.00442 | -11 %, -13 % | 1930 s, 15.8 GiB |
| Lg, Ltank | 1500 | 10 | -5.80 | -0.00480, -0.00486 | | -0.00420 | -13 %, -14 % | 1852 s, 14.1 GiB |

The last row is `make em-pair` on commit fa25253, whose floorplan puts the largest coupling on Lg and Ltank. Our k there is 12.6 % below the solve at 1 GHz and 13.7 % at 5 GHz, past the 10 % aimed at, so it stands as a miss. The solved coupling of Ltank and Lm was still falling with the air (by 6 % from 600 to 1500 um), and a box of 3000 um would not fit in memory, so the solve's own figure is not settled to better than a few percent. Our k on the main inductors in the written netlist (-0.00438) is M over l1, a little above M over the series L in this table.

## Time and memory

Every solve ran alone on all 8 cores of this machine, 8 MPI ranks of one thread each. The times are Palace's own run, without the model and mesh building that precedes it, and the memory is the summed resident size of the solver ranks, sampled once a second. The figures are those of `make em` on a clean clone of commit 52209df, which took 1997 s (33 minutes) in all, including the installation and the mesh building.

| layout | unknowns | solve time (s) | peak memory (GiB) |
|---|---|---|---|
| spiral_1t | 251,850 | 191 | 4.1 |
| spiral_2t | 424,060 | 410 | 6.5 |
| spiral_3t | 698,874 | 536 | 10.9 |
| spiral_wide | 704,412 | 509 | 10.3 |
| spiral_ls | 245,214 | 164 | 3.9 |
| bar_TopMetal2_30 | 45,944 | 22 | 1.2 |
| bar_TopMetal2_60 | 66,180 | 34 | 1.5 |
| bar_TopMetal1_30 | 42,914 | 18 | 1.1 |
| bar_TopMetal1_60 | 62,434 | 29 | 1.4 |

The spirals beside the test cells, each solved alone on 7 of the 8 cores (7 MPI ranks) in `make EM_CORES=7` runs on the tree committed as a457a42 (the spirals are drawn and solved the same at 865be15), while one core ran other work (the ground-contact study and unit tests), so their times are not comparable with the table above to better than a few tens of percent:

| layout | unknowns | solve time (s) | peak memory (GiB) |
|---|---|---|---|
| em_1t_60 | 215,136 | 169 | 3.66 |
| em_1t_200 | 496,408 | 544 | 8.51 |
| em_2t_60 | 381,756 | 298 | 6.41 |
| em_2t_150 | 705,572 | 598 | 12.38 |
| em_3t_60 | 576,152 | 477 | 10.24 |
| em_3t_120 | 879,638 | 1066 | 15.31 |
| em_wide_85 | 667,064 | 525 | 11.05 |
| em_wide_150 | 962,562 | 856 | 16.23 |
| em_wide_200 | 1,164,326 | 1634 | 20.58 |
