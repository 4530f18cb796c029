* Lumped model of our octagonal TopMetal2 spiral, with element values from fortank/spiral.tcl

* The element values are instance parameters, because the partial-inductance sum behind them is no
* ngspice expression. fortank/spiral.tcl computes them from w, s, d, nr_r and the two leads, for the
* schematic writer and for our extraction alike. w, s, d and nr_r stay on the line for the LVS deck.
.subckt inductor2 la lb sub w=0 s=0 d=0 nr_r=0 lead_a=-1 lead_b=-1
+ ls=0 rdc=0 rskin=0 lskin=0 cp=-1 cps=-1 ca=0 cb=0 csa=0 csb=0 rsa=0 rsb=0 cga=-1 cgb=-1 cpar=1

* SIZE CHECK
* A missing or garbled value turns the element values into inf, which ngspice refuses, so an
* instance without the computed parameters stops the run.
.param valid = {(w > 0) * (s > 0) * (d > 0) * (nr_r >= 1) * (floor(nr_r) == nr_r) * (lead_a >= 0) * (lead_b >= 0)
+ * (ls > 0) * (rdc > 0) * (rskin > 0) * (lskin > 0) * (cp >= 0) * (cps >= 0) * (ca > 0) * (cb > 0) * (csa > 0) * (csb > 0) * (rsa > 0) * (rsb > 0)
+ * (cga >= 0) * (cgb >= 0)
+ * (cpar >= 0)}
.param refuse = {valid ? 1 : 1/0}

* SERIES BRANCH
* The drawn DC resistance, and the skin branch across which its inductor shorts at DC. At 10 GHz the
* branch adds the rest of the stated series R (the drawn DC resistance times the class's AC factor), and
* the main inductor gives way to its inductance, so the series L there is ls, the partial-inductance sum.
* The capacitance between the terminals covers turn to turn, crossings and leads (cp), and the coupling
* of the terminals through the floating silicon under the coil (cps). Magic sees neither, so the
* extracted netlist keeps both.
.param lmain = {ls - lskin * rskin**2 / (rskin**2 + (6.283185307e10 * lskin)**2)}
.param surface = {6.283185307e10 * lskin / rskin > 0.3}
l1 la mid {lmain*refuse}
r1 mid skin topmetal2 r={rdc}
r2 skin lb r={rskin} tc1={surface ? 1.9e-3 : -1.9e-3} tc2={surface ? -1.805e-6 : 5.415e-6}
l2 skin lb {lskin} tc1={surface ? 1.9e-3 : 0} tc2={surface ? -1.805e-6 : 0}
c0 la lb {cp + cps}

* SUBSTRATE
* Oxide capacitance of each terminal's share of the winding to the silicon under it, then that share of
* the silicon's ground contact to sub, and the contact's field in the oxide, which ends on the lead ends,
* straight to sub. The extracted netlist sets cpar = 0, because Magic carries the metal capacitance
* there as capacitance to VSS, and cga and cgb go with it, because they are part of the lead ends' own.
c1 la sa {max(cpar*ca, 1e-21)}
c2 lb sb {max(cpar*cb, 1e-21)}
c3 sa sub {csa}
c4 sb sub {csb}
r3 sa sub {rsa}
r4 sb sub {rsb}
c5 la sub {max(cpar*cga, 1e-21)}
c6 lb sub {max(cpar*cgb, 1e-21)}

* TC1RSTM2 from section 2.13 of the SG13G2 Process Specification. The values are stated at 27 C. The DC
* resistance rises with the metal's resistivity. A skin branch of wL/R above 0.3 at 10 GHz is a surface
* impedance, so its resistor and inductor both follow the square root of the resistivity (tc1 and tc2 fit
* sqrt(1 + 3.8e-3 dT) within 0.2 % from -40 to 125 C). Below that the branch is a loss w^2 L^2 / R whose
* inductor holds most of the coil's, so the inductor stays put and the resistor falls as the inverse
* square root (within 1.4 %), which raises the loss as the square root.
.model topmetal2 r tnom=27 tc1=3.8e-3

.ends inductor2
