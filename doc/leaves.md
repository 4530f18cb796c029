# Leaf cells of LNA10G

LNA10G is tiled from six leaf cells, each drawn by a Magic Tcl proc under layout/leaf/ with our own paint commands. Every leaf is signed off on a test cell with a hand-written schematic under cells/ before a block uses it. The figures below come from `signoff run signoff/leaves.toml` on commit bdeb9c6, which ended SIGNOFF PASS, and from its spec/table.md.

## Test cells

| test cell | leaves | ports | size | area (um2) | wiring (fF) |
|---|---|---|---|---|---|
| nmos_array | nmos_finger, tie_ring | D G S VSS | 8 fingers of 2 um, l = 0.13 um | 29.1 | 5.14 |
| pmos_array | pmos_finger | D G S VDD | 4 fingers of 2 um, l = 0.13 um | 11.2 | 2.73 |
| rppd_res | rppd_segment | A B VSS | 4 segments of 1 um by 4.6 um in series | 52.3 | 4.94 |
| cmim_array | cmim_unit | TOP BOT | 2 by 2 units of 10 um by 10 um | 502 | 12.9 |
| spiral_1t | spiral, tie_ring | LA LB VSS | w 5 um, s 2.1 um, d 90 um, 1 turn | 15738 | 11.3 |
| spiral_2t | spiral, tie_ring | LA LB VSS | w 5 um, s 2.1 um, d 80 um, 2 turns | 16810 | 16.4 |
| spiral_3t | spiral, tie_ring | LA LB VSS | w 5 um, s 2.1 um, d 90 um, 3 turns | 23674 | 25.4 |
| spiral_wide | spiral, tie_ring | LA LB VSS | w 8 um, s 5 um, d 100 um, 2 turns | 28046 | 30.5 |
| spiral_ls | spiral, tie_ring | LA LB VSS | w 5 um, s 2.1 um, d 75 um, 1 turn, 40 um leads | 14494 | 10.8 |

A spiral test cell's area includes its substrate tie, placed 30 um to the left of the spiral. Every spiral has 20 um of lead between its octagon and the lower edge of its IND marker, except spiral_ls. That cell stands for the class that Ls needs (one turn of about 0.2 nH), whose 30 um of clear space forces 40 um of lead. The spiral_ls rows come from the run of `signoff run signoff/leaves.toml` on the tree of commit 7761a5a, which ended SIGNOFF PASS.

## Figures

The transistor benches measure the test cell beside one kit instance with the schematic's w and ng and print the ratio, so one limit serves every corner.

| row | limit | least | greatest | worst corner |
|---|---|---|---|---|
| nmos_gm, gm at 0.8 mA and Vds 0.6 V, ratio | 0.95 to 1.05 | 0.9931 | 0.9943 | ff |
| nmos_junction, drain junction change from 0.1 V to 1.1 V, ratio | 0.95 to 1.05 | 1.0000 | 1.0000 | ss |
| nmos_cdrain, whole drain capacitance, ratio (stretch) | 0.95 to 1.05 | 1.418 | 1.424 | ss |
| pmos_ron, on-resistance, ratio | 0.95 to 1.05 | 1.014 | 1.030 | ff |
| pmos_coff, off drain capacitance, ratio (stretch) | 0.95 to 1.05 | 1.187 | 1.203 | ss |
| rppd_r (ohm) | 4250 to 5750 | 4512 | 5561 | ss |
| cmim_c (fF) | 515 to 697 | 553.1 | 673.5 | ss |
| l_spiral_1t (nH) | 0.254 to 0.281 | 0.2676 | 0.2676 | tt |
| l_spiral_2t (nH) | 0.704 to 0.778 | 0.7410 | 0.7410 | tt |
| l_spiral_3t (nH) | 1.651 to 1.825 | 1.738 | 1.738 | tt |
| l_spiral_wide (nH) | 0.834 to 0.921 | 0.8775 | 0.8775 | tt |
| l_spiral_ls (nH) | 0.242 to 0.267 | 0.2545 | 0.2545 | tt |

Each figure was compared once with a hand calculation. The rppd resistor is 4 x (260 ohm/sq x 4.6 / 1.012 + 2 x 35 ohm) = 5007 ohm at tt from the kit's sheet and end resistance, and `signoff sim signoff/leaves.toml rppd_res --corner tt --schematic` reads 5007.3 ohm. The MIM array is 4 x (1.5 fF/um2 x 100 um2 + 0.04 fF/um x 40 um) = 606.4 fF, and the same command for cmim_array reads 606.4 fF. The spiral limits are the current-sheet value of the octagon plus the straight-bar value of its leads, worked by hand and written in each row, and tests/inductor.test checks the bench's method against the hand value of spiral_2t's octagon (0.7087 nH) within 1 %.

## Drain capacitance of the transistors

The drain junction of the NMOS array agrees with the schematic's single instance (nmos_junction, ratio 1.000), because the fingers share their diffusion at the kit model's own spacing, so the extracted area and perimeter equal those that the model computes for w = 16 um and ng = 8.

The whole drain capacitance is 42 % higher on the extracted netlist, and that row is printed only. The netlist that signoff simulates holds one device for each finger, and the kit's outer fringe capacitance (cfrw = 2e-16/ng in sg13g2_moslv_parm.lib) then counts once for each finger instead of once for the device. That is 2.8 fF on 16 um. Magic's drain wiring adds 2.9 fF, and the extracted devices' pre_layout = 0 takes 1.8 fF of overlap off. At M2's size (96 um in 48 fingers) a scratch cell outside the sign-off, run with `signoff sim` on a configuration that was not kept, gave 53.3 fF on the schematic and 78.9 fF extracted. The block's tank and input match must therefore be re-centred on the extracted netlist, as the plan's step 8 does, and the same fringe lands on Cgs of M1.

## Spiral model and extraction

models/inductor2.lib is a lumped estimate. L comes from the current-sheet expression with the octagon coefficients, the straight leads add their bar inductance (the `lead` parameter, their total length), and the series R is set for Q = 10 at 10 GHz and 27 C with TopMetal2's temperature coefficient of 3.8e-3 per kelvin. The oxide capacitance counts the metal area only. Magic's capacitance of the spiral metal, which our extraction puts on the terminals, is larger:

| spiral | model oxide C, cpar = 1 (fF) | Magic, spiral alone (fF) |
|---|---|---|
| spiral_1t | 5.09 | 10.4 |
| spiral_2t | 9.87 | 15.6 |
| spiral_3t | 17.6 | 24.5 |
| spiral_wide | 20.7 | 29.2 |

The model values come from ngspice runs on the model alone (the bench method of tests/inductor.test with cpar = 1, in a script that was not kept), and the Magic values from build/extract/*.spice of the same sign-off run. The difference, mostly fringe, is one more reason why the block is re-centred after extraction.

Our extraction reads the spiral's width and spacing where the centre lines cross its left, right and upper sides. A spacing or width changed elsewhere on a side is not seen by it, which the listed miss test_space_cut_off_centre shows. The kit's LVS deck, which signoff runs, reads the least spacing and width over the whole spiral.
