Design review of LNA10G
=======================

The plan of LNA10G was reviewed twice before design work. This note keeps the
cases that held, what was done about each and what covers it now. A case is
closed only by a run that shows it, and each run is named.

Spirals and the LVS deck
------------------------

The kit's LVS deck counts a spiral's turns as separate TopMetal2 pieces and
takes its diameter from the extent of the TopMetal2 and TopMetal1 under the
IND marker, less the turns. A classic spiral with one underpass is one piece,
so it reads as one turn whatever it has.

Our spiral breaks every turn on its lower flat and joins it to the next turn
inward with a TopMetal1 bridge at 45 degrees. The inner end leaves under the
turns on TopMetal1, and nothing reaches beyond the outer octagon's width. The
deck then reads width, spacing, diameter and turns exactly, which
``signoff run signoff/leaves.toml`` shows for every spiral test cell (lvs):

=============  ====  =====  ======  =====  ===========
test cell      w um  s um   d um    turns  area um2
=============  ====  =====  ======  =====  ===========
spiral_1t      5     2.1    90      1      15738
spiral_2t      5     2.1    80      2      16810
spiral_3t      5     2.1    90      3      23674
spiral_wide    8     5      100     2      28046
spiral_ls      5     2.1    75      1      14494
=============  ====  =====  ======  =====  ===========

The block can therefore use 1, 2 and 3 turns at w = 5 um and 2 turns at
w = 8 um, and no 'tool:' row is needed. Another turn count or size class gets
its own test cell first. In one trial outside the sign-off (the kit's
run_lvs.py in net-only mode on layouts that were not kept), the deck also read
4 turns at w = 5 um and 3 turns at w = 10 um exactly. The spacing fault (one gap drawn at 1.9 um) fails drc,
and the turns fault (spiral_2t drawn with 3 turns) fails lvs.

Junction capacitance of repeated fingers
----------------------------------------

Each transistor is one instance with its total width and finger count, and
the NMOS array's drain capacitance is compared on the schematic and on the
extracted netlist by the nmos_array bench. On the block, M2's drain junction
(its capacitance from 0.1 V to 1.1 V) is 11.16 fF on the schematic's single
instance and on the 48 fingers of our extraction alike, and the fingers'
summed areas and perimeters equal the kit's formula for ng = 48
(tests/test_drain_capacitance.py). The whole drain capacitance is 1.35 times
the schematic's, from the kit's outer fringe on each finger.

Layout of the block
-------------------

The block's layout (note "Layout of LNA10G") is clean in the kit's DRC and
LVS decks in ``signoff run signoff/lna10g.toml`` on the tree of commit
c1538dd, which caught all nine of the block's faults then (the run on
4e9e63f caught the tenth, spiral_moved, as well):

==  ==========================================  ===============  ==========================================
#   finding                                     state            what covers it
==  ==========================================  ===============  ==========================================
3   spiral turns and the LVS deck               covered          the deck reads Lg, Ls, Ltank and Lm as
                                                                 drawn; Lg drawn with 4 turns fails lvs
                                                                 (nr_r 4 against 3)
4   layout-only faults give an error            covered          input_width_halved_layout and
                                                                 tank_resistor_shorted_layout fail lvs;
                                                                 tank_resistor_shorted, planted in both
                                                                 views, fails spec:bw_ratio (1 at every
                                                                 point); input_width_halved, in both
                                                                 views, fails the S11 test on the written
                                                                 netlist, because spec:s11 misses on our
                                                                 extraction without it (open)
7   spacing cut not caught at 5 um              half covered     one gap of Lg at 1.9 um fails drc
                                                                 (TM2.b); the wide coil's cut at 4.5 um
                                                                 waits for the own rule script (open)
8   junction capacitance of repeated fingers    covered          M2's drain junction equal in both views
                                                                 (section above)
20  bandwidth ratio under target after          covered          M3's drawn wiring cut from 2.65 to 0.72
    extraction                                                   ohm and counted in the sizing; M3 at 600
                                                                 fingers and Rtank at 21 ohm hold 1.292 on
                                                                 our extraction with wire resistance
==  ==========================================  ===============  ==========================================

Sizing of the block
-------------------

Fortank sizes LNA10G from the paper's equations and ngspice operating points
at the 27 corner points (note "Sizing of LNA10G"). The findings that bear on
the sizing are covered as follows, from ``fortank size designs/lna10g.tcl`` on
commit e0e8ad9 and its unit tests. The rows of the specification are judged
by the benches (section below).

==  ==========================================  ===============  ==========================================
#   finding                                     state            what covers it
==  ==========================================  ===============  ==========================================
1   input match without the Miller term         fed to the       the equations take Cgs + (1 + gm1/gm2) Cgd
                                                equations        with the overlaps, 166 fF at tt against
                                                                 161 fF by AC (tests/operating.test); the
                                                                 match test with unequal Cgs and Cgd fails
                                                                 on the planted swap (signoff faults)
2   Ctank outside the Rtank loop                netlist fixed    Ctank from the drain to VDD, checked by
                                                                 tests/fortank.test; Rtank starts from the
                                                                 wide-mode Q; bw_ratio 1.248 at ff, 125 C,
                                                                 1.08 V, missed, for the closure
6   no supply bypass                            in the netlist   20 pF with 2 ohm from VDD to VSS, 2 kohm and
                                                                 2 pF on M2's gate; stable with up to 1 nH
                                                                 in the supply (section below)
8   junction capacitance of repeated fingers    netlist fixed    one instance per transistor with w and ng,
                                                                 and the operating points in that form
==  ==========================================  ===============  ==========================================

Cases from the second review
----------------------------

The second review worked from the plan alone. Each case below was taken as
far as the parts that exist allow.

==  ==========================================  ===============  ==========================================
#   case                                        state            what covers it
==  ==========================================  ===============  ==========================================
1   magnetic coupling between spirals is in     in the written   floorplan and K lines, section below;
    no simulation                               netlist          the drawn coupling needs the layout
2   wiring inductance is left out of Ls         fixed for the    both leads in the spiral model; our
                                                spiral leads     extraction reads the drawn leads
3   gain, match, noise and bandwidth use an     fixed            both supplies in the sp and noise
    ideal VDD                                                    benches, section below
4   inductor loss does not change with          fixed            DC resistance with tc1 = 3.8e-3, skin
    temperature                                                  branch with its square root
5   K and B1 can pass on a block that           covered          pole test, section below
    oscillates inside
==  ==========================================  ===============  ==========================================

1. Coupling between spirals. Neighbouring spirals 30 um apart couple by about
   k = 0.02, and 25 pH between Ltank and Lg can move Zin by about 19 ohm.
   Fortank now places the spirals at the corners of the device area, chooses
   the places for the least largest coupling, and writes the K lines of every
   pair (largest k 0.0028 on the refined netlist of 8cca16d, Lg and Ltank)
   for every deck's top level (note
   "Sizing of LNA10G", Floorplan and coupling). Our extraction must still
   compute the coupling from the drawn positions, so
   planned:lna10g:check:spiral_coupling stays open.

2. Lead inductance. Both straight leads of a spiral are separate bars in the
   partial-inductance sum of the spiral model, with their mutual inductance,
   and our extraction reads both from the drawing (the outer lead from the
   octagon to the marker edge, the underpass from the inner turn). The lead
   pair of spiral_ls is 32.85 pH by hand (tests/spiral.test), where one bar of
   the same total length would be 60.88 pH. The block's routes to M1 and VSS
   are not drawn yet, so their inductance must be added from the drawing when
   they are.

3. Supply impedance in the gain rows. The sp and noise benches run with the
   ideal supply and with 1 nH and 0.2 ohm, and report the worse of s21, s11,
   nf and bw_ratio, as for K and B1.

4. Coil loss with temperature. The drawn DC resistance of inductor2 carries
   TopMetal2's tc1 of 3.8e-3 per kelvin (TC1RSTM2 in the SG13G2 Process
   Specification, section 2.13), 1.372 times at 125 C. The skin branch, which
   brings the series R to its stated value at 10 GHz, follows the square root
   of that, as a surface impedance does, so a wide coil's 10 GHz series R is
   1.26 times its 27 C value at 125 C (tests/inductor.test holds both laws by
   hand). The first model put the metal's tc1 on the whole series R. The case's
   38 % assumed aluminium's 0.39 % per kelvin; the kit's figure gives 37 % on
   the DC resistance.

5. Oscillation behind K and B1. At every point, in both modes and with both
   supplies, the pole bench tests for right-half-plane poles by AC injection
   at M2's gate and at the inner VDD node, and a goal fails the run where it
   finds one.

The locked pending list takes no new rows other than 'tool:' rows, so the
drawn half of case 1 is kept open here and by its planned row until our
extraction carries it.

Benches of the block
--------------------

The benches are written (note "Benches of LNA10G"), and every row is judged
on the schematic at the 27 points by ``signoff run signoff/lna10g.toml`` on
commit bc33a6d. The findings and cases that they bear on are covered as
follows.

==  ==========================================  ===============  ==========================================
#   finding or case                             state            what covers it
==  ==========================================  ===============  ==========================================
5   NF source not at 290 K                      fixed            noiseless source and load, NF referred to
                                                                 290 K; a through reads 0.000 dB and a 6 dB
                                                                 pad 6.133 dB (tests/test_benches.py)
6   stability only on an ideal supply           covered          K, B1 and the pole test with an ideal
                                                                 supply and with 1 nH and 0.2 ohm; the
                                                                 supply study below
10  p1db does not fit the CI time               covered          six 5 ns transients from -19 to -9 dBm,
                                                                 2.1 s a corner on the schematic
3   gain, match, noise and bandwidth use an     fixed            s21, s11, nf and bw_ratio are the worse of
    ideal VDD (second review)                                    both supplies; 1 nH and 0.2 ohm cost at
                                                                 most 0.15 dB of S21
5   K and B1 can pass on a block that           covered          own pole row with a goal at every point,
    oscillates inside (second review)                            both modes, both supplies; planted fault
                                                                 tank_negative_resistance caught
==  ==========================================  ===============  ==========================================

``studies/supply/run.sh`` on commit bc33a6d ran the sp and pole benches at
all 27 points with 0.2, 0.5 and 1 nH (and 0.2 ohm) in the supply, and the
benches' ideal runs stand for 0 nH. Every case gave K above 1 (least 3.09 in
narrow mode and 3.95 in wide mode, at ff, -40 C, 1.32 V), B1 above 0 (least
4.4e-6 at 0.1 GHz) and no right-half-plane pole at M2's gate or the inner VDD
node. The failing case of finding 6 (K of -0.90 with 0.2 nH) was a stand-in
without the bypass. The block's own netlist has the damped bypass and the
cascode gate's RC feed, and a copy of it without both, run once with 1 nH
and the pole bench of commit 40d871b on a copy that was not kept, still had
no right-half-plane pole with 50 ohm ports (least damping 0.045 at 4.69 GHz).

Field solve of the spirals
--------------------------

The review of the spiral-model change found five ways to meet a 3 % goal with
a wrong model. The field solve and the model built on it settle all five. The
set-up, the model and every figure below are in the field solve note
("Field solve of the spiral test cells"), from the ``make em`` run on 52209df
and ``make em-compare`` on commit 94fec25, and for case 11 from the solves
beside the test cells and ``make em-compare`` of the model over diameter.

==  ==========================================  ===============  ==========================================
#   case                                        state            what covers it
==  ==========================================  ===============  ==========================================
11  a static model held to an L at 10 GHz       fixed            capacitance between the terminals from the
                                                                 drawing and the floating silicon; model
                                                                 within 3 % at 1 and 10 GHz (and 20 GHz
                                                                 where the solve resonates above 30 GHz)
                                                                 and self-resonance within 5 % on every
                                                                 solved spiral, the test cells and those
                                                                 of em/coils.tcl, held in CI by
                                                                 tests/test_em.py
12  no single cpar meets 10 % on every class    fixed            plate and fringe for each instance, coil
                                                                 and leads at their own heights; within
                                                                 2.5 % of our extraction on every test
                                                                 cell (tests/test_own_extraction.py)
13  the one-bar lead term breaks 3 % on the     fixed            partial-inductance sum with both leads as
    Ls class                                                     separate bars; spiral_ls within 2.6 % of
                                                                 its solve; lead pair by hand in
                                                                 tests/spiral.test
14  the solver's ports are 3 to 4 % of a        de-embedded      straight bars of 30 and 60 um on both
    0.2 nH coil                                                  metals; 5.9 pH removed from each spiral
15  Q = 10 is not shown for the one-turn        fixed            series R from the drawn DC resistance
    class                                                        times an AC factor for each class; Q at
                                                                 10 GHz at or below the solve on every test
                                                                 cell (spiral_1t 9.0 against 9.1)
==  ==========================================  ===============  ==========================================

The model meets the solve, and the field-solve row is off signoff/pending.

Two holes that a fault draw (seed 20261223) found in our extraction are
closed as well. Our extraction now refuses a spiral whose schematic turns or
leads differ from the drawing by more than 1 %, or whose schematic values are
stale, and the two-spiral test checks that each spiral's two capacitors sit
on the two terminals of its own inductor2 line. Because the refusal would end
the build, the spacing and turns faults of signoff/leaves.toml rebuild only
the layout of spiral_2t.

Coupling and DC resistance before the closure
---------------------------------------------

The review of the closure change found that the coupling and the coils' DC
resistance, if they came after the closure, would undo it (finding 18). Both
are now in the written netlist, and studies/floorplan/run.sh on commit
fa25253 runs the sp bench at the 27 points before and after each change (note
"Sizing of LNA10G", Drawn DC resistance and coupling against the first
netlist).

==  ==========================================  ===============  ==========================================
#   finding                                     state            what covers it
==  ==========================================  ===============  ==========================================
18  coupling and the coils' DC resistance       fixed            skin branch in inductor2, held to the
    arrive after the closure and undo it                         drawn DC R and the stated 10 GHz R in
                                                                 tests/inductor.test; floorplan and K lines
                                                                 in tests/floorplan.test and
                                                                 tests/test_benches.py; Idd at ff, 125 C,
                                                                 1.32 V 7.775 mA on the first sizes
                                                                 (review: 7.79 mA)
==  ==========================================  ===============  ==========================================

Re-centring after extraction still sets frequency only. Setting Ls on
Re(Zin) again after extraction is part of the re-centring work.

Refinement and the bias
-----------------------

``fortank refine`` moves the passives and the bandwidth switch on the sp
bench at the corner points, on the written netlist and on the extraction
estimate (note "Sizing of LNA10G", Refinement). The figures below are from the
refinement run committed as 8cca16d, ``signoff run signoff/lna10g.toml`` on
commit 2d2fb02 and tests/refine.test, unless another run is named.

==  ==========================================  ===============  ==========================================
#   finding                                     state            what covers it
==  ==========================================  ===============  ==========================================
16  a start-up ramp cannot catch a missing      covered, not     the start-up bench's crossing count (at
    start-up device                             as planned       most one) and the supply current after a
                                                                 start from the dead state (at least 2 mA),
                                                                 own rows at every point; startup_removed
                                                                 is caught by the current, not by the
                                                                 count (below)
17  S11 centred at one point                    fixed            the match minimises the worse S11 edge
                                                                 over every ss and ff point
                                                                 (refine-2.1, refine-2.2); -10.56 dB at
                                                                 worst, ff, -40 C, 1.32 V
19  the bandwidth ratio at the named extremes   fixed            Rtank and M3 over every ss and ff point of
                                                                 both netlists (refine-3.1 to 3.4); least
                                                                 1.378 on the schematic and 1.340 on the
                                                                 estimate, at ff, 125 C, 1.08 V
20  the ratio's maximum in Rtank                fixed            M3's gate through 10 kohm of rppd; the
                                                                 Rtank grid spans both sides of the
                                                                 maximum (refine-3.3); M3's off capacitance
                                                                 1.203 times in the estimate (refine-7.1);
                                                                 the pole bench probes M3's gate
21  the S21 margin against M1's extraction      open             the estimate beside the netlist and the
                                                                 ratio loop on both; with the beta
                                                                 reference S21 on the estimate is 6.09 dB
                                                                 at ss, 125 C, 1.08 V, and 7.08 dB with
                                                                 the estimate itself centred
                                                                 (studies/estimate), under the 8 dB row
24  the tank centre at two points               fixed            Ctank on the narrow peak at tt, 27 C,
                                                                 1.2 V within 0.5 % (refine-1.1); 10.000
                                                                 GHz on the refined netlist
==  ==========================================  ===============  ==========================================

Finding 16 does not hold in the models as the review ran it.
``studies/bias/run.sh`` opens the beta multiplier's loop at the NMOS gate
line and sweeps that line from VSS to VDD at every point. With the gate line
at VSS, Mn2 still carries eight times Mn1's subthreshold current, so the loop
leaves the dead state by itself and the count is one with or without the
start-up devices. With 10 Mohm from the returned node to VSS, which stands
for leakage on the gate line and is a value of our choosing, the removed case
shows three crossings at the 15 points at -40 C and 27 C other than ff,
27 C, and one at the rest. The supply ramp ends within 9 uA of the operating
point with or without the start-up devices. The block's start-up bench
therefore also starts the reference from its dead state, with the PMOS gate
line held at the supply through the ramp and released at 1 us. At tt, 27 C,
1.2 V the block draws 4.66 mA 1 us later and a copy without the start-up
devices 0.08 uA (tests/test_startup.py on 8ce9d1e's netlist), and the fault
startup_removed is caught by that test.

