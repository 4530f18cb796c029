# Fortank

Fortank sizes tuned cascode LNAs on the IHP SG13G2 PDK and carries them to a signed-off layout. It sizes from the equations of "A power efficient bandwidth regulation technique for a low-noise high-gain RF wideband amplifier" and from ngspice operating points, writes the SPICE netlist, and drives a Magic Tcl layout generator that tiles our own leaf cells. The first block is LNA10G, a single-stage inductively degenerated cascode LNA centred at 10 GHz.

The sizing tool (bin/fortank, the Tcl package under fortank/) writes the schematic netlist of LNA10G and the layout parameters from its design file, designs/lna10g.tcl. layout/lna10g.tcl draws the block from those parameters by tiling our own leaf cells, each of which is signed off first on a test cell with a hand-written schematic, a short bench and our own extraction where Magic cannot serve. The block's benches judge the schematic and our own extraction of the layout against the specification at every corner point.

## Commands

On a fresh machine:

| command | what it does |
|---|---|
| `make` | the main job on the default design: sizes LNA10G (`fortank size designs/lna10g.tcl`), draws and extracts the block, builds every leaf test cell, runs the sign-off of the leaves and of the block and prints `fortank report` of the block |
| `make check` | installs what is missing, builds the test cells and the block, runs the unit tests and the whole sign-off of the leaves and of the block, and prints `fortank report` of the block |

`make size` runs the sizing alone, `make block` draws the block (build/gds/lna10g.gds) and writes our own extraction of it (build/extract/lna10g.spice), sizing first where build/lna10g/params.tcl is missing, `make leaves` builds the layouts (build/gds/) and our own extractions of the spiral cells (build/extract/) alone, and `make tests` runs the unit tests (`tclsh tests/all.tcl`, which names each failing case and subtest and ends with a line of passed and failed cases) after building the own extractions of the spiral cells and of the block that they read. `JOBS` sets how many ngspice runs go at once (default: every core) and `DESIGN` the design file.

`make em` solves every spiral test cell, the spirals of em/coils.tcl (each class at three diameters or more) and four straight bars in the field solver and writes models/spiral_em.csv, the reference that the spiral model is held to ("Field solve of the spiral test cells"). It runs outside CI. The test cells and bars took 33 minutes on 8 cores and at most 10.9 GiB in the run that the note names, and the spirals beside them 1.7 hours of solving on 7 cores and up to 20.6 GiB (the wide coil of 200 um), so the machine needs 24 GiB. It installs the solver with pinned versions (em/requirements.txt) into a virtual environment under build/em. `EM_CORES` and `EM_MESH` (um at the metal edges, default 2) set its cores and mesh. `make em-pair` solves the two spirals with the largest coupling at their floorplan places as one four-port layout (on a mesh of `EM_PAIR_MESH` um, default 4, with `EM_PAIR_AIR` um of air around it, default 1500, and a sweep to `EM_PAIR_LAST` GHz, default 10) and prints the solved mutual inductance and coupling coefficient beside ours. It took 31 minutes on 6 cores and 14.1 GiB in the run that the field-solve note names.

## Sizing

`bin/fortank size DESIGN [--jobs N] [--out NETLIST] [--build FOLDER]` sizes a block from its design file. It takes the corners from the locked limits file that the design names, runs an ngspice operating point of the devices in their drawn form at every corner, temperature and supply (27 points for LNA10G, one thread a run, each in its own folder under build/lna10g/op), sizes the input match, the tank and the output match from the paper's equations at the tt corner, turns each inductance into a spiral of a class that the leaf work proved, places the spirals around the device area and computes the mutual inductance of every pair, and writes netlist/lna10g.spice and netlist/lna10g.coupling.spice (both committed) and build/lna10g/params.tcl for the layout. The coupling file holds K lines that name the flattened inductors of the block's instance xdut, because ngspice couples no inductors of two instances from inside a subcircuit, so signoff/lna10g.toml includes it at every deck's top level and every bench names the block xdut. Where the design file holds refined values (lgate, lsource, ctank and rtank under the heading REFINED, which `fortank refine` writes), they take the place of the equations' values, so the committed design file alone gives the committed netlist. It also writes the extraction estimate (below). The design setting `reference` chooses M1's bias reference: `resistor` (Rref from VDD into Mb, the default) or `beta` (a beta multiplier with its start-up devices, whose loop resistor the tool sizes as it sizes Rref). It prints the operating points of all 27 points and names the worst point of each quantity. A run that fails (a design file it cannot read, a kit or model file that is missing, an ngspice run that crashes) exits non-zero and leaves no netlist. The note "Sizing of LNA10G" (under doc/) gives the design and its figures.

`bin/fortank refine DESIGN [--jobs N] [--out NETLIST] [--build FOLDER] [--fixed ccoup] [--passes N] [--on schematic|estimate]` refines a sized block by the project's sp bench and runs outside CI. It sizes the block, then moves Ctank until the narrow-mode S21 peak at tt, 27 C, 1.2 V lies within 0.5 % of the centre, Lg, Ls and Ccoup to the least worst S11 from 9 to 11 GHz over the ss and ff points of the written netlist, and Rtank and M3 until the bandwidth ratio holds the design's target at every ss and ff point of the written netlist and of the extraction estimate, in two passes with a fixed step count in every loop. The extraction estimate (build/NAME/NAME.estimate.spice, which `fortank size` writes too) is the written netlist with the excess that the leaf cells' extraction measured on M1, M2 and M3 and M1's gate resistance in rfmode 1, each element naming its source, and it is never signed off. The command writes the values it keeps into the design file under a heading that names it, sizes the block again from that file as `fortank size` does, and prints the sp and noise figures of both netlists at all 27 points with the worst point of each, the step count of every loop and its count of bench runs. A loop that does not reach its target in its steps is printed as a miss. `--fixed ccoup` holds Ccoup at the design file's value, `--passes 1` runs the first pass alone, and `--on estimate` runs the centre and the match on the extraction estimate instead of the written netlist, as the study of the closure on the estimate does (studies/estimate). The note "Sizing of LNA10G" gives its figures.

`bin/fortank report [RUN] [--limits FILE] [--config FILE]` prints the figures of a sign-off run, without a verdict. RUN is the run's folder (default build/signoff/lna10g, holding spec/values.csv, or values.csv when copied, beside report.json) or a values.csv itself. Rows and limits come from the locked limits file (default signoff/lna10g.limits.toml) and our own rows from the configuration (default signoff/lna10g.toml). Each row is printed with its worst point or sample (by the sizing's worst-corner code), its limit, its margin in the row's unit (positive inside the limit) and its count of points, for each netlist of the run apart. For every row with an ideal-supply twin (s21 and s21_ideal, s11, nf, bw_ratio) the supply loss follows, which is how much worse the row is than the ideal figure at the same point, at the row's worst point and where it is largest. A row without values is printed as not measured with the reason from report.json. A missing file or column, an unknown row, a garbled number and a value missing where another row of the same bench and sweep has one stop the command with a non-zero exit, as does a row with both a min and a max or a statistic.

## Sign-off

Sign-off is the machine's `signoff` command, which the project needs and does not contain. Only a run whose last line reads SIGNOFF PASS is signed off. `signoff run signoff/leaves.toml` judges the leaf cells: DRC and LVS with the kit's decks, extraction, the benches over the tt, ss and ff corners, and the planted faults under tests/faults/. `signoff run signoff/lna10g.toml` judges LNA10G: DRC and LVS of its layout with the kit's decks, our own extraction (extract/own.py), every row of the specification on that extraction with the schematic beside it, and the block's planted faults. It ends in SIGNOFF OPEN at best while rows of the specification still miss after extraction and stay on the pending list. Items not met yet are listed in signoff/pending with their reason, and CI prints that list.

signoff/lna10g.limits.toml and signoff/pending are copies of the locked specification of LNA10G and are never edited here, apart from dropping or narrowing pending rows as they are met.

## Benches

| bench | deck | figures |
|---|---|---|
| sp | benches/sp.sp | supply current, S21, S11 (worst from 9 to 11 GHz), S22, S12, bandwidth ratio, least K and B1 of both modes, each the worse of an ideal supply and 1 nH with 0.2 ohm, and a Touchstone file of each mode and supply |
| noise | benches/noise.sp | NF at 10 GHz with a noiseless source and load, referred to 290 K |
| p1db | benches/p1db.sp | input 1 dB compression from six 5 ns transients at 10 GHz |
| poles | benches/poles.sp, benches/poles.py | right-half-plane poles seen at M2's gate, M3's gate and the inner VDD node, both modes, both supplies (our own row, gated by a goal) |
| startup | benches/startup.sp, benches/startup.py | operating points of the beta reference's opened loop and the supply current 1 us after a start from the dead state (our own rows, gated by goals) |

The note "Benches of LNA10G" (under doc/) gives their methods, their checks and the block's figures. `studies/supply/run.sh` runs the sp and pole benches with 0.2, 0.5 and 1 nH in the supply at every corner point, `studies/noise_load/run.sh` shows what a noisy load would add to the NF, and `studies/floorplan/run.sh` runs the sp bench on the first netlist and on the netlists with the coils' drawn DC resistance and the spirals' coupling. They run outside CI.

## Tools

Magic, ngspice, KLayout with its Python module, tclsh (8.6) and the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk) come with the machine, as does `signoff`. `make check` stops with a clear message when one of them is missing. It installs scikit-rf 2.3.0 from PyPI into the Python that runs the tests ($PYTHON_EXE), which recomputes K and B1 from the bench's Touchstone files.

## Leaf cells

| leaf | test cell | bench figure |
|---|---|---|
| nmos_finger, tie_ring | nmos_array | gm at a fixed drain current, drain capacitance |
| pmos_finger | pmos_array | on-resistance |
| rppd_segment | rppd_res | resistance |
| cmim_unit | cmim_array | capacitance |
| spiral | spiral_1t, spiral_2t, spiral_3t, spiral_wide, spiral_ls | series inductance at 10 GHz |

The spiral is an octagonal TopMetal2 winding whose turns are joined by TopMetal1 bridges at 45 degrees, so that each turn is its own TopMetal2 piece and the kit's LVS deck reads its width, spacing, diameter and turns exactly. Its lumped model is models/inductor2.lib, whose element values fortank/spiral.tcl computes from the drawn sizes (a partial-inductance sum, the capacitance between the terminals, oxide and silicon to substrate, and a series branch that has the drawn DC resistance at DC and each solved class's stated R at 10 GHz). The model lies within 3 % of the field solve in series L at 1 and 10 GHz, and at 20 GHz where the solved self-resonance lies above 30 GHz, and within 5 % in self-resonance, on every spiral whose solve is committed in models/spiral_em.csv, test cell or not ("Field solve of the spiral test cells", section "Model against the solve"). That holds for the committed solves only. Against the solves of five coils between the solved diameters, which the fit never used and which are not in this repository, the model reads L within 2.3 % at 1 and 10 GHz but its self-resonance 5.2 to 10.8 % high on four of them ("Fortank architecture", section "Inductor model"). Every coil that the block draws must therefore be solved as drawn, and planned:leaves:check:spiral_resonance stays in signoff/pending until each is held within 5 %. The synthesis draws no coil whose model resonates under 31.5 GHz. cells/spirals.tcl writes the spiral test cells' schematics with it. Magic sees a spiral as plain wire, so the spiral cells are signed off on our own extraction (extract/own.py), in which each spiral becomes an inductor2 line valued by the same code from the drawn geometry, with the spiral's metal capacitance from Magic split between its two terminals and taken to the substrate through the model's silicon network. Our extraction refuses a spiral whose schematic turns or leads differ from the drawing by more than 1 %.

## Layout

layout/lna10g.tcl draws LNA10G in Magic from build/lna10g/params.tcl. The four spirals sit where the floorplan of the sizing puts them, leads toward the device area in the middle, and the devices, resistors and MIM arrays are tiled from the leaf cells inside that area and routed from Metal1 to TopMetal2. The ports RFIN, RFOUT, WIDE, VDD and VSS and the inner nets that the benches probe are labelled on metal in the top cell. Our own extraction stands in for Magic's, because Magic sees a spiral as wire. Magic extracts the block with capacitance with each spiral reduced to its lead ends, each spiral becomes an inductor2 line valued from its drawn geometry under its schematic name with its metal capacitance on the model's silicon network, like fingers are joined into one instance with m, M1 and M2 take the kit's gate resistance (rfmode 1), and the inductance of the routes that end on a spiral, computed from the drawn centre lines that the layout writes, goes into that spiral. The coupling of the spirals is computed again from the drawing and held to the netlist's by a test. signoff takes no other inductor into our extraction, so the drain and match lines' inductance stands only in the extraction study (studies/extraction). The nets of the tank's loop, of the supply and of the ground (tank, VDD, drain2, bypass and VSS, `RC_NETS` in the Makefile) carry Magic's wire resistance (extresist) at the kit's typical sheet and via resistance, with the metals' temperature coefficient. The fingers of an array row are joined in tiles, the wire pieces that hold no terminal are taken out of the resistor network exactly, and the capacitors come from Magic's extraction without resistance, spread over the pieces. `extract/own.py --rc` puts the wire resistance on every net with every finger apart, and `--style` extracts in another of the kit's Magic extraction styles, both for studies. `studies/extraction/corners.sh` runs the ss points on ngspice(hrhc) and the ff points on ngspice(lrlc), the styles that match those corners' resistance and capacitance. `extract/wiring.py` prints the resistance of the narrow-mode loop from Ltank's lead through M3 to Ctank's plate in an extracted netlist. The note "Layout of LNA10G" (under doc/) gives the floorplan, the figures of the extraction and the time of each step.
