# vimux

vimux generates transistor-level cells that the IHP SG13G2 standard-cell library (sg13g2_stdcell) lacks: transmission-gate multiplexers, XOR and XNOR gates, and tri-state drivers with an active-high enable. The cells are drawn in the kit's template (3.78 um rows on the 0.48 um CoreSite, with the kit's rails and wells) and are placed beside sg13g2_stdcell cells in the same rows.

Each cell is a topology in Python. OR-Tools CP-SAT orders the devices on one PMOS and one NMOS diffusion strip, z3 routes poly, contacts and Metal1 under the rule table in rules/sg13g2.toml, klayout.db writes the GDS, and the LEF abstract is taken from the drawn shapes. The schematic of each cell is written by hand in cells/CELL.cdl and is the only reference for LVS.

## Commands

Both commands are run from the repository root.

| command | result |
| --- | --- |
| `make` | builds the library: build/gds/CELL.gds and build/lef/CELL.lef for every drawn cell |
| `make check` | builds everything, runs pytest and ends with `signoff run signoff/vimux.toml` |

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

The kit is read where it is installed, at $PDK_ROOT/ihp-sg13g2. The Python packages come from PyPI: ortools, z3-solver, klayout and pytest. `bash .ci/run` installs them into a virtual environment under HOME (or /tmp where HOME cannot be written), puts it first on PATH and then runs `make check`. The environment is kept out of the clone because signoff copies the whole project for each planted fault. The Makefile runs `python3 -m vimux` with PYTHONPATH set to the clone, so a patched copy runs its own sources.

## Data flow

Each step is a make target and reads only the outputs of the steps above it, so a change to one input is seen by every later step. The one exception is the warm start of place, described below the table.

| target | tool | writes | state |
| --- | --- | --- | --- |
| template | klayout.db | template numbers, compared with the kit's GDS and LEF by a test | now |
| rules | scripts/rules_from_kit.py | a fresh table under build/rules/, which must equal the committed rules/sg13g2.toml | now |
| place | CP-SAT | device order and orientation | now |
| route | z3 | poly, contact and Metal1 shapes, or a failure naming the constraints of its unsat core | now |
| draw (layout) | klayout.db | build/gds/CELL.gds | now |
| abstract (lef) | vimux | build/lef/CELL.lef, committed as lef/CELL.lef | now |
| extract | `signoff extract` | build/extracted/CELL.spice | now |
| characterise | ngspice | build/lib/vimux_CORNER.lib, committed as lib/ | later |
| model | vimux | build/verilog/CELL.v, committed as verilog/ | later |
| datasheet | ngspice, vimux | doc/datasheets/CELL.rst | later |
| block | OpenROAD-flow-scripts | build/block/6_final.odb and 6_final.gds | later |
| study | Yosys, OpenSTA, OpenROAD | doc/synthesis.rst | later |

Placement and routing iterate. When z3 proves a placement unroutable, that placement and its mirror image are cut from the CP-SAT model and the next placement is tried, up to 30 tries, looking at wider placements after 10 failures at one width. build/reports/CELL.place.txt lists every placement tried with the names of the constraint groups in its unsat core. Where build/place/CELL.json is left from an earlier build and its columns still fit the topology, that placement is tried first, so a change that keeps the device structure (a planted fault, a new rule value) is routed again without a new search. A clean build starts from CP-SAT and gives the same cell every time.

## Layout template

The kit's row template (rails, wells, implants, ties, site) is read from sg13g2_stdcell by `vimux.kit`. Inside it, vimux places the NMOS strip on the substrate side from y = 0.48 um and the PMOS strip down from y = 3.30 um, the distances that pSD.j and pSD.i set from the tie implants. Between the strips there is a lower poly lane, the poly contact row at y = 1.75 um and an upper lane, and Metal1 runs on tracks at y = 0.84, 1.26, 1.75, 2.10, 2.52 and 2.94 um, which are the via rows of the block router where they fall. Contact columns step by 0.51 um. Each pin covers at least one Via1 landing of the block router's grid (x on 0.48 um, y on 0.42 um); the template asks for two, and that row stays in signoff/pending.

The router chooses, for every net, one trunk along a Metal1 track or a poly lane and one branch from each device terminal or gate to it, with jogs of up to two columns. Every shape is checked against every other by the spacing rules of rules/sg13g2.toml, and shapes of one net that come closer than the rule must be joined by a shape that fills the gap. Metal1 pieces under M1_d and joins narrower than M1_a or Gat_a are found after each solution and cut, and the solve is repeated.

## Cells

Drive N gives every device of the last stage the widths of sg13g2_inv_N (NMOS 0.74 um and PMOS 1.12 um per unit, L = 0.13 um). In a stacked stage each device of the stack has those widths. The first inverter of a buffered cell is half the size of its second. No cell repeats a name, or a pair of function and drive, of the kit.

The central cells must pass every check and route in the block before the rest are drawn.

| cell | function | drive | nearest kit cell | drawn now |
| --- | --- | --- | --- | --- |
| vimux_mux2i_1 | Y = !(S ? A1 : A0) | 1 | sg13g2_mux2_1 | no, no routable placement found yet |
| vimux_mux2_4 | X = S ? A1 : A0 | 4 | sg13g2_mux2_2 | no |
| vimux_mux4_2 | X = one of A0..A3 by S1 S0 | 2 | sg13g2_mux4_1 | no |
| vimux_einv_1 | Z = !A when EN, else high impedance | 1 | sg13g2_einvn_2 | yes |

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

## Repository

| path | contents |
| --- | --- |
| vimux/ | the Python package: kit reader, topologies, placer, router, drawing and LEF writer |
| cells/ | hand-written CDL schematic of each cell |
| rules/ | rules/sg13g2.toml, generated from the kit deck, never edited |
| scripts/ | the generator of the rule table |
| lef/ | committed LEF abstracts, compared with build/lef/ by signoff |
| signoff/ | vimux.toml, vimux.limits.toml (a copy of the locked limits, never edited) and pending |
| tests/ | pytest tests |
| tests/cases/ | inputs written for the tests |
| tests/fixtures/ | files taken from elsewhere |
| tests/faults/ | deliberate test bugs that signoff plants in a copy of the project |
| doc/ | the design review table |
| build/ | every output, never committed |
