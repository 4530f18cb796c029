# rfmode of the LNA10G input pair

M1 and M2 of LNA10G are each one sg13_lv_nmos instance of w = 96 um, l = 0.13 um and ng = 48 (2 um fingers), stacked as a cascode with M2's gate on VDD and M1 at 4.8 mA. The kit's subcircuit has a parameter rfmode (default 0). With rfmode = 1 it switches the inner instance from the PSP model to the PSP model with non-quasi-static charge, and its parameter set adds gate resistance, a substrate resistor network and a different charge geometry and fringe. We compared the two at tt, 27 C and 1.2 V, and we checked the ng = 48 instance against 48 single-finger instances in parallel, because the extracted netlist holds one device for each finger.

Every figure below was printed by `bash studies/rfmode/run.sh` on commit e0e8ad9. It writes the .spiceinit into build/studies/rfmode, runs studies/rfmode/rfmode.sp and studies/rfmode/noise.sp there once each with ngspice 45 on one thread, and fails when a deck fails or leaves out a figure. The whole run takes about 5 s.

## Benches

Each deck holds four forms of the cascode:

| form | M1 and M2 | rfmode |
|---|---|---|
| rf0 | one instance, w = 96 um, ng = 48 | 0 |
| rf1 | one instance, w = 96 um, ng = 48 | 1 |
| rf0split | 48 instances of w = 2 um, ng = 1, written out | 0 |
| rf1split | 48 instances of w = 2 um, ng = 1, written out | 1 |

The control block of each deck sets every form's gate voltage by four Newton steps on M1's drain current, using M1's gm from the operating point, and stops the run if the four currents are off 4.8 mA by more than 1 uA in sum. All four forms need the same Vgs (0.7087 V), because rfmode and the split change only charge, resistance and noise parameters.

In rfmode.sp M1's source is grounded and M2's drain is held at VDD by a source. The gate is driven by an ideal source. gm is the magnitude of M1's AC drain current over the gate voltage at 1 GHz. The input capacitance is Im(Y)/omega of the gate admittance at 1 GHz and 10 GHz, and the input resistance is Re(1/Y) at 10 GHz, where the gate resistance shows because there is no degeneration. A second copy of each form holds M1's gate at its bias and drives M2's drain, and its Im(Y)/omega at 1 GHz and 10 GHz is the drain capacitance that the tank sees, with Re(Y) at 10 GHz as its loss. The operating-point gate resistance (rg) and M1's cgs + cgsol and cgd + cgdol, as fortank/operating.tcl reads them, are printed beside.

In noise.sp M1's source has 0.2 nH of ideal degeneration to ground. The gate is driven from a noiseless 50 ohm resistor through an ideal series inductor, which the deck sets to cancel the reactance of the degenerated input at 10 GHz. The real part of that input (rmatch) is left as it is, so the noise figure holds for a source of 50 ohm plus the inductor and not for a power match. The output is M2's short-circuit drain current. ngspice refers the noise of the cascode to the source voltage (vnoise), and we take NF = 10 log10(1 + vnoise^2 / (4 k T0 50 ohm)) with T0 = 290 K, while the devices are at 27 C.

## Results

| figure (printed name) | rf0 | rf1 | rf0split | rf1split |
|---|---|---|---|---|
| M1 drain current, mA (id_ma) | 4.800 | 4.800 | 4.800 | 4.800 |
| gm at 1 GHz, mS (gm_ms) | 33.09 | 32.95 | 33.09 | 33.09 |
| input capacitance at 1 GHz, fF (cin_1g_ff) | 160.9 | 183.0 | 213.8 | 234.3 |
| input capacitance at 10 GHz, fF (cin_10g_ff) | 158.5 | 147.0 | 206.9 | 226.5 |
| input resistance at 10 GHz, ohm (rin_10g_ohm) | 7.64 | 44.05 | 8.52 | 8.25 |
| operating-point gate resistance, ohm (rg_ohm) | 1.04 | 41.15 | 1.04 | 1.98 |
| drain capacitance at 1 GHz, fF (cdrain_1g_ff) | 62.6 | 85.4 | 96.6 | 92.5 |
| drain capacitance at 10 GHz, fF (cdrain_10g_ff) | 62.3 | 79.1 | 95.9 | 91.1 |
| drain conductance at 10 GHz, uS (gdrain_10g_us) | 195 | 835 | 277 | 439 |
| M1 operating-point cgs + cgsol, fF (cgs_op_ff) | 81.5 | 56.0 | | |
| M1 operating-point cgd + cgdol, fF (cgd_op_ff) | 42.0 | 50.2 | | |
| series inductor at 10 GHz, nH (lmatch_nh) | 1.584 | 1.337 | 1.184 | 1.069 |
| Re(Zin) with 0.2 nH degeneration, ohm (rmatch_ohm) | 40.5 | 70.1 | 33.8 | 32.2 |
| input-referred noise, nV/sqrt(Hz) (vnoise_nv) | 0.394 | 1.205 | 0.482 | 0.551 |
| NF contribution at 10 GHz, dB (nf_db) | 0.77 | 4.49 | 1.11 | 1.40 |

Each printed name carries the form as a prefix (for example rf1split_nf_db).

## rfmode 0 against 1

gm does not depend on rfmode (33.09 against 32.95 mS). The input capacitance at 1 GHz is 14 % higher in rfmode = 1, and the drain capacitance 36 % higher. At 10 GHz the ng = 48 instance in rfmode = 1 puts 41 ohm of gate resistance in series with the gate. That raises Re(1/Y) from 7.6 to 44 ohm, lowers the apparent input capacitance at 10 GHz to 147 fF (183 fF behind 41 ohm gives 150 fF), and takes the NF contribution from 0.77 to 4.49 dB. Its substrate network raises the drain's loss at 10 GHz from 195 to 835 uS.

The operating point of the rfmode = 1 model does not follow its own AC input capacitance. M1's cgs + cgsol reads 56.0 fF against 81.5 fF in rfmode = 0, while the measured input capacitance rises from 161 to 183 fF. We read this as the non-quasi-static charge not being reported in the operating-point capacitances.

## One instance against 48 fingers

In rfmode = 1 the ng = 48 instance and its 48-finger split disagree. The split has 2.0 ohm of gate resistance against 41 ohm, 28 % more input capacitance at 1 GHz, and an NF contribution of 1.40 dB against 4.49 dB. The drain capacitance is 8 % higher on the split and its loss at 10 GHz half as large.

In rfmode = 0 the two agree in gm and in gate resistance (1.04 ohm), and the split has 33 % more input capacitance and 54 % more drain capacitance. The input difference is the outer fringe, which the kit divides by ng, so 48 single fingers count it 48 times. This is the term that the note "Leaf cells of LNA10G", section "Drain capacitance of the transistors", found on the drain. The split's drain capacitance is further raised by its diffusions. The kit gives each single-finger instance its own drain of 0.68 um2 and 4.68 um perimeter (32.6 um2 and 225 um for 48), where the ng = 48 instance has 18.2 um2 and 114 um. The drawn device shares its diffusions, so the split overstates the drain of the layout.

## Kit model

The rfmode = 1 differences come from the rf parameter set of sg13g2_lv_nmos, which scales several terms by instance and by ng rather than by the drawn gate:

| parameter | rfmode = 0 | rfmode = 1 | effect on M1 |
|---|---|---|---|
| rgo | 0 | 40 ohm | PSP adds NF x RGO to each finger, so every instance gets 40 ohm whatever its ng, and 48 split fingers get 0.83 ohm |
| rshg | 0 | 3 ohm/sq | 0.1 ohm in both forms |
| rint | 1.3025e-11 ohm m2 | same | 1.04 ohm in both branches, so rfmode = 0 is not free of gate resistance |
| dlq | -13.7 nm | -29.1 nm, and +10.9 nm for ng below 3 | the charge length of a single finger is 40 nm longer than that of a multi-finger device |
| dwq | -10 nm | +470.6 nm | every 2 um finger gains a quarter of its width in charge |
| cfrw | 2e-16 F / ng | (1e-18 + 3.85e-17 x pre_layout) F / ng | fringe is counted once for each instance |
| rbulko, rwello | 0 | 0.002 x ng / w | 1000 ohm for ng = 48 against 20.8 ohm for the split |
| swnqs | 0 | 5 | non-quasi-static charge |

The inner instance keeps the name Nsg13_lv_nmos in both branches, so @n.xm1.nsg13_lv_nmos[...] reads either model. Drain current is the same in both, because none of these parameters enter the DC model.

## Recommendation

We keep rfmode = 0 for the operating points, the netlist and the benches. This is the kit's default and what netlist/lna10g.spice already uses. Our reasons:

- The ng = 48 instance in rfmode = 1 fails the check against its own split by a factor of 20 in gate resistance, 28 % in input capacitance and 3.1 dB in NF contribution. Each gap follows from a per-instance or ng-dependent term in the kit's rf parameter set (rgo, the dlq step below ng = 3), not from the drawn gate, so the kit cannot tell us which form describes our layout.
- The sizing core takes Cgs and Cgd from the operating point, and in rfmode = 1 those miss the input capacitance that AC shows. Sizing the input match in rfmode = 1 would need the capacitances from AC runs instead.
- gm is the same within 0.5 % in all four forms, so the bias and the gain figures do not depend on the choice.
- In rfmode = 0 the single instance and the split agree in gm and gate resistance. Their capacitance gap is the per-finger fringe that the extracted netlist carries anyway, and the match and tank are re-centred on the extracted netlist.

What rfmode = 0 leaves out is best judged on the split forms, since extraction gives one device per finger. There rfmode = 1 adds 0.29 dB of NF contribution at 10 GHz (1.11 to 1.40 dB), 10 % of input capacitance and 160 uS of drain loss at 10 GHz. The block's NF and tank margins must cover these, and the gate wiring of the layout comes on top in every form.
