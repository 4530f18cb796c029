# Bias study

The constant-gm reference `bias_cgm` in reference.spice is a beta multiplier that takes the place of Rref and sources its output current into the diode Mb. Mb, Rbias and M1 stay as the netlist has them, so M1 still mirrors Mb at 24 to 1 through Rbias. The reference holds gm1 at the slow, hot, low-supply point better than Rref does and keeps Idd under 7.5 mA at every point, but the gain is small (25.55 against 24.12 mS) because most of what is left moves with the supply.

## Circuit

Mn1 is the diode-connected unit device, and Mn2 is eight times wider with Rs in its source. Mp1 and Mp2 close the loop, and Mp3 at four times Mp1 sources the output into Mb. Mn1 and Mn2 have the gate length of Mb and M1, so that the gm set in Mn1 carries over to M1. The PMOS devices are 1 um long to lower their drain conductance, because Mp3's drain follows the supply while Mp1's does not.

| instance | function | device | w | l | ng |
|---|---|---|---|---|---|
| XMN1 | unit device, diode | sg13_lv_nmos | 2 um | 0.13 um | 1 |
| XMN2 | K = 8 device | sg13_lv_nmos | 16 um | 0.13 um | 8 |
| XRS | loop resistor, b=0 | rppd | 1 um | 10.2 um | |
| XMP1, XMP2 | mirror | sg13_lv_pmos | 32 um | 1 um | 16 |
| XMP3 | output into Mb | sg13_lv_pmos | 128 um | 1 um | 64 |
| XMS1 | start-up pull-up | sg13_lv_pmos | 0.15 um | 10 um | 1 |
| XMS2 | start-up sense | sg13_lv_nmos | 1 um | 0.13 um | 1 |
| XMS3 | start-up kick | sg13_lv_nmos | 1 um | 0.13 um | 1 |

While the NMOS gate line (ngate) is low, XMS1 holds the sense node high and XMS3 pulls the PMOS gate line down into ngate, so Mp2 feeds Mn1. Once the loop is live, XMS2 holds sense at 4.3 mV or less at every point, and XMS3 is off with its gate below its source.

The reference draws 107 uA of its own at tt/27C/1.2V and 158 uA at ff/125C/1.32V (Idd less Id1 less Mb's current, from each point's op.log). Rref's branch drew 232 and 331 uA at the same points.

## Bench

Each corner deck holds two copies of the bias bench in bench.spice, one fed by today's reference (XRREF, rppd w=1u l=7.89u) and one by `bias_cgm`, each with its own supply source. The bench holds Mb, Rbias, M1 and the cascode M2 with its gate fed from VDD through XRCAS and bypassed by XCCAS, as in the netlist. M1's source goes to VSS through 1 ohm for the DC resistance of Ls, and M2's drain goes to VDD through 22 ohm for Ltank and Rtank. gm1 and Id1 are read from M1's PSP operating point (`@n.xcgm.xm1.nsg13_lv_nmos[gm]` and `[ids]`), and Idd is the current of each copy's supply source.

decks.py writes the decks as `refine::deck` does, with cornerMOSlv.lib `mos_<process>`, cornerRES.lib `res_<res>` and cornerCAP.lib `cap_<cap>` for the 27 points that the corners and binding rows of signoff/lna10g.limits.toml give (ss with res and cap wcs, ff with bcs). Note that the bench's load resistors are not the coil models, so today's reference draws 7.62 mA here at ff/125C/1.32V against 7.54 mA on the netlist.

## Operating points

Every figure in this note comes from one run of `studies/bias/run.sh /tmp/bias_run` on the tree of 4814d89 with one comment line of bench.spice in its earlier wording (ngspice-45, 189 decks, 18 s with two runs at a time). Ib is Mb's current.

| point | rppd Id1 mA | rppd gm1 mS | rppd Idd mA | rppd Ib uA | cgm Id1 mA | cgm gm1 mS | cgm Idd mA | cgm Ib uA |
|---|---|---|---|---|---|---|---|---|
| tt/-40C/1.08V | 3.50 | 30.48 | 3.68 | 178 | 3.47 | 30.32 | 3.73 | 176 |
| tt/-40C/1.2V | 4.54 | 35.94 | 4.76 | 223 | 3.99 | 33.30 | 4.28 | 193 |
| tt/-40C/1.32V | 5.63 | 41.05 | 5.90 | 268 | 4.47 | 35.88 | 4.79 | 208 |
| tt/27C/1.08V | 3.73 | 30.00 | 3.92 | 188 | 3.83 | 30.46 | 4.13 | 193 |
| tt/27C/1.2V | 4.78 | 34.98 | 5.02 | 232 | 4.39 | 33.33 | 4.71 | 211 |
| tt/27C/1.32V | 5.88 | 39.60 | 6.16 | 277 | 4.92 | 35.80 | 5.26 | 227 |
| tt/125C/1.08V | 4.04 | 27.43 | 4.24 | 198 | 4.58 | 29.31 | 4.93 | 229 |
| tt/125C/1.2V | 5.07 | 31.51 | 5.31 | 241 | 5.21 | 31.97 | 5.59 | 248 |
| tt/125C/1.32V | 6.15 | 35.27 | 6.44 | 284 | 5.80 | 34.21 | 6.20 | 266 |
| ss/-40C/1.08V | 2.87 | 27.05 | 3.02 | 149 | 2.72 | 26.23 | 2.94 | 141 |
| ss/-40C/1.2V | 3.81 | 32.21 | 4.00 | 190 | 3.17 | 28.96 | 3.40 | 156 |
| ss/-40C/1.32V | 4.80 | 36.97 | 5.03 | 231 | 3.58 | 31.32 | 3.84 | 169 |
| ss/27C/1.08V | 3.05 | 26.44 | 3.21 | 157 | 3.04 | 26.37 | 3.27 | 156 |
| ss/27C/1.2V | 3.99 | 31.09 | 4.19 | 197 | 3.52 | 28.99 | 3.78 | 172 |
| ss/27C/1.32V | 4.98 | 35.32 | 5.22 | 238 | 3.97 | 31.22 | 4.25 | 186 |
| ss/125C/1.08V | 3.30 | 24.12 | 3.47 | 166 | 3.69 | 25.55 | 3.97 | 188 |
| ss/125C/1.2V | 4.23 | 27.89 | 4.44 | 205 | 4.24 | 27.93 | 4.55 | 205 |
| ss/125C/1.32V | 5.20 | 31.30 | 5.45 | 244 | 4.76 | 29.91 | 5.09 | 221 |
| ff/-40C/1.08V | 4.34 | 35.25 | 4.55 | 215 | 4.33 | 35.21 | 4.65 | 214 |
| ff/-40C/1.2V | 5.51 | 41.01 | 5.77 | 264 | 4.91 | 38.35 | 5.26 | 233 |
| ff/-40C/1.32V | 6.73 | 46.42 | 7.05 | 315 | 5.44 | 41.07 | 5.82 | 249 |
| ff/27C/1.08V | 4.61 | 34.55 | 4.83 | 225 | 4.76 | 35.18 | 5.11 | 234 |
| ff/27C/1.2V | 5.78 | 39.80 | 6.06 | 274 | 5.38 | 38.23 | 5.76 | 253 |
| ff/27C/1.32V | 7.01 | 44.71 | 7.34 | 324 | 5.96 | 40.86 | 6.37 | 270 |
| ff/125C/1.08V | 4.93 | 31.27 | 5.16 | 236 | 5.63 | 33.41 | 6.04 | 275 |
| ff/125C/1.2V | 6.09 | 35.59 | 6.37 | 283 | 6.33 | 36.30 | 6.78 | 296 |
| ff/125C/1.32V | 7.29 | 39.60 | 7.62 | 331 | 6.98 | 38.75 | 7.46 | 315 |

| reference | least gm1 mS | at | greatest Idd mA | at | greatest gm1 mS | least Idd mA |
|---|---|---|---|---|---|---|
| rppd | 24.12 | ss/125C/1.08V | 7.62 | ff/125C/1.32V | 46.42 | 3.02 |
| cgm | 25.55 | ss/125C/1.08V | 7.46 | ff/125C/1.32V | 41.07 | 2.94 |

- The least gm1 rises by 1.43 mS and stays at ss/125C/1.08V. The greatest Idd falls by 0.16 mA to 42 uA under the 7.5 mA margin, and the spread of gm1 narrows from 24.1 to 46.4 mS down to 25.6 to 41.1 mS.
- At tt/27C/1.2V gm1 is 33.33 mS against 34.98 mS, and M1 draws 4.39 mA against 4.78 mA. The match and the tank were refined at the old value, so the closure must refine again with this reference in.
- ss/-40C/1.08V falls from 27.05 to 26.23 mS, still above the least point.

Most of the remaining spread is the supply. At ss/125C, Mb's current rises from 188 to 221 uA between 1.08 and 1.32 V, and M1's current over Mb's rises from 19.6 to 21.5, because M1's drain follows VDD through M2 while Mb's drain stays at its gate. The reference's own rise comes from Mn2 and Mp3, whose drains also follow VDD. A cascode on either mirror needs more headroom than 1.08 V leaves over Mn1's gate voltage and Mp1's source-gate voltage, so none was tried.

## Trade

The same run repeats the operating points with XRS at four more lengths.

| XRS length um | least gm1 mS | at | greatest Idd mA | at |
|---|---|---|---|---|
| 9.8 | 26.10 | ss/125C/1.08V | 7.775 | ff/125C/1.32V |
| 10 | 25.82 | ss/125C/1.08V | 7.613 | ff/125C/1.32V |
| 10.2 | 25.55 | ss/125C/1.08V | 7.458 | ff/125C/1.32V |
| 10.4 | 25.28 | ss/125C/1.08V | 7.309 | ff/125C/1.32V |
| 10.6 | 25.01 | ss/125C/1.08V | 7.165 | ff/125C/1.32V |

Each 0.2 um of XRS moves the greatest Idd by about 0.15 mA and the least gm1 by about 0.27 mS. We chose 10.2 um, the shortest of these that stays under 7.5 mA.

The sizes themselves were chosen with scratch scripts that are not kept in the repository, so that search cannot be repeated from it. It covered K of 4, 8 and 16, Mn1 of one to eight fingers at 0.13 to 2 um, the PMOS at 0.2 to 2 um in widths of 4 to 128 um and output ratios of 2, 4 and 8, each with XRS fitted to 7.5 mA. Longer NMOS devices cut the supply dependence a little but moved the least gm1 to ss/-40C/1.08V at a lower value, which we take to be Mn1 no longer tracking Mb in temperature. PMOS devices too narrow for their length left Mn2 without headroom at 1.08 V.

## Start-up

loop.sp opens the loop at the NMOS gate line. The gates on ngate (Mn1, Mn2 and XMS2) are driven from VSS to VDD in 401 points, and every drain or source that was on ngate (Mn1's and Mp2's drains and XMS3's source) forms the returned node. Each sign change of (returned - forced) is one operating point, and samples within 1 uV of zero carry no sign. Each deck holds four copies: the reference as written, the startup_removed variant (decks.py deletes the START-UP section), and both again with 10 Mohm from the returned node to VSS. The shunt is a bench element that stands for leakage on the gate line, and its value is our choice, not a kit figure.

ramp.sp raises each supply from 0 to VDD in 1 us through 1 nH and 0.2 ohm, with the netlist's supply bypass on the bench, and reads the supply current at 3 us.

| point | crossings, start-up in | removed | start-up in, 10 Mohm shunt | removed, 10 Mohm shunt | ramp Idd mA, start-up in | removed | op Idd mA |
|---|---|---|---|---|---|---|---|
| tt/-40C/1.08V | 1 | 1 | 1 | 3 | 3.731 | 3.731 | 3.735 |
| tt/-40C/1.2V | 1 | 1 | 1 | 3 | 4.276 | 4.276 | 4.280 |
| tt/-40C/1.32V | 1 | 1 | 1 | 3 | 4.783 | 4.782 | 4.787 |
| tt/27C/1.08V | 1 | 1 | 1 | 3 | 4.121 | 4.120 | 4.125 |
| tt/27C/1.2V | 1 | 1 | 1 | 3 | 4.707 | 4.706 | 4.711 |
| tt/27C/1.32V | 1 | 1 | 1 | 3 | 5.253 | 5.252 | 5.257 |
| tt/125C/1.08V | 1 | 1 | 1 | 1 | 4.920 | 4.920 | 4.926 |
| tt/125C/1.2V | 1 | 1 | 1 | 1 | 5.583 | 5.582 | 5.588 |
| tt/125C/1.32V | 1 | 1 | 1 | 1 | 6.196 | 6.195 | 6.202 |
| ss/-40C/1.08V | 1 | 1 | 1 | 3 | 2.933 | 2.932 | 2.935 |
| ss/-40C/1.2V | 1 | 1 | 1 | 3 | 3.401 | 3.400 | 3.403 |
| ss/-40C/1.32V | 1 | 1 | 1 | 3 | 3.837 | 3.836 | 3.839 |
| ss/27C/1.08V | 1 | 1 | 1 | 3 | 3.269 | 3.269 | 3.272 |
| ss/27C/1.2V | 1 | 1 | 1 | 3 | 3.777 | 3.776 | 3.780 |
| ss/27C/1.32V | 1 | 1 | 1 | 3 | 4.250 | 4.250 | 4.253 |
| ss/125C/1.08V | 1 | 1 | 1 | 1 | 3.968 | 3.968 | 3.972 |
| ss/125C/1.2V | 1 | 1 | 1 | 1 | 4.548 | 4.547 | 4.552 |
| ss/125C/1.32V | 1 | 1 | 1 | 1 | 5.084 | 5.084 | 5.089 |
| ff/-40C/1.08V | 1 | 1 | 1 | 3 | 4.649 | 4.648 | 4.654 |
| ff/-40C/1.2V | 1 | 1 | 1 | 3 | 5.253 | 5.252 | 5.258 |
| ff/-40C/1.32V | 1 | 1 | 1 | 3 | 5.814 | 5.813 | 5.819 |
| ff/27C/1.08V | 1 | 1 | 1 | 1 | 5.106 | 5.105 | 5.112 |
| ff/27C/1.2V | 1 | 1 | 1 | 1 | 5.755 | 5.754 | 5.761 |
| ff/27C/1.32V | 1 | 1 | 1 | 1 | 6.359 | 6.358 | 6.365 |
| ff/125C/1.08V | 1 | 1 | 1 | 1 | 6.032 | 6.031 | 6.040 |
| ff/125C/1.2V | 1 | 1 | 1 | 1 | 6.769 | 6.768 | 6.777 |
| ff/125C/1.32V | 1 | 1 | 1 | 1 | 7.450 | 7.449 | 7.458 |

- With the start-up device in, the loop has exactly one crossing at all 27 points, with and without the shunt.
- Without the start-up device and without the shunt the count is also one at every point. In the model the loop has no dead state, because at ngate = VSS Mn2 still carries eight times Mn1's subthreshold current and Mp2 pulls the returned node to near VDD. This agrees with finding 16, where the dead state was left within 20 us.
- The count therefore catches startup_removed only with the shunt in, and then only at the 15 points at -40 C and 27 C other than ff/27C (three crossings). At 125 C and at ff/27C the subthreshold current outruns 10 Mohm and the count stays at one.
- The ramp ends within 9 uA of the operating point at every point, with or without the start-up device, so the ramp cannot show the fault either.

Whether the project's crossing-count row carries such a shunt, and of what value, is open. Without one, the row passes a netlist with the start-up device removed.

## Commands

| command | result |
|---|---|
| `studies/bias/run.sh /tmp/bias_run` | every table above, run folder /tmp/bias_run (build/studies/bias when no folder is given) |
| `python3 -m unittest tests.test_bias_study` | 43 cases pass, one of them runs the tt/27C/1.2V op and loop decks through ngspice |

## Not run

- No sp, noise or stability bench of LNA10G with `bias_cgm`. The bench holds only the DC path, so S21, S11, NF, K and B1 with the new reference are unknown, and so is the reference's noise reaching M1's gate through Rbias.
- No mismatch or Monte Carlo run of the reference, although the Mn1 to Mn2 offset and the Mp1 to Mp3 mirror set its current directly.
- No transient from a forced dead state with uic, and no AC check of the reference loop's own stability.
- No layout, extraction or planted fault. startup_removed exists only as the variant that decks.py writes, and the netlist itself was not changed.
