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
| python3 (3.11 or later) | vimux itself, in .venv |
| make | the build steps |
| klayout | GDS reading and writing |
| magic, netgen | extraction and LVS, called by signoff |
| ngspice | simulation with the kit's models |
| rsync | refreshes signoff/vimux.limits.toml from the shared lock, outside CI |
| signoff | sign-off of the library, whose last line is the verdict |

The kit is read where it is installed, at $PDK_ROOT/ihp-sg13g2. The Python packages come from PyPI: ortools, z3-solver, klayout and pytest. `bash .ci/run` installs them into .venv with `pip install -e .` and then runs `make check`.

## Data flow

Each step is a make target and reads only the outputs of the steps above it, so a change to one input is seen by every later step.

| target | tool | writes | state |
| --- | --- | --- | --- |
| template | klayout.db | template numbers, compared with the kit's GDS and LEF by a test | now |
| rules | scripts/rules_from_kit.py | rules/sg13g2.toml from the kit deck's values | now |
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

Placement and routing iterate. When z3 proves a placement unroutable, its core becomes a cut in the CP-SAT model and the next placement is tried, up to a fixed number of tries.

## Cells

Drive N gives every device of the last stage the widths of sg13g2_inv_N (NMOS 0.74 um and PMOS 1.12 um per unit, L = 0.13 um). In a stacked stage each device of the stack has those widths. The first inverter of a buffered cell is half the size of its second. No cell repeats a name, or a pair of function and drive, of the kit.

The central cells must pass every check and route in the block before the rest are drawn.

| cell | function | drive | nearest kit cell | drawn now |
| --- | --- | --- | --- | --- |
| vimux_mux2i_1 | Y = !(S ? A1 : A0) | 1 | sg13g2_mux2_1 | yes |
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
