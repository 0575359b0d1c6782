# vimux

vimux generates transistor-level cells that the IHP SG13G2 standard-cell library (sg13g2_stdcell) lacks: transmission-gate multiplexers, XOR and XNOR gates, and tri-state drivers with an active-high enable. The cells are drawn in the kit's template (3.78 um rows on the 0.48 um CoreSite, with the kit's rails and wells) and are placed beside sg13g2_stdcell cells in the same rows.

Each cell is a topology in Python. OR-Tools CP-SAT orders the devices on one PMOS and one NMOS diffusion strip, z3 routes poly, contacts and Metal1 under the rule table in rules/sg13g2.toml, klayout.db writes the GDS, and the LEF abstract is taken from the drawn shapes. The schematic of each cell is written by hand in cells/CELL.cdl and is the only reference for LVS.

## Commands

Both commands are run from the repository root.

| command | result |
| --- | --- |
| `make` | builds the library: GDS, LEF, extracted netlist, Liberty at both corners and Verilog for every drawn cell |
| `make check` | builds everything and the routed block, runs pytest and ends with `signoff run signoff/vimux.toml` |
| `make placements` | writes the accepted placement of each drawn cell to cells/CELL.place.json |
| `make views` | copies the built LEF and Liberty into lef/ and lib/, then writes verilog/ from the copied Liberty |
| `make block` | runs OpenROAD-flow-scripts on flow/block to build/block/6_final.odb and 6_final.gds, the routed block that signoff reads; part of `make check` |
| `make again CELL=NAME` | places, routes, draws, abstracts and extracts one cell again, characterises it at the typical corner and merges the typical Liberty with the other cells' fragments as they stand; the build of the buffer fault |
| `make capacity` | tries the 9-site placement of vimux_mux2i_1 and the narrowed first stage of vimux_mux4_2, then sketches and tries the narrowed transmission-gate 4:1 tree and vimux_mux4_2's first placement, printing each net's clash state after the sketch; not part of `make check` |

`make check` passes when the tests pass and signoff's last line is SIGNOFF PASS or SIGNOFF OPEN. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in signoff/pending, which CI prints after each run.

## Tools

| tool | used for |
| --- | --- |
| python3 (3.11 or later) | vimux itself, in a virtual environment outside the clone |
| make | the build steps |
| klayout | GDS reading and writing |
| magic, netgen | extraction and LVS, called by signoff |
| ngspice | simulation with the kit's models |
| rsync | refreshes signoff/vimux.limits.toml from the shared lock, outside CI |
| signoff | sign-off of the library, whose last line is the verdict |

The kit is read where it is installed, at $PDK_ROOT/ihp-sg13g2. The Python packages come from PyPI at the versions that pyproject.toml pins (ortools 9.15.6755, z3-solver 5.5.0.0, klayout 0.30.12, numpy 2.4.6, pytest 9.2.0, and pytest-xdist 3.8.0, which runs the test files on JOBS workers), so that a new solver release cannot change a committed view. `bash .ci/run` installs exactly those into a virtual environment under HOME (or /tmp where HOME cannot be written), puts it first on PATH and then runs `make check`. The environment is kept out of the clone because signoff copies the whole project for each planted fault. The Makefile runs `python3 -m vimux` with PYTHONPATH set to the clone, so a patched copy runs its own sources.

## Data flow

Each step is a make target and reads only the outputs of the steps above it, so a change to one input is seen by every later step. The one exception is the warm start of place, described below the table.

| target | tool | writes | state |
| --- | --- | --- | --- |
| template | klayout.db | template numbers, compared with the kit's GDS and LEF by a test | now |
| rules | scripts/rules_from_kit.py | a fresh table under build/rules/, which must equal the committed rules/sg13g2.toml | now |
| place | CP-SAT | device order and orientation | now |
| route | z3 | poly, contact and Metal1 shapes, or a failure naming the nets of an unsat choice or the constraints of an unsat core | now |
| draw (layout) | klayout.db | build/gds/CELL.gds | now |
| abstract (lef) | vimux | build/lef/CELL.lef, committed as lef/CELL.lef | now |
| extract | `signoff extract` | build/extracted/CELL.spice | now |
| characterise | ngspice | build/lib/CORNER/CELL.lib, merged into build/lib/vimux_CORNER.lib, committed as lib/ | now |
| model | vimux | build/verilog/CELL.v from the committed typical Liberty, committed as verilog/ | now |
| datasheet | ngspice, vimux | doc/datasheets/CELL.rst | later |
| block | OpenROAD-flow-scripts | build/block/6_final.odb and 6_final.gds | later |
| study | Yosys, OpenSTA, OpenROAD | doc/synthesis.rst | later |

Placement and routing iterate. When the router rejects a placement, that placement, its mirror image and the reorderings of its identical fingers are cut from the CP-SAT model and the next placement is tried, up to 30 tries and 25 sites, looking at wider placements after 10 failures at one width. No cut is taken from the core of a failed choice (below), which names nets, not a property of the placement. `python -m vimux place CELL --least-sites N` starts the search at N sites, past narrower widths that an earlier search left undecided. A placement is rejected when z3 proves it unroutable (status unsat, with the groups of its core) or when the router cannot decide it within its limits (status unknown). build/reports/CELL.place.txt lists every placement tried, with its width, status, core and time and its candidates, choice size and answer, and describes the routing of the accepted one: its width, offset, solve counts, outer lanes, the Metal1 rows that carry horizontal runs, and the most nets that cross one column in Metal1 beside the template's capacity. That capacity is the most frame rows that stand M1.a + M1.b apart: 7 (y = 0.52, 0.97, 1.36, 2.04, 2.47, 2.81 and 3.15 um). The place step writes that routing too, so the route step finds it up to date and the report describes the drawn cell.

The place step tries a kept placement first: the one left in build/place/CELL.json by an earlier build, or else the committed cells/CELL.place.json, while its columns still fit the topology. The kept file also holds the settings of the negotiations whose trees z3 chose among (history weight and the nets made dearer), and the place step runs those first, so a clean build runs one negotiation and one choice for each cell. A kept file that cannot be read, or whose settings are not a positive weight and a list of nets, ends the step with a message. A change that keeps the device structure (a planted fault, a new rule value) is then routed again without a new search, and a clean build starts from the committed placement. `make placements` writes cells/CELL.place.json from build/place/ and marks it as generated. A clean build gives the same cell every time.

## Layout template

The kit's row template (rails, wells, implants, ties, site) is read from sg13g2_stdcell by `vimux.kit`. Inside it, vimux places the NMOS strip on the substrate side from y = 0.48 um and the PMOS strip down from y = 3.30 um, the distances that pSD.j and pSD.i set from the tie implants. A device narrower than its strip sits on the strip's inner edge (NMOS top 1.22 um, PMOS bottom 2.18 um) and keeps the strip's contact rows that fit it, so the space between the strips does not change. Below the NMOS strip and above the PMOS strip run the outer poly lanes, y = 0.22 to 0.35 um and 3.43 to 3.56 um, Gat.d from the tie Activ. A gate of another net must end Gat.b short of a lane, so a device under a lane is at most 0.51 um (NMOS) or 0.89 um (PMOS) wide: 1.22 - 0.51 - Gat.c - Gat.b = 0.35 um, and 2.18 + 0.89 + Gat.c + Gat.b = 3.43 um. `vimux.frame` computes the lane edges and the widest devices from the rule table. The kit's sg13g2_mux4_1 runs its select bars in the same places, but keeps 1.0 um PMOS under its upper bar by lowering the Activ into a notch of NWell and pSD, which the template's fixed well and implant edges do not allow.

Every shape keeps an edge margin that lets it abut the tightest kit cell and a mirrored copy of itself: 0.09 um for GatPoly and Metal1 and 0.11 um for Activ, where pSD.c less the pSD extension past the cell edge (0.18 - 0.07 um) sets the margin, so that a PMOS strip at the edge stays enclosed by pSD.

## Placer

Transmission gates are offered to CP-SAT in both pairings, each select pair as two split columns (one PMOS and one NMOS on the same two diffusion nets) or as two common-gate columns. The other devices are paired by common gate, and the rest stand alone. CP-SAT chooses the pairing, the order of the columns, the orientation of every device and the width of every break: one pitch (0.51 um), one and a half or two, and no more than two breaks in a row. A select pair's run never ends the row and has a break of at least one and a half pitches on each side, and where its inside node drives a gate elsewhere, the break on the side of that gate is two pitches wide. The outer columns of a split run are Metal1 walls, so each select gate end that leaves the run sideways needs a poly contact outside it, and a contact 0.255 um from a wall (a one-pitch break or a cell end) leaves 0.095 um of Metal1 space against M1.b's 0.18 um; a run in common-gate pairing crosses its two data nets instead, and each of them leaves on its own side. With this rule vimux_mux2i_1's least width is 10 sites, and its second placement routes (see Cells). Devices of unequal width in one strip never share a contact column, because the narrower device's gate would end over field within Gat.d of the wider device's Activ. Two neighbours where the diffusion of one carries a gate net of the other, as the first inverter of a buffer beside a finger of the second, have a break between them: with the two sharing a contact column, the router left every such 15-site placement of vimux_mux2_4 that it tried undecided, the poly contact of the second inverter's gates having no lattice position between the first inverter's output column and the gates. The objective is the width in sites, then the spans of the nets, then the room in the breaks, so that spare width of a site goes to the breaks.

## Router

The router works on a lattice of optional shapes, each of which z3 may give to one net:

| shapes | where |
| --- | --- |
| diffusion contacts | every contact row that fits each terminal; a terminal keeps one or more, an output of the last stage keeps all |
| Metal1 nodes and wires | every half pitch, one past each end, and the free positions inside wide breaks; rows on the tracks inside both rails, every contact row, the via rows of the block router, and tracks at the contact pitch between the strips |
| poly nodes and wires | a lane that meets the gate ends of each strip, three contact heights between the strips, every Metal1 row where no diffusion is near (breaks and cell ends), and the outer lanes of a strip that has a device narrow enough to leave them, except within Gat.b of a wider device's gate |
| poly contacts | the three contact heights between the strips (0.26 um apart, so a split column takes one at the lowest and one at the highest), and the Metal1 rows in breaks |
| via landings | the block router's grid, for each cell offset |

Shapes that touch carry one net. Shapes closer than their spacing rule (M1.b, M1.e next to a rail, Gat.b, Cnt.b) carry different nets never, and one net only together with a shape that fills the gap. Two contact squares that overlap without being one square, or stand closer than Cnt.b, are never both drawn: merged they would be a contact bar under CntB.a1's 0.34 um. Dropping the inner NMOS contact opens the track at y = 0.52 um below the straps, and dropping the outer PMOS contact opens the track at y = 3.26 um above them. In every break the lattice also has the x positions 0.34 um from each contact column, where a poly contact's Metal1 keeps exactly M1.b from a wall on that column when the far side has no Metal1 at its height. Each constraint is added under a named group, whose names the core of an unsat result reports. The rule values come only from rules/sg13g2.toml.

The routing starts from a choice among negotiated trees (vimux/choose.py). Negotiations of the whole lattice (below) give trees of every net, one in each round, first without pins and then with them at one cell offset. Each tree is filled and mended so that it keeps the rules inside its own net: a shape over a Metal1 or poly neck, more Metal1 for a piece under M1.d, a join of a pin in pieces, or a tree joined again without one of two contacts that no shape can fill between. A tree that still breaks one of these is dropped, and the report counts the trees offered, mended and dropped for each net. z3 then picks one tree for each net and one cell offset, so that no two chosen trees of different nets touch or come closer than a rule, with each net's pick tracked under choice:NET, and among the sat choices takes the fewest shapes. An unsat choice sends the nets of its core, made dearer where they clash (their history grows 4 times as fast), and a doubled history weight to the next negotiation, up to 5 negotiations (weights 1, 2, 4, 8 and 16, 10 rounds without pins and 12 with them). A choice still unsat then leaves the placement undecided with its core, which is not a proof of anything. A sat choice is the sketch below, every net clear, and the corridor model checks every rule on it again and draws its joined model. `route(grid, choose=False)` skips the choice, for the named cases that need a whole-lattice proof (tests/cases/route_crowded.toml) and the corridor model's own tests.

The routing of the choice and of a placement without it starts from a sketch, a negotiated-congestion maze routing of the whole lattice (vimux/sketch.py). In each of a fixed count of rounds every net is ripped up and routed again as a tree over its terminals, gates and rail, at a cost that grows for shapes that touch or come closer than a rule to another net's route, and with a history cost on shapes that clashed in earlier rounds. After its first round a negotiation rips up only the nets still in clashes. A step closer than a rule to a shape of its own net is taken only where a shape that fills the gap can be drawn, a contact never comes near one of the last 4 shapes of its own trail, a step across a joint narrower than M1.a or Gat.a is not taken, and a fill without a contact is preferred. The nets are joined first without their pins, over the shapes that every cell offset keeps. Each signal net then looks for a way to a pin at each offset, and the offset that serves most is kept; where a net still clashes or has no pin, the nets are negotiated again there with their pins. The sketch returns every net that it joined, with the nets that end clear of all others.

z3 sees each net only within its corridor (vimux/corridor.py): the shapes within 2 touch steps of its sketch, or, for a net that the sketch did not join, within its join radius on the empty lattice and two more steps. The join radius is the least number of steps around each piece of the net's own shapes at which the pieces meet and one of them reaches a pin. A net has literals on its corridor and on the shapes beside it (its halo). The halo literals are held false under the corridor's group (corridor:NET:STEPS), so every other constraint, and every cut below, is written as it would be on the whole lattice. A corridor is widened to 4 and 8 steps and then to the whole lattice when an unsat core names its group or its depth labels (below), when the border of a connection cut leaves it, or when a second sketch of a loose net leaves it. Widening retires the narrow groups, whose literals are then held false. Past 4,000,000 assertions no corridor is widened, and the placement is left undecided with the groups that last asked for widening. A placement is proved unroutable only by an unsat core that names no narrow corridor and no depth bound under the shape count of its corridor.

Each net must be one tree of touching shapes from its root (a rail, a gate or a terminal). The router asks z3 for a model, finds the pieces of each net that do not reach their root, and cuts each with a constraint that any routing meets (a shape beside the piece must be on), then solves again. Metal1 pieces under M1.d, necks under M1.a or Gat.a (a shape of the net over the neck that the model does not draw must be drawn, and the drawn ones, diffusion contacts too, stand in the premise), and a signal port whose Metal1 is in more than one piece (a pin is one piece, and the drawing refuses more) are cut the same way. Such a cut grows a loose piece by a shape or two a round. So a net whose model is in pieces in 3 rounds (`LABEL_ROUNDS`) gets depth labels over its corridor, one Boolean for each shape and depth (`_Model.label` in vimux/route.py): a drawn shape has a depth at or under a bound, and a shape at depth k is drawn and is the root or touches a shape at depth k - 1, so every drawn shape of the net is joined to its root. The bound starts at twice the touch steps from the root to the farthest shape of the corridor, and two more, and is never more than the shapes the labels range over. The labels are tracked under a group of their own (depth:NET:STEPS:BOUND) and follow the corridor when it widens. A core that names them at a narrow width widens the corridor. A core that names them on the whole lattice doubles the bound once (`DEEPENINGS`); a second such core leaves the placement undecided. Only labels whose bound is the shape count of their corridor are exact. Labels on every net from the first check were tried as well (2026-12-21). They routed tests/cases/top_track.toml, but the buffer fault's 18-site vimux_mux2_4 had not routed after 14 minutes, where labels on the loose nets alone route it in 13 solves (S labelled). Integer and bit-vector depths, tried on one placement of vimux_einv_1 before corridors, ran 120 to 220 s and each time ended on the resource limit. With labels after 3 rounds, tests/cases/top_track.toml, which 30 rounds of cuts alone left undecided, routes in 6 solves and 11.7 s with A, B and W labelled (`vimux place tests/cases/top_track.toml --tries 1`, 2026-12-21); the library cells route as before, with no net labelled. Every shape of the sketch is the initial value of its literal, and the sketch of each net that ends clear of the others is a hint that z3 is asked to keep; a hint in an unsat core is dropped. A net left in pieces is sketched again around the shapes that the model gives the other nets, and that sketch becomes its initial values and, where it is clear, its hint. A placement whose sketch is clear for every net gets 200 rounds, and one whose sketch leaves a net in clashes 30, after which it is rejected as undecided. Earlier versions asked for fewer shapes after the first model, and no such step ever ended in a joined model, so the first joined model is drawn. Each model has a z3 context of its own, so a routing does not depend on the routings made before it in the same process. The solver runs under a resource limit (`rlimit`), a count of assertions and a fixed count of rounds, never a time-out. A layout is only written from a model that z3 returned as sat and whose nets are all joined.

`python -m vimux try CELL "PLACEMENT"` routes one placement written as the place reports write it and prints the routing report, with the lattice size, net literals, assertions, each net's final corridor, the nets on the outer lanes and the grid, sketch and z3 times. `python -m vimux sketch CELL "PLACEMENT"` runs the sketch alone and prints each net's state after it: clear, in clashes or not joined.

The narrowed first stage of vimux_mux4_2 (tests/cases/tg_select_runs_narrow.toml, the S0 inverter and both A runs at 13 sites) routes in 3 checks, with S0 on both outer lanes, and tests/test_lanes.py draws it and passes it through signoff's drc and lvs against tests/cases/case_tg_select_runs_narrow.cdl. Before the width cut kept drawn contacts in its premise, the same placement ran through all 200 rounds without a joined routing (177 s, 546,153 assertions); with it, it routes in 3 checks, 15.5 s of z3 and 46 s in all at 545,300 assertions (`vimux try`, 2026-12-21, beside other runs).

Two cases show the router at the template's capacity. In tests/cases/track_capacity_full.toml, thirteen common-gate columns stand in a row, mirrored about the middle gate W, and seven nets join the two halves, so all seven cross W's column. Only Metal1 can cross there, because a poly crossing would pass between W's gates and leave W no poly contact clear of it to join them. tests/cases/track_capacity_over.toml joins one more pair of nodes, so eight nets must cross seven rows. The first routes through the choice in one negotiation and one check, with the seven nets across W's column (15.5 s, 245,603 assertions). The second is left undecided after 5 negotiations and 71 s, with a choice of 69,937 assertions unsat and the core T1 to T6 and T8, all nets that cross W (a route() run of each, 2026-12-21, beside other runs). tests/test_tracks.py holds both. The second is unroutable by the count of rows alone, which the router does not prove: the corridor model without the choice had not ended on it after 25 minutes (library:router:proofs in signoff/pending).

Each pin covers at least one Via1 landing of the block router's grid (x on 0.48 um, y on 0.42 um). The template asks for two, and that row stays in signoff/pending.

## Cells

Drive N gives every device of the last stage the widths of sg13g2_inv_N (NMOS 0.74 um and PMOS 1.12 um per unit, L = 0.13 um). In a stacked stage each device of the stack has those widths. The transmission gates of the 2:1 cells are of unit width, and those of the 4:1 cells 0.89 um PMOS and 0.51 um NMOS, the widest that leave the outer lanes free. At the slow corner on the schematic (benches/review/narrow_gate.sp) the narrowed gates have 1.25 to 1.51 times the on-resistance of unit gates, and add 9.2 ps rising and 17.7 ps falling from A0 to X of vimux_mux4_2 at 0.0234 pF, 0.61 % and 1.36 % at 0.6 pF, with output transitions 0.6 ps or less apart (tests/test_benches.py, 2026-12-21). The first inverter of a buffered cell is half the size of its second. No cell repeats a name, or a pair of function and drive, of the kit.

The central cells must pass every check and route in the block before the rest are drawn.

| cell | function | drive | nearest kit cell | drawn now |
| --- | --- | --- | --- | --- |
| vimux_mux2i_1 | Y = !(S ? A1 : A0) | 1 | sg13g2_mux2_1 | yes, 10 sites (4.80 um) against the bar of 9 (see signoff/pending) |
| vimux_mux2_4 | X = S ? A1 : A0 | 4 | sg13g2_mux2_2 | yes, 16 sites (7.68 um) against 11 (5.28 um) for sg13g2_mux2_2 |
| vimux_mux4_2 | X = one of A0..A3 by S1 S0 | 2 | sg13g2_mux4_1 | yes, 25 sites (12.00 um) against 21 (10.08 um) for sg13g2_mux4_1 (see signoff/pending) |
| vimux_einv_1 | Z = !A when EN, else high impedance | 1 | sg13g2_einvn_2 | yes |

In a search from an empty build with the corridor router (`python -m vimux place CELL` with no kept placement, on 2026-12-20, pinned to two cores beside other runs), the first placement of vimux_mux2i_1, MP_Y+MN_Y |2| MP_T0+MN_T0 MP_T1~+MN_T1~ |2| MP_S~+MN_S~, was left undecided after 30 rounds (93 s), and the second, MP_Y~+MN_Y~ |2| MP_T1+MN_T1 MP_T0~+MN_T0~ |2| MP_S+MN_S, routed: CP-SAT 0.51 s and routing 117 s in all, of which the accepted placement took a 4.8 s grid, a 1.5 s sketch and 10.7 s of z3 in 3 checks. The same run for vimux_einv_1 took 6 tries at 6 sites, CP-SAT 0.57 s and routing 132 s, and routed MP_EN~+MN_EN MP_E MN_E MP_A+MN_A, a placement other than the committed one. The committed placements stay as they are, so a clean build routes each cell once. The kit's sg13g2_mux2_1 is also 4.80 um wide. Nine sites, the plan's bar, is not reached: see signoff/pending.

vimux_mux2_4 ends in two fingers of a unit inverter onto XB and four onto X. Its committed placement, MP_S~+MN_S~ |2| MP_T1+MN_T1 MP_T0~+MN_T0~ |2| MP_XB_0+MN_XB_0 MP_XB_1~+MN_XB_1~ | MP_X_0~+MN_X_0 MP_X_3+MN_X_3~ MP_X_2~+MN_X_2 MP_X_1+MN_X_1~ at 16 sites, is the first that CP-SAT gave from 16 sites up once the router chose among negotiated trees (`python -m vimux place vimux_mux2_4 --unproved --least-sites 16` with no kept placement, 2026-12-21, beside other runs): CP-SAT 68 s (not proved narrowest), routing 34.5 s, of which a 8.9 s grid, one negotiation of 8.2 s with 31 trees and a sat choice of 123 assertions, and 8.0 s of z3 in one corridor check. The placement committed before (MP_X_1+MN_X_1 MP_X_0~+MN_X_0~ MP_X_3+MN_X_3 MP_X_2~+MN_X_2~ |1.5| MP_XB_1~+MN_XB_1~ MP_XB_0+MN_XB_0 |2| MP_T0+MN_T0 MP_T1~+MN_T1~ |1.5| MP_S+MN_S, routed by the corridor model in 13 checks) is left undecided by the choice: 5 negotiations, 447 trees, core A0 M S SB VSS (`vimux try`, 2026-12-21). At 0.0966 ns input slew and 46.8 fF (the second point of the kit's drive-2 tables) in the committed typical Liberty, A0 to X takes 137 ps rising and 132 ps falling, with 57 ps and 46 ps output transitions; sg13g2_mux2_2 takes 206 ps and 239 ps, with 109 ps and 102 ps. A0's capacitance is 6.2 fF against 2.8 fF, and the leakage is 465 pW against 309 pW.

vimux_mux4_2 is placed by the generator with its transmission gates narrowed under the outer lanes. Searches through the choice among negotiated trees, started at 20, 21, 22, 23, 24 and 25 sites in parallel (`python -m vimux place vimux_mux4_2 --unproved --least-sites N` with no kept placement, 2026-12-21, beside other runs), left every placement they tried at 20 to 24 sites undecided, and routed the first one at 25 sites: MP_S0+MN_S0 |2| MP_A3+MN_A3 MP_A2~+MN_A2~ |2| MP_A1+MN_A1 MP_A0~+MN_A0~ |1.5| MP_B1+MN_B1 MP_B0~+MN_B0~ |2| MP_S1~+MN_S1~ |2| MP_XB+MN_XB |2| MP_X_1~+MN_X_1 MP_X_0+MN_X_0~. CP-SAT took 188 s (not proved narrowest) and the routing 57 s: a 10.2 s grid, one negotiation of 8.5 s with 76 trees, a sat choice of 643 assertions, and 18 s of z3 in one corridor check at 824,825 assertions. S0B runs on both outer lanes and S1B on the upper one, and eight Metal1 rows carry horizontal runs (0.52, 0.84, 0.97, 1.36, 2.04, 2.47, 2.94 and 3.15 um). The cores of the narrower tries name nets of the transmission-gate runs and the buffer, listed in signoff/pending.

The rest of the core follows.

| cell | function | drive | nearest kit cell | drawn now |
| --- | --- | --- | --- | --- |
| vimux_mux2i_2 | Y = !(S ? A1 : A0) | 2 | sg13g2_mux2_2 | no |
| vimux_mux4_4 | X = one of A0..A3 by S1 S0 | 4 | sg13g2_mux4_1 | no |
| vimux_mux4i_1 | Y = !(one of A0..A3 by S1 S0) | 1 | sg13g2_mux4_1 | no |
| vimux_xor2_2 | X = A ^ B | 2 | sg13g2_xor2_1 | no |
| vimux_xnor2_2 | Y = !(A ^ B) | 2 | sg13g2_xnor2_1 | no |
| vimux_ebuf_1 | Z = A when EN, else high impedance | 1 | sg13g2_ebufn_2 | no |
| vimux_ebuf_4 | Z = A when EN, else high impedance | 4 | sg13g2_ebufn_4 | no |

Every cell that is not drawn has a row in signoff/pending.

## Characterisation

Each cell is characterised from the netlist that `signoff extract` writes (build/extracted/CELL.spice), with the kit's PSP models, at two corners.

| corner | models | supply | temperature |
| --- | --- | --- | --- |
| typ_1p20V_25C | tt | 1.20 V | 25 C |
| slow_1p08V_125C | ss | 1.08 V | 125 C |

The conventions are those of the kit's Liberty: delays from 50 % to 50 % of the supply, transitions from 20 % to 80 %, a linear input ramp whose 20 % to 80 % time is the table's slew, and 7 x 7 tables over input slews of 0.0186 to 2.5074 ns and loads of 0.001 to 0.3 pF at drive 1. Every load but the first scales with drive, as in sg13g2_inv_N. Times are in ns, capacitances in pF, internal energies in pJ and leakage in pW.

The arcs follow from the function and three_state condition of the topology. For each input, every state of the other inputs in which the input moves the output is a side state. Where all side states move the output the same way, one arc without a condition holds the slowest of them. Where they move it both ways (the select pin of a mux), each way gets its own arc, with a `when` of its states. The select arcs are taken with ideal sources on the data pins. With data pins driven by cells, the select delays of vimux_mux2i_1, vimux_mux2_4 and vimux_mux4_2 are longer than these tables, so setup analysis through a select pin is optimistic (library:bench:select_disturb). Each side state is simulated at the four corner points of the table, with windows of 1 ns at the smallest load and 7 ns at the largest (a probe whose output has not settled runs once more with three times its windows), and the state with the greatest delay summed over those points fills the table of that output edge. The same probe runs set each table point's windows and largest time step, by bilinear interpolation of the probe's delays and transitions, and a point whose output has not settled within 2 % of its rail runs again with three times the windows. At the smallest load every probe of the four cells settled within 0.26 ns past its input ramp at both corners with the 7 ns windows (the build of 638adef). With 1 ns windows there, no probe at the smallest load runs again (two probes of vimux_einv_1 at the slow corner run again at the largest load, as they did before), and both corners' Liberty came out byte-equal to the files built with 7 ns, with about 30 % fewer core-seconds for vimux_mux4_2 (a make check on four and six workers, 2026-12-21).

One transient with one pulse gives both output edges. All points of one side state run in one ngspice process, which changes the pulse and the load with `alter` between transients. Each process has its own run folder under build/char/CORNER/CELL/ with a .spiceinit that sets `num_threads=1`, and `--jobs` processes run at once (make passes JOBS, the number of cores by default). A stop time on a whole number of time steps has ended ngspice with 'timestep too small' at its last point, so each stop time lies half a step past one.

| figure | how it is measured |
| --- | --- |
| delay, transition | from the waveforms that ngspice writes, by linear interpolation between time points |
| internal energy | supply energy over the edge's window, less leakage over that window, and less the load's C V^2 on an edge that charges it |
| input capacitance | charge from the input's source over its swing, at the second slew, over every state of the other inputs: at the second load where the input moves the output, and at the first load with the output floating where it does not (vimux_einv_1's A with EN low); `capacitance` is the mean of rise and fall |
| leakage | an operating point for every input state, counting the power of every source, the input drivers too |
| three-state capacitance | charge over swing of the output, driven by a ramp at the second slew while the cell holds it off, in every state of the data inputs |
| input energy | pins that move no output, at the first load with the output floating: internal power of the input pin, with the state as its `when` |

The enable arc starts with the output at the other rail from the one it is driven to. The disable arc is measured with the output held at mid-supply by a voltage source: its delay runs from the enable pin's 50 % crossing until the current that the output stage drives into that source has fallen to a tenth of its value before the edge, and its transition is the time that current takes to fall from 80 % to 20 %. The held output makes the disable tables the same at every load. On vimux_einv_1 the 0-to-Z delay is negative at the slowest slews, because the NMOS enable device is gated by EN itself and has let go of the output before EN reaches mid-supply. The supply energy of the disabling edge moves no output, so it is written as the internal power of the enable pin. signoff's arcs check does not simulate disable arcs or that energy, and tests/test_characterise.py compares both with separate ngspice decks.

A cell whose function and pins are those of a kit family shares that family's cell_footprint (mux2, mux4), so that OpenROAD's resizer can swap it for a kit cell of another drive. vimux_mux2i_1 (footprint mux2i) and vimux_einv_1 (einv, active-high enable) have no such kit family.

Each cell and corner is written as a fragment under build/lib/CORNER/, and `vimux merge` joins the fragments of a corner into build/lib/vimux_CORNER.lib, so a changed cell is characterised alone. A missing or garbled netlist, an ngspice error or an output that does not settle stops the characteriser with a message and no fragment.

The Verilog model of each cell takes its function from the topology and its specify delays from the committed typical Liberty in lib/, at the second slew (0.0966 ns) and the second load of the cell's drive (0.0234 pF at drive 1), rounded to 1 ps. A rebuilt Liberty that differs from the committed one within signoff's 1 % therefore cannot move verilog/. A tri-state output has the six delays (t01, t10, t0z, tz1, t1z, tz0), where t01 and t10, which the enable pin cannot cause, repeat the enable delays.

## Own benches

benches/drive.sp and benches/tristate_leak.sp are signoff's [[bench]] entries, and their rows drive (0.80 to 1.25) and tristate_leak (at most 1.2) are [[spec]] rows of signoff/vimux.toml, held at both corners on the extracted netlists. The kit cells they hold the vimux cells against, sg13g2_inv_1 and sg13g2_einvn_2, come from their own layout, extracted by `signoff extract` (`make extract` writes build/extracted/sg13g2_inv_1.spice and sg13g2_einvn_2.spice for the tests).

- drive: the output transition (20 to 80 %) at 0.0966 ns input slew and 0.3 pF per unit of drive, over that of sg13g2_inv_1 at 0.3 pF for a plain last stage, or of sg13g2_einvn_2 at 0.6 pF for a stacked one. One ratio for each cell and output edge. At light loads the internal stages set the transition: at 1 fF and the typical corner, vimux_mux2_4's ratios are 0.45 rising and 0.52 falling (tests/test_benches.py keeps this as a recorded case).
- tristate_leak: the current into Z of a disabled vimux_einv_1, with Z held at either rail and A at either level, per um of the stack that leaks (NMOS 0.74 um with Z high, PMOS 1.12 um with Z low), over that of sg13g2_einvn_2 (1.48 um and 2.24 um).

In a signoff run of the four central cells on 2026-12-21 (`signoff run signoff/vimux.toml`, beside other runs), the sixteen drive ratios (eight at each corner) were 1.0005 to 1.0041 and the tristate_leak ratios 1.000 to 1.004: the last stages have the widths of the kit cells, and at these loads nothing else counts. vimux_mux4_2 drives 0.6 pF from A0 with S0 and S1 low. tests/test_benches.py holds vimux_mux2_4's drive ratios against two separate decks (vimux_mux2_4 alone at 1.2 pF and sg13g2_inv_1 alone at 0.3 pF) within 1 %.

## Routed block

flow/block holds vimux_block: eleven kit flip-flops and a few kit gates from synthesis around one instance of each drawn vimux cell, with vimux_einv_1's tri-state output on an output port of its own (z). `make block` runs OpenROAD-flow-scripts on it in build/block/work and copies 6_final.odb and 6_final.gds to build/block, which signoff's routed check reads. The vimux instances are set dont_touch before floorplanning (flow/block/dont_touch.tcl), since the platform's MATCH_CELL_FOOTPRINT would let the resizer swap a vimux mux for a kit mux of the same footprint. With dont_touch set before the platform's own global_connect, the block's LVS found the vimux cells' supply pins open (2026-12-20), so the hook joins them first, with the platform's patterns. The flow's `make lvs` is not used.

In a run on 2026-12-21 (`make block JOBS=4` on six cores, beside other runs) synthesis gave 20 cells, 693 um2 (four of them vimux cells, 103 um2), in a 160 x 160 um die; the flow took 106 s, and signoff's routed check found no DRC violation and 2,610 devices matching in LVS, with every vimux cell used as now drawn.

## Using vimux in an OpenROAD-flow-scripts design

Taken from flow/block/config.mk, with VIMUX_ROOT the path of this repository after `make`:

```make
export ADDITIONAL_LEFS = $(sort $(wildcard $(VIMUX_ROOT)/lef/vimux_*.lef))
export ADDITIONAL_GDS = $(sort $(wildcard $(VIMUX_ROOT)/build/gds/vimux_*.gds))
export ADDITIONAL_TYP_LIBS = $(VIMUX_ROOT)/lib/vimux_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(VIMUX_ROOT)/lib/vimux_slow_1p08V_125C.lib
export PRE_FLOORPLAN_TCL = $(VIMUX_ROOT)/flow/block/dont_touch.tcl
```

On ihp-sg13g2 the platform builds its Liberty lists from ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS; a Liberty given only as ADDITIONAL_LIBS reaches neither synthesis nor timing. The GDS is built, not committed, so `make` comes first. Tri-state cells reach a netlist only by instantiation: the flow's synthesis infers no tri-state, and ABC leaves out every Liberty cell with three_state. The dont_touch hook is needed only where the design must keep each vimux instance.

## Repository

| path | contents |
| --- | --- |
| vimux/ | the Python package: kit reader, topologies, placer, routing lattice (lattice.py), sketch (sketch.py), choice among negotiated trees (choose.py), corridors (corridor.py) and z3 router (route.py), drawing, LEF writer, characteriser, Liberty reader and writer, Verilog writer |
| cells/ | hand-written CDL schematic of each cell, and the generated placement of each drawn cell |
| rules/ | rules/sg13g2.toml, generated from the kit deck, never edited |
| scripts/ | the generator of the rule table |
| lef/ | committed LEF abstracts, compared with build/lef/ by signoff |
| lib/ | committed Liberty, vimux_typ_1p20V_25C.lib and vimux_slow_1p08V_125C.lib, compared with build/lib/ by signoff |
| verilog/ | committed Verilog models, compared with build/verilog/ by signoff |
| signoff/ | vimux.toml, vimux.limits.toml (a copy of the locked limits, never edited) and pending |
| tests/ | pytest tests |
| tests/cases/ | inputs written for the tests |
| tests/fixtures/ | files taken from elsewhere |
| tests/faults/ | deliberate test bugs that signoff plants in a copy of the project |
| doc/ | the design review table |
| build/ | every output, never committed |
