# Extraction study of LNA10G

Two runs, both outside CI, on our extraction of the block's layout (note "Layout of LNA10G").

## Wire resistance

`studies/extraction/run.sh` runs the sp bench at tt, 27 C, 1.2 V on three forms of our extraction: Magic's capacitance alone, the signed-off form with the wire resistance of the Makefile's nets (fingers joined in tiles), and the wire resistance of every net with every finger apart (`extract/own.py --rc`), which is given an hour where the project's bench has five minutes. It then prints the narrow-mode loop of the two forms with resistance (`extract/wiring.py`). On the tree of commit c111b9c (20 min 23 s in all, nearly all of it the form with every finger apart):

| form | Idd (mA) | S21 (dB) | S11, worst 9 to 11 GHz (dB) | S22 (dB) | bandwidth ratio | least K, narrow | loop (ohm) |
|---|---|---|---|---|---|---|---|
| capacitance alone | 4.666 | 6.27 | -6.46 | -10.88 | 1.377 | 5.06 | |
| signed-off: tank, VDD, drain2, bypass and VSS | 4.681 | 5.26 | -6.16 | -10.35 | 1.365 | 4.93 | 2.3655 |
| every net, every finger apart | 4.650 | 4.44 | -6.29 | -10.43 | 1.364 | 5.57 | 2.3658 |

Each figure is the worse of the ideal supply and 1 nH with 0.2 ohm, as the bench gives it. The signed-off form holds the bandwidth ratio of the form with every net's resistance, and the loop to 0.02 %. The nets that it leaves out (the signal and bias nets) cost another 0.8 dB of S21 at this point.

An earlier run of this study, on commit 0d50ae0, read a bandwidth ratio of 1.097 with the wire resistance of every net. Its capacitors were those that extresist writes, which put each piece's share of its net's whole capacitance on the substrate beside the coupling capacitors (on the layout of commit c111b9c that method gives the tank net 329 fF to VSS, where Magic's extraction without resistance has 18 fF). That figure is void, and our extraction now takes its capacitors from Magic's extraction without resistance.

## Metal corners

The signed-off extraction is in Magic's default style, with the kit's typical sheet, via and contact resistance and typical capacitance, at every corner. `studies/extraction/corners.sh` extracts the block again in the kit's matching styles, ngspice(hrhc) for the ss corner (res and cap wcs) and ngspice(lrlc) for ff (res and cap bcs), with the wire resistance of the Makefile's nets, and runs the sp bench at that corner's nine points. On the tree of commit c111b9c:

| corner | style | loop (ohm) | wiring (ohm) | least bandwidth ratio | least S21 (dB) |
|---|---|---|---|---|---|
| ss | ngspice(hrhc) | 2.658 | 1.008 | 1.313 (125 C, 1.08 V) | 0.41 (125 C, 1.08 V) |
| ff | ngspice(lrlc) | 2.189 | 0.539 | 1.303 (125 C, 1.08 V) | 4.65 (125 C, 1.08 V) |

The loop and wiring are read with M3's fingers at their on-resistance at tt (extract/wiring.py). The high style takes the wiring from 0.72 to 1.01 ohm, its vias rising 2.2 times (20 against 9 ohm a cut) and its metals 1.17 times, and the bandwidth ratio still holds at every ss and ff point. S21 at ss, 125 C, 1.08 V falls from 1.36 dB in the typical style to 0.41 dB.

## Parasitics one at a time

`python3 studies/extraction/table.py build/studies/extraction/table` builds our extraction before the four additions (Magic's capacitance with like fingers joined) and adds them one at a time. The route inductance is put in here as inductors in series at each route's far end, which signoff does not take, so the signed-off form carries only the routes that end on a spiral, in that spiral's series inductance. Each form runs studies/extraction/centre.sp (ideal supply, narrow mode) at tt, 27 C, 1.2 V and the project's noise bench at tt and at ss, 125 C, 1.08 V. On the tree of commit 4e9e63f:

| form | Idd (mA) | S21 (dB) | S11 at 9 GHz (dB) | S11 at 11 GHz (dB) | Re(Zin) at 10 GHz (ohm) | centre (GHz) | NF tt (dB) | NF ss, 125 C, 1.08 V (dB) |
|---|---|---|---|---|---|---|---|---|
| before (capacitance, joined fingers) | 4.666 | 2.37 | -15.36 | -8.50 | 52.2 | 8.450 | 3.10 | 5.14 |
| + route inductance | 4.666 | 2.51 | -12.80 | -7.16 | 56.6 | 8.375 | 3.11 | 5.09 |
| + silicon under the spirals | 4.666 | 7.01 | -12.13 | -7.61 | 56.9 | 8.725 | 2.78 | 4.50 |
| + drawn coupling | 4.666 | 7.01 | -12.13 | -7.61 | 56.9 | 8.725 | 2.78 | 4.50 |
| + gate resistance (rfmode 1 on M1 and M2) | 4.666 | 6.65 | -10.83 | -6.72 | 54.5 | 8.800 | 3.18 | 5.02 |
| signed-off form (routes on spirals only) | 4.666 | 6.41 | -10.69 | -6.48 | 54.7 | 8.875 | 3.25 | 5.14 |

The centre is the frequency of the largest S21 from 8 to 12 GHz, on a 25 MHz grid. The schematic has 11.68 dB, -12.20 dB worst from 9 to 11 GHz and a centre of 10.05 GHz at the same point.

- The route inductance is 126.5 pH on the gate line, 13.7 pH from Lg to Ccoup, 0.7 pH into Ls, 246.6 pH on the drain line, 162.8 pH on the match line and 5.0 and 0.4 pH on the RFIN and RFOUT stubs. It moves the match more than the centre.
- Magic's metal capacitance of the spirals (211.8 fF in all) on VSS was the largest error: through the silicon network it is worth 2 to 3 fF a terminal at 10 GHz, and S21 gains 4.5 dB.
- The coupling read from the drawing equals the netlist's to four digits, because the layout places the spirals where the floorplan put them, so that row changes nothing.
- rfmode 1 on M1 and M2 adds 0.40 dB of NF at tt and 0.52 dB at ss, 125 C, 1.08 V, where the rfmode study expected about 0.15 dB from M1's gate resistance alone. rfmode 1 also changes the charge model and the fringe, which moves the match (Re(Zin) from 56.9 to 54.5 ohm).
