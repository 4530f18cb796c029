# Extraction study of LNA10G

Two runs, both outside CI, on our extraction of the block's layout (note "Layout of LNA10G").

## Wire resistance

`studies/extraction/run.sh` runs the sp bench at tt, 27 C, 1.2 V on our extraction with Magic's capacitance alone and on the form with Magic's wire resistance (`extract/own.py --rc`), which keeps all 1008 fingers apart and gets an hour where the project's bench has five minutes. On the tree of commit 0d50ae0 (before the silicon network, the route inductance and the gate resistance were added):

| form | Idd (mA) | S21 (dB) | S11, worst 9 to 11 GHz (dB) | S22 (dB) | bandwidth ratio | least K, narrow | time of the run |
|---|---|---|---|---|---|---|---|
| capacitance, fingers joined | 4.666 | 2.31 | -8.49 | -3.13 | 1.424 | 4.36 | 6 s |
| capacitance and wire resistance, fingers apart | 4.654 | -1.97 | -8.30 | -2.59 | 1.097 | 7.32 | 6 min 41 s |

The wire resistance takes the bandwidth ratio from 1.424 to 1.097, so the wiring of M3 and Rtank adds resistance in series with M3 in narrow mode, which the signed-off form, with capacitance only, does not show. A conductance solve of the resistors of that netlist, with every finger terminal of M3 tied together, gives 2.21 ohm from M3's drains to Rtank's tank head and 2.39 ohm from its sources to Rtank's VDD head. That is a lower bound, and already more than M3's own on-resistance (1.84 ohm at ss, 125 C, 1.08 V in the sizing table). The straps of M3 are 5 um wide, and the vias from each row to them are single cuts.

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
