# Leaf cells of LNA10G

LNA10G is tiled from six leaf cells, each drawn by a Magic Tcl proc under layout/leaf/ with our own paint commands. Every leaf is signed off on a test cell with a schematic under cells/ before a block uses it. The spiral cells' schematics are written by cells/spirals.tcl, the others by hand. The figures below come from `signoff run signoff/leaves.toml` on commit bdeb9c6, which ended SIGNOFF PASS, and from its spec/table.md.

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
| l_spiral_1t (nH) | 0.2117 to 0.2247 | 0.21782 | 0.21782 | ss |
| l_spiral_2t (nH) | 0.6287 to 0.6675 | 0.64788 | 0.64799 | ss |
| l_spiral_3t (nH) | 1.6174 to 1.7174 | 1.6381 | 1.6389 | ss |
| l_spiral_wide (nH) | 0.766 to 0.8132 | 0.79133 | 0.79138 | ff |
| l_spiral_ls (nH) | 0.1879 to 0.1995 | 0.19494 | 0.19494 | ff |

Each figure was compared once with a hand calculation. The rppd resistor is 4 x (260 ohm/sq x 4.6 / 1.012 + 2 x 35 ohm) = 5007 ohm at tt from the kit's sheet and end resistance, and `signoff sim signoff/leaves.toml rppd_res --corner tt --schematic` reads 5007.3 ohm. The MIM array is 4 x (1.5 fF/um2 x 100 um2 + 0.04 fF/um x 40 um) = 606.4 fF, and the same command for cmim_array reads 606.4 fF. The spiral rows were restated when the spiral model was rebuilt on the field solve. Their figures come from `signoff run signoff/leaves.toml` in CI on a clean clone of commit d158044, which ended SIGNOFF PASS, and each limit is the de-embedded solve at 10 GHz within 3 % (doc/spiral_em.md). tests/inductor.test checks the bench's method against hand figures of an inductor2 instance with round element values, and tests/spiral.test checks the lead pair of spiral_ls against a hand sum.

## Drain capacitance of the transistors

The drain junction of the NMOS array agrees with the schematic's single instance (nmos_junction, ratio 1.000), because the fingers share their diffusion at the kit model's own spacing, so the extracted area and perimeter equal those that the model computes for w = 16 um and ng = 8.

The whole drain capacitance is 42 % higher on the extracted netlist, and that row is printed only. The netlist that signoff simulates holds one device for each finger, and the kit's outer fringe capacitance (cfrw = 2e-16/ng in sg13g2_moslv_parm.lib) then counts once for each finger instead of once for the device. That is 2.8 fF on 16 um. Magic's drain wiring adds 2.9 fF, and the extracted devices' pre_layout = 0 takes 1.8 fF of overlap off. At M2's size (96 um in 48 fingers) a scratch cell outside the sign-off, run with `signoff sim` on a configuration that was not kept, gave 53.3 fF on the schematic and 78.9 fF extracted. The block's tank and input match must therefore be re-centred on the extracted netlist, as the plan's step 8 does, and the same fringe lands on Cgs of M1.

## Spiral model and extraction

The spiral model and its comparison with the field solve and with our extraction are described in the field solve note (doc/spiral_em.md). The model's values come from fortank/spiral.tcl, and the test cells' schematics are written by cells/spirals.tcl.

Our extraction reads the spiral's width and spacing where the centre lines cross its left, right and upper sides. A spacing or width changed elsewhere on a side is not seen by it, which the listed miss test_space_cut_off_centre shows. The kit's LVS deck, which signoff runs, reads the least spacing and width over the whole spiral.
