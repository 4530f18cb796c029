# Layout of LNA10G

LNA10G is drawn by layout/lna10g.tcl in Magic from build/lna10g/params.tcl, which `fortank size designs/lna10g.tcl` writes with the netlist. Every device, resistor and MIM capacitor is tiled from the leaf cells of layout/leaf/, and every spiral is the spiral leaf, each signed off on its own test cell first (note "Leaf cells of LNA10G"). The figures below come from `signoff run signoff/lna10g.toml` on the tree of commit c4c7658 with the changes of the commit that follows it (our extraction without floating nodes, the goals on the extraction), which ended SIGNOFF FAIL only on pending rows that it then reported as met, and from `signoff sim signoff/lna10g.toml sp --schematic` and `noise --schematic` at tt, 27 C, 1.2 V on the same tree.

## Floorplan

The block is 542.98 by 573.11 um (311187 um2, against 600000 um2 allowed). The device area is 217 by 217 um in the middle, with its lower left corner at (159.4, 153.64) um, and one spiral sits on each side of it where the floorplan of the sizing puts it, 40 um of lead from the area and leads toward it. The leads end 1 um inside the area, where the routes take them over.

| spiral | side | centre (um) | turn | leads in the area |
|---|---|---|---|---|
| Lg | west | (59.70, 302.14) | 90 degrees | gate1 on TopMetal2, gate_in on TopMetal1 |
| Ls | south | (187.90, 56.82) | 180 degrees | source1 on TopMetal2, VSS on TopMetal1 |
| Ltank | north | (347.90, 491.88) | 0 | drain2 on TopMetal2, tank on TopMetal1 |
| Lm | east | (479.69, 162.14) | 270 degrees | match on TopMetal2, VSS on TopMetal1 |

Inside the area the parts are placed as follows (area coordinates, um).

- M1 stands in its tie ring at the Ls leads (18 to 45.5, 8 to 13.7), with its source taken straight down to Ls on a TopMetal2 plate, and M2 stands in its own ring on top of it, so the cascode node is 7 um of Metal3.
- The gate line from Lg runs down the west edge on TopMetal2 to M1's gate, with Rbias beside M1. Ccoup (gate_in to RFIN) and Ccas (gate2 to VSS) stand east of that line, and Rcas between Ccas and the bypass.
- The drain line leaves M2 at 45 degrees on 3 um of TopMetal2 and meets Ltank's drain lead at the north edge, the shortest path across the area. It adds to the capacitance of M2's drain and not to Ltank.
- Ctank and Cm1 hang on the drain line at Ltank's lead. The match node runs down the east edge on TopMetal2 to Lm's lead, where Cm2 and the RFOUT plate sit.
- Rtank sits at the end of Ltank's tank lead. M3 stands beside it in 11 rows of 71 fingers (118 to 155, 150 to 194), its drains gathered on a 5 um Metal3 strap at Rtank's upper head and its sources and well ties on a 5 um Metal4 strap at the lower head. Rswitch runs up the west side of M3 from the WIDE pad.
- The supply bypass (six units of 47.09 um in three columns and two rows) fills the middle, with Rbyp, 100 um wide, under it to VSS.
- The beta reference lies along the south edge: its NMOS devices in tie rings on the VSS strip, its PMOS rows above them in one well, and five Metal4 tracks between the two (pgate, ngate, bias, sense, VSS) that every net crosses on Metal3.

| port or label | layer | where |
|---|---|---|
| RFIN | Metal5 | Ccoup's lower plate, carried to the west edge of the area |
| RFOUT | Metal5 | Cm2's lower plate at the south edge |
| WIDE | Metal2 | Rswitch's lower head |
| VDD | TopMetal1 | the bypass's upper plates |
| VSS | Metal1 | the strip along the south edge of the area |
| gate1, gate_in, source1, drain1, drain2, tank, gate2, gate3, match, bypass, degen, ngate, pgate, bias, sense | the net's own metal | inner nets, labelled so that the extraction names them as the schematic does and the benches can probe them |

The kit's DRC deck finds nothing on the block (8 s) and its LVS deck matches 33 devices and the 5 ports (7 s), with the spirals read as inductor2 by their drawn w, s, d and turns.

## Extraction

Magic sees a spiral as plain wire, so the block is signed off on our own extraction (extract/own.py). Magic extracts the layout with each spiral reduced to its lead ends, with capacitance, and each spiral becomes an inductor2 line under its schematic name (XLG, XLS, XLTANK, XLM), valued from its drawn geometry, with its own metal capacitance split between its two terminals. The coupling file of the netlist therefore names the extracted spirals as well. Two steps follow.

- Magic writes each finger of an array as its own transistor, 1008 in all. Fingers on the same nets with the same sizes are written as one instance with m, which the kit's model takes into its multiplier and into its mismatch (over the square root of m), which leaves 20 transistor lines. A test holds four fingers and their joined instance to the same current and drain capacitance in ngspice. The sp bench then runs in 4.6 s at a point, where the fingers one by one took about 50 s.
- Magic gives each rppd body a node of its own that touches nothing but capacitors, which left the operating point singular (ngspice's transient fallback in every bench, and no start-up figure at all). Those capacitors are dropped, 25 of them with 25.1 fF in all, and the netlist's header names them.

`extract/own.py --rc` adds Magic's wire resistance (extresist). It keeps every finger apart, because each meets its net at a piece of its own, so it writes 1008 transistors and about 7500 resistors, and the sp bench does not finish a point in the bench's five minutes. The signed-off extraction therefore carries capacitance only. `studies/extraction/run.sh` runs the sp bench at tt on both forms, outside CI.

signoff finds 1313.5 fF of wiring capacitance in our extraction (pex), of which 1101.8 fF is Magic's wiring and the rest the spirals' own metal. The nets that move the block most are these (fF, without the spiral's own metal).

| net | wiring | largest parts |
|---|---|---|
| drain2 | 58.0 | 21.4 to VSS, 15.6 to drain1, 13.9 to VDD (where the line crosses the bypass), 5.8 to gate2 |
| tank | 359.1 | 276.7 to VDD and 62.7 to gate3, between the source and drain columns of M3's 781 fingers |
| gate3 | 255.8 | 187.1 to VDD, 62.7 to the tank |
| gate1 | 31.3 | 22.6 to VSS |
| source1 | 34.6 | 16.0 to VSS, 15.8 to drain1 |

M2's drain junction is the same in both views: its capacitance falls by 11.16 fF from 0.1 V to 1.1 V on the schematic's single instance and on the 48 extracted fingers (tests/test_drain_capacitance.py), and the summed drain and source areas and perimeters of the fingers equal the kit's formula for ng = 48. The whole drain capacitance at 0.6 V is 1.35 times the schematic's (72.05 against 53.34 fF), because the kit's outer fringe counts once for each finger.

## Extracted against schematic

At tt, 27 C and 1.2 V, narrow mode:

| figure | schematic | our extraction |
|---|---|---|
| supply current (mA) | 4.666 | 4.666 |
| S21 at 10 GHz (dB) | 11.68 | 2.31 |
| peak of S21, narrow and wide mode (GHz) | 10.05, 11.03 | 8.45, 9.33 |
| S11, worst from 9 to 11 GHz (dB) | -12.20 | -8.49 |
| S22 at 10 GHz (dB) | -12.64 | -3.13 |
| bandwidth ratio | 1.478 | 1.424 |
| NF at 10 GHz (dB) | 2.04 | 3.11 |
| least K, narrow mode | 4.33 | 4.36 |

Over the 27 points our extraction meets the supply current (7.29 mA at worst), the bandwidth ratio (1.360), K and B1 in both modes, no right-half-plane pole, and the start-up rows (one operating point, 2.92 mA after release at worst). It misses S21 (-1.27 dB at ss, 125 C, 1.08 V), S11 (-7.23 dB at ss, -40 C, 1.08 V), NF (5.16 dB at ss, 125 C, 1.08 V), and the mismatch rows at tt (1.96 dB and -8.19 dB). These stay in signoff/pending with their figures.

The centre has moved down by 16 %. The drain node carries the drain line, the fringe of M2's extracted fingers and the coupling inside the cascode, and the gate node the wiring of the gate line and the fringe of M1's fingers, where the extraction estimate of the refinement had 25.6 fF on the drain and 18.8 fF on the gate. The re-centring after extraction (pre-distorted Lg, Ls and Ctank) and the inductance of the routes are the next work.

## Faults

Each layout fault is a patch to layout/lna10g.tcl and is caught by `signoff run signoff/lna10g.toml` in the run above (faults, 9 of 9 caught, 154 s).

| fault | what is planted | caught by |
|---|---|---|
| spiral_spacing_cut | Lg's outer turn 0.2 um wider along one side, one spacing at 1.9 um | drc, TM2.b |
| spiral_turns_changed | Lg drawn with 4 turns, its lead one pitch longer | lvs, nr_r 4 against 3 (the lead ends move as well, so Ccoup and Lg's outer end also differ) |
| input_width_halved_layout | M1's fingers at 1 um in the layout only | lvs, M1 at w = 48 um |
| tank_resistor_shorted_layout | Metal1 across Rtank's heads in the layout only | lvs, M3 and Rtank on VDD |
| tank_resistor_shorted | the tank node on VDD in the netlist and across Rtank in the layout | spec:bw_ratio, 1 at every point |
| input_width_halved | M1 at half its finger width in the netlist and the layout parameters | the S11 test on the written netlist at tt (-2.43 dB), because spec:s11 misses on our extraction without the fault |

## Time of each step

On this machine (8 cores), in the run above and the builds before it:

| step | time |
|---|---|
| `fortank size` (27 operating points, 2 jobs) | 19 s |
| layout of the block | 2 s |
| our extraction | 2 s |
| drc, lvs and pex of the block | 8 s, 7 s, 2 s |
| benches on our extraction (sp, noise, p1db, poles, start-up at 27 points, 30 mismatch samples) | 45 s |
| faults (six builds, three of them sizing, and nine runs) | 154 s |
| the whole `signoff run signoff/lna10g.toml` | 3 min 20 s |
