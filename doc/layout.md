# Layout of LNA10G

LNA10G is drawn by layout/lna10g.tcl in Magic from build/lna10g/params.tcl, which `fortank size designs/lna10g.tcl` writes with the netlist. Every device, resistor and MIM capacitor is tiled from the leaf cells of layout/leaf/, and every spiral is the spiral leaf, each signed off on its own test cell first (note "Leaf cells of LNA10G"). The figures below come from `signoff run signoff/lna10g.toml` on the tree of commit c111b9c, which ended SIGNOFF OPEN (10 min 58 s on 8 cores), and from `signoff sim signoff/lna10g.toml sp noise --schematic` on the same design.

## Floorplan

The block is 540.98 by 571.11 um (308959 um2, against 600000 um2 allowed). The device area is 215 by 215 um in the middle, with its lower left corner at (159.4, 153.64) um, and one spiral sits on each side of it where the floorplan of the sizing puts it, 40 um of lead from the area and leads toward it. The leads end 1 um inside the area, where the routes take them over.

| spiral | side | centre (um) | turn | leads in the area |
|---|---|---|---|---|
| Lg | west | (59.70, 301.14) | 90 degrees | gate1 on TopMetal2, gate_in on TopMetal1 |
| Ls | south | (186.90, 56.82) | 180 degrees | source1 on TopMetal2, VSS on TopMetal1 |
| Ltank | north | (346.90, 489.88) | 0 | drain2 on TopMetal2, tank on TopMetal1 |
| Lm | east | (477.69, 161.14) | 270 degrees | match on TopMetal2, VSS on TopMetal1 |

Inside the area the parts are placed as follows (area coordinates, um).

- M1 stands in its tie ring at the Ls leads (18 to 45.5, 8 to 13.7), with its source taken straight down to Ls on a TopMetal2 plate, and M2 stands in its own ring on top of it, so the cascode node is 7 um of Metal3.
- The gate line from Lg runs down the west edge on TopMetal2 to M1's gate, with Rbias beside M1. Ccoup (gate_in to RFIN) and Ccas (gate2 to VSS) stand east of that line, and Rcas between Ccas and the bypass.
- The drain line leaves M2 at 45 degrees on 3 um of TopMetal2 and meets Ltank's drain lead at the north edge, the shortest path across the area. It adds to the capacitance of M2's drain and not to Ltank.
- Ctank and Cm1 hang on the drain line at Ltank's lead. The match node runs down the east edge on TopMetal2 to Lm's lead, where Cm2 and the RFOUT plate sit.
- Rtank sits at the end of Ltank's tank lead, and M3 stands under it in 11 rows of 54 and 55 fingers, centred on the lead (149.3 to 178.2, 150 to 194), with Ctank just east of M3 under the drain lead. Drain and source verticals alternate across M3's rows at a pitch of 4.4 um, each 1.7 um wide on four cuts at every row. The drains rise on Metal3 to a 5 um Metal3 strap at Rtank's upper head, which a via stack along its whole length joins to a TopMetal1 plate on Ltank's tank lead. The sources rise on Metal4 to a 5 um strap of Metal4, Metal5 and TopMetal1 at Rtank's lower head, whose Metal5 runs on into Ctank's lower plate, and Rtank's lower head reaches down on Metal2 to the ties of M3's top row. Ctank's upper plate joins the drain lead through a field of TopVia2. Rswitch runs up the west side of M3 from the WIDE pad.
- The supply bypass (six units of 47.09 um in three columns and two rows) fills the middle, with Rbyp, 100 um wide, under it. Rbyp's lower head returns to the VSS strip at the VSS label through Metal5 strips over the west end of the bias channel, 1.5 ohm of wiring against Rbyp's own 2 ohm, where the 1 um Metal1 strip from its east end had added 33 ohm.
- The beta reference lies along the south edge: its NMOS devices in tie rings on the VSS strip, its PMOS rows above them in one well, and five Metal4 tracks between the two (pgate, ngate, bias, sense, VSS) that every net crosses on Metal3.

| port or label | layer | where |
|---|---|---|
| RFIN | Metal5 | Ccoup's lower plate, carried to the west edge of the area |
| RFOUT | Metal5 | Cm2's lower plate at the south edge |
| WIDE | Metal2 | Rswitch's lower head |
| VDD | TopMetal1 | the bypass's upper plates |
| VSS | Metal1 | the strip along the south edge of the area, and the RF ground of both ports |
| gate1, gate_in, source1, drain1, drain2, tank, gate2, gate3, match, bypass, degen, ngate, pgate, bias, sense | the net's own metal | inner nets, labelled so that the extraction names them as the schematic does and the benches can probe them |

The kit's DRC deck finds nothing on the block (13 s) and its LVS deck matches 33 devices and the 5 ports (17 s), with the spirals read as inductor2 by their drawn w, s, d and turns.

## Extraction

Magic sees a spiral as plain wire, so the block is signed off on our own extraction (extract/own.py, run by `make block`). Magic extracts the layout with each spiral reduced to its lead ends, with capacitance, and each spiral becomes an inductor2 line under its schematic name (XLG, XLS, XLTANK, XLM), valued from its drawn geometry. The netlist's coupling file therefore names the extracted spirals as well. The following steps come after Magic's.

- Each spiral's metal capacitance from Magic is split between its terminals and goes to the substrate through the model's own silicon network (csa with rsa, csb with rsb), with the lead ends' field (cga, cgb) straight to the substrate, as in the schematic's instance. At 10 GHz each terminal's path to the substrate is within 0.2 % of the schematic's (tests/test_parasitics.py), where Magic's capacitance straight on VSS was about 17 times that.
- Magic writes each finger of an array as its own transistor, 1008 in all. Fingers on the same nets with the same sizes are written as one instance with m, which the kit's model takes into its multiplier and into its mismatch (over the square root of m), which leaves 20 transistor lines. A test holds four fingers and their joined instance to the same current and drain capacitance in ngspice. The sp bench runs in seconds at a point, where the fingers one by one took about 50 s.
- The fingers of M1 and M2 get rfmode 1, the kit model's gate resistance and charge model. M3 and the reference keep rfmode 0, in which their leaf cells were signed off, because rfmode 1 also moves M3's off capacitance (the bandwidth ratio at ss, 125 C, 1.08 V went from 1.292 to 1.199 with it, on the extraction of commit 4e9e63f, which had no wire resistance).
- The layout writes the centre lines of its RF routes and the terminals at each far end (build/gds/lna10g.routes). Their inductance is computed with the segment code of the spiral model. A route that ends on a spiral's terminal is carried in that spiral's series inductance: 126.5 pH for the gate line in Lg, 13.7 pH from Lg to Ccoup and 0.7 pH into Ls. signoff takes no inductor that is not a kit device into our extraction, so the drain line (246.6 pH), the match line (162.8 pH) and the port stubs are listed in the netlist's header and stand only in the extraction study (a 'tool:' row in signoff/pending).
- The mutual inductance of every pair of spirals is computed again from their drawn places with the floorplan's code (build/extract/lna10g.coupling.spice). It agrees with the netlist's to four digits, and a test holds it within 2 %. The benches of both views include the netlist's coupling file, so the drawn one stands through that test.
- Magic gives each rppd body a node of its own that touches nothing but capacitors, which left the operating point singular (ngspice's transient fallback in every bench, and no start-up figure at all). Those capacitors are dropped, 25 of them with 25.1 fF in all, and the netlist's header names them.
- The nets of the tank's loop, of the supply and of the ground, tank, VDD, drain2, bypass and VSS, carry Magic's wire resistance (extresist) at the kit's typical sheet and via resistance, each resistor with tc1 = 3.8e-3/K, the largest metal coefficient of the Process Specification. Magic puts every finger on wire pieces of its own, so the fingers of one kind whose terminals lie in one tile of 60 um along the row and 1 um across it are joined at one node for each terminal, which leaves 58 tiles of 806 fingers. A test holds the narrow-mode loop of this form within 1 % of the form with every finger apart (`extract/own.py --rc`), and on this tree the two agree within 0.02 % (2.3655 against 2.3658 ohm).
- Every wire piece that holds no device terminal is then taken out of the network by the Schur complement of its conductance matrix, which keeps the resistance between the pieces that stay exactly. Of 6632 pieces 104 stay, with 1092 resistors, and `signoff sim` of the sp bench at tt, 27 C, 1.2 V took 24.4 s (beside a study's runs), where the form with capacitance alone took 10.5 s.
- extresist writes each piece's share of its net's whole capacitance to the substrate, although the coupling capacitors are written as well, so the tank net read 329 fF to VSS where Magic's extraction without resistance has 18 fF to VSS and 255 fF to VDD. The capacitors therefore come from the extraction without resistance, each spread over the pieces of its net by those shares, and one between two such nets goes from each piece of the net with fewer pieces to the nearest piece of the other. The wiring capacitance is the same in both forms.

`extract/wiring.py` reads the narrow-mode loop from Ltank's tank terminal through M3 to Ctank's VDD plate, with each of M3's fingers as a resistor of its on-resistance at tt, 27 C, 1.2 V (1.65 ohm for 600 fingers in the sizing's table). A test checks it against ngspice's operating point of the same resistors. On this tree the loop is 2.366 ohm, of which 0.716 ohm is wiring, where the layout of commit 9ee8545 (M3 in 11 rows of 71 fingers west of Rtank, on 5 um straps of Metal3 and Metal4 and 0.4 um verticals on one cut a row) had 3.913 ohm, 2.653 ohm of it wiring. The sizing counts the wiring in the tank's series resistance as the design setting switch_wiring (0.72 ohm), and the refinement's extraction estimate carries it in series with M3.

The signal nets (gate1, source1, drain1, gate2, match, RFIN and RFOUT) and the bias nets carry no wire resistance. A study form that added it on source1, drain1, gate1 and match, on 7fc43c3's layout with tank, VDD and drain2, lost 0.70 dB of S21 and 2.5 % of supply current at tt, 27 C, 1.2 V and moved the bandwidth ratio by under 0.005 at tt and at ss and ff, 125 C, 1.08 V.

The metal corners are not applied, so ss and ff see the typical sheet and via resistance and the typical capacitance. In the kit's matching extraction styles the ss points hold a bandwidth ratio of 1.313 and the ff points 1.303 at worst, and S21 at ss, 125 C, 1.08 V falls to 0.41 dB (the extraction study, section Metal corners).

signoff finds 1351.4 fF of wiring capacitance and 1100 resistors in our extraction (pex), 1092 of them wire and 8 the spirals' silicon network. Without the spirals' own metal, the nets that move the block most are these (fF, summed from the capacitor lines of our extraction on the same tree).

| net | wiring | largest parts |
|---|---|---|
| drain2 | 59.2 | 21.7 to VSS, 15.6 to drain1, 14.4 to VDD (where the line crosses the bypass), 5.9 to gate2 |
| tank | 329.1 | 255.4 to VDD and 54.9 to gate3, between the source and drain columns of M3's 600 fingers |
| gate3 | 216.3 | 156.7 to VDD, 54.9 to the tank |
| gate1 | 31.2 | 22.5 to VSS |
| source1 | 34.7 | 16.1 to VSS, 15.8 to drain1 |

M2's drain junction is the same in both views in rfmode 0: its capacitance falls by 11.16 fF from 0.1 V to 1.1 V on the schematic's single instance and on the 48 extracted fingers (tests/test_drain_capacitance.py), and the summed drain and source areas and perimeters of the fingers equal the kit's formula for ng = 48. The whole drain capacitance at 0.6 V is 1.35 times the schematic's (72.05 against 53.34 fF), because the kit's outer fringe counts once for each finger. With rfmode 1 the fingers' junction change is 13.8 % larger again, so the test runs them in rfmode 0.

## Extracted against schematic

At tt, 27 C and 1.2 V, narrow mode:

| figure | schematic | our extraction |
|---|---|---|
| supply current (mA) | 4.666 | 4.681 |
| S21 at 10 GHz (dB) | 11.54 | 5.26 |
| peak of S21, narrow and wide mode (GHz) | 10.03, 10.60 | 8.70, 9.60 |
| S11, worst from 9 to 11 GHz (dB) | -12.32 | -6.16 |
| S22 at 10 GHz (dB) | -11.78 | -10.35 |
| bandwidth ratio | 1.460 | 1.365 |
| NF at 10 GHz (dB) | 2.05 | 3.52 |
| least K, narrow mode | 4.42 | 4.93 |

Over the 27 points our extraction meets the supply current (7.32 mA at worst), the bandwidth ratio (1.292 at ff, 125 C, 1.08 V, and 1.319 with the ideal supply alone), K and B1 in both modes, no right-half-plane pole, and the start-up rows (one operating point, 2.93 mA after release at worst). It misses S21 (1.36 dB at ss, 125 C, 1.08 V), S11 (-5.56 dB at ss, -40 C, 1.08 V), NF (5.61 dB at ss, 125 C, 1.08 V, 8 of 27 points over 4.5 dB), and the mismatch rows at tt (4.58 dB and -5.93 dB). The ground's wiring costs most of the S21 that the form without it kept (2.13 dB at ss, 125 C, 1.08 V on 7fc43c3): the Ls and Lm ground leads meet the VSS label through 0.70 and 0.52 ohm. These stay in signoff/pending with their figures. The schematic holds every binding row at the 27 points (S21 8.94 dB at its worst, at ss, 125 C, 1.08 V, and a bandwidth ratio of 1.366 at ff, 125 C, 1.08 V). Its stretch row S22 misses at 3 points (-8.92 dB at ff, -40 C, 1.32 V), where the netlist of commit 9ee8545 held -10.02 dB. Cm1 (now sized with M3's drawn wiring in the tank) and M3 both changed, and which of them moves S22 was not separated.

The centre has moved down by 12 %. The drain node carries the drain line, the fringe of M2's extracted fingers and the coupling inside the cascode, and the gate node the wiring and inductance of the gate line and the fringe of M1's fingers, where the extraction estimate of the refinement had 25.6 fF on the drain and 18.8 fF on the gate. The re-centring after extraction (pre-distorted Lg, Ls and Ctank) is the next work. The extraction study (studies/extraction/README.md) adds the parasitics one at a time.

## Faults

Each layout fault is a patch to layout/lna10g.tcl and is caught by `signoff run signoff/lna10g.toml` in the run above (faults, 10 of 10 caught, 439 s).

| fault | what is planted | caught by |
|---|---|---|
| spiral_spacing_cut | Lg's outer turn 0.2 um wider along one side, one spacing at 1.9 um | drc, TM2.b |
| spiral_turns_changed | Lg drawn with 4 turns, its lead one pitch longer | lvs, nr_r 4 against 3 (the lead ends move as well, so Ccoup and Lg's outer end also differ) |
| input_width_halved_layout | M1's fingers at 1 um in the layout only | lvs, M1 at w = 48 um |
| tank_resistor_shorted_layout | Metal1 across Rtank's heads in the layout only | lvs, M3 and Rtank on VDD |
| tank_resistor_shorted | the tank node on VDD in the netlist and across Rtank in the layout | spec:bw_ratio, 1 at every point |
| input_width_halved | M1 at half its finger width in the netlist and the layout parameters | the S11 test on the written netlist at tt, because spec:s11 misses on our extraction without the fault |
| spiral_moved | Lm drawn 10 um east of its floorplan place | the drawn-coupling test against the netlist's coupling |

## Time of each step

On this machine (8 cores), in the run above and the builds before it:

| step | time |
|---|---|
| `fortank size` (27 operating points, 8 jobs) | 25 s |
| layout of the block | 2 s |
| our extraction (two Magic runs, the tiles and the network) | 14 s |
| drc, lvs and pex of the block | 13 s, 17 s, 2 s |
| benches on our extraction (sp, noise, p1db, poles, start-up at 27 points, 30 mismatch samples) | 218 s |
| faults (seven builds, three of them sizing, and ten runs) | 439 s |
| the whole `signoff run signoff/lna10g.toml` | 10 min 58 s |
