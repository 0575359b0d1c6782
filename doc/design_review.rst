Design review
=============

The findings R1 to R33 of the design review of the architecture are listed below with their fixes. The last column names the test or signoff run that covers a finding. Where the part that covers it is not built yet, that column names the row of signoff/pending that holds the finding until then.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - R1
     - A template margin of spacing rule less the kit's smallest margin leaves a vimux cell mirrored beside itself too close: Activ 0.20 um apart (Act_b 0.21 um), poly and Metal1 0.15 um apart (0.18 um).
     - high
     - The margin is the larger of rule less kit margin and half the rule, rounded up to 5 nm. This gives 0.09 um for GatPoly and Metal1, and 0.105 um for Activ, which R14 raises to 0.11 um.
     - tests/test_kit.py (template margins), and signoff's abutment check on every vimux pair and flip beside the kit cells named in library.abuts
   * - R2
     - Doubling the stacked devices gave vimux_ebuf_4 the output stack of sg13g2_ebufn_8, whose leakage is about 1.8 times that of sg13g2_ebufn_4, so tristate_leak would fail by design.
     - high
     - Every device of a stack gets the widths of sg13g2_inv_N. Leakage is compared per um of stack width with sg13g2_einvn_2, at most 1.2 times.
     - benches/tristate_leak.sp and its spec row (vimux_einv_1 against sg13g2_einvn_2, at both corners); library:vimux_ebuf_4 for the stacked buffer
   * - R3
     - The drive row named no load or input slew, and at light loads the internal stages set the output transition, so the ratio said nothing about drive.
     - medium
     - The row is taken at 0.0966 ns input slew and 0.3 pF per unit of drive, against sg13g2_inv_1 or sg13g2_einvn_2 at their own scaled loads.
     - benches/drive.sp and its spec row at both corners; tests/test_benches.py (the ratio against two separate decks, and the recorded case at 1 fF)
   * - R4
     - Every side state at every point of every table at two corners is about 22,000 ngspice runs, 55 to 160 minutes on two cores.
     - high
     - Side states are compared at the four corner points of each table and the table is filled in the slowest. One pulse gives both edges, each ngspice runs one thread, and CI prints the time of each step.
     - signoff's arcs check at both corners of signoff/vimux.toml, and the time of each characterisation step that make prints in CI
   * - R5
     - With one Liberty file per corner the buffer fault characterises every cell again, and the rule fault repeats the whole check, so the faults alone exceed the CI budget.
     - high
     - Liberty is written as one fragment per cell and corner and merged per corner. Each fault's build remakes only what its patch touches.
     - the fault entry of tests/faults/mux2_4_buffer_equal.patch, whose build (`make again CELL=vimux_mux2_4`) remakes vimux_mux2_4 alone and merges the other cells' fragments as they stand
   * - R6
     - A drive-4 cell with the load indices of drive 1 covers a quarter of the kit's range.
     - medium
     - Load indices scale with drive as the kit's do (0.3 pF at drive 1, 1.2 pF at drive 4).
     - tests/test_characterise.py::test_load_index_follows_the_kit_cell_of_equal_drive and test_each_cell_has_the_load_index_of_the_kit_inverter_of_its_drive (each cell of the committed Liberty at both corners)
   * - R7
     - A correct Dadda reduction uses n - 1 half adders and n^2 - 4n + 3 full adders (3 at n = 4, 35 at n = 8). The hybrid full adder study's H^2 - 4H + 5 gives 5 and 37.
     - medium
     - The reduction tree is what is counted. The study's figure stays as a listed miss, and the generator is not fitted to it.
     - study:dadda_hybrid_fa_count, with study:dadda_4x4 and study:dadda_8x8
   * - R8
     - The platform's MATCH_CELL_FOOTPRINT lets the resizer swap a vimux mux for a kit mux of the same footprint, so the block may stop using every cell.
     - medium
     - The vimux instances of the block are set dont_touch.
     - flow/block/dont_touch.tcl, and signoff's routed check on the block of `make block`
   * - R9
     - On the 0.42 um track grid Metal1 wires are 0.26 um apart, so loosening M1_b anywhere up to 0.26 um leaves the GDS unchanged and the rule fault is missed.
     - high
     - The planted rule fault loosens Cnt_c from 0.07 to 0.05 um, which sets a drawn size.
     - tests/test_rules.py, tests/test_route.py::test_loosened_rule_moves_layout (on vimux_einv_1, while vimux_mux2i_1 is pending), and signoff's fault entry that must fail drc
   * - R10
     - Verilog delays rounded from a rebuilt Liberty can move by 1 ps between machines while the Liberty stays within tolerance, so the rebuilt check of verilog/ fails at random.
     - high
     - Specify delays are read from the committed Liberty in lib/.
     - vimux:rebuilt:lib/* and vimux:logic
   * - R11
     - The first-inverter fault widens vimux_mux2_4 by two to three sites, so its LEF fails rebuilt before any Liberty figure is compared.
     - high
     - The fault entry names the Liberty item of rebuilt, and its build redraws, extracts and characterises the cell.
     - the fault entry of tests/faults/mux2_4_buffer_equal.patch, caught by rebuilt:lib/vimux_typ_1p20V_25C.lib (60 entries differ, the area among them) in a signoff run with --only faults -v on 2026-12-20
   * - R12
     - The narrowest order of vimux_mux2i_1 (one diffusion break, 7 sites) was not routed, so a placer that fixes the narrowest order first fails the cell.
     - high
     - Placement and routing iterate. A placement that z3 proves unroutable is cut from the CP-SAT model with its mirror image, up to a fixed number of tries, and the report lists every placement tried with the groups of its unsat core.
     - tests/test_route.py::test_refused_placements_are_cut (a stand-in router refuses three placements of a nand2, and the fourth is routed); tests/test_route.py::test_tries on the built cells; vimux_mux2i_1 is held by library:vimux_mux2i_1
   * - R13
     - Every placement of vimux_mux2i_1 tried at 7, 8 and 9 sites was unroutable on the old grid: each column whose PMOS and NMOS terminals are one net was a full-height Metal1 wall, two walls 0.51 um apart held no wire, each poly lane met every gate of its strip, and no track passed above or below a wall.
     - high
     - The router works on a lattice of optional shapes: straps of one contact up to all that fit, Metal1 rows on the tracks inside the rails, every contact row, the via rows and the contact pitch between the strips, poly lanes and three staggered contact heights, poly at every row in breaks, and wide breaks. A net may be any tree of touching shapes; connection is cut lazily, a net that stays in pieces gets depth labels over its corridor, and a maze-routed sketch guides z3.
     - vimux_einv_1 and vimux_mux2i_1 are routed on the lattice and pass signoff's drc, lvs, abutment, lef, original, pex and rebuilt; the capacity case of the 4:1 tree is held by library:router:tg_mux4_tree
   * - R14
     - An Activ margin of 0.105 um left a PMOS strip at the cell edge 0.175 um inside the pSD edge, against 0.18 um for pSD.c.
     - high
     - The Activ margin is also at least pSD.c less the pSD extension past the edge, which gives 0.11 um.
     - tests/test_kit.py::test_activ_margin_keeps_pmos_in_psd and test_margin_implant_floor_wins (0.105 um fails); signoff's drc and abutment
   * - R15
     - With the NMOS contact at 0.63 um no Metal1 fits between the straps and the VSS rail, and wires reached the top and bottom tracks only at strap columns, breaks and cell ends.
     - high
     - NMOS contact rows climb from the strip's outer edge (0.63 and 0.97 um), so a strap that keeps only the inner contact opens the track at 0.52 um. PMOS rows hang from the outer edge, so a strap without its outer contact opens the track at 3.26 um.
     - tests/test_route.py::test_raised_contact_opens_bottom_track and test_short_pmos_strap_opens_top_track (geometry); test_wall_case_routes_over_the_strap routes X over a wall above its PMOS strap; the cases for the other freedoms are held by library:router:freedom_cases
   * - R16
     - In a run A0, S/SB, M, SB/S, A1 no poly contact fits inside, M leaves only over the top tracks, and one select net is split by the lane of the other, so the output side needs two Metal1 verticals, which a one-and-a-half pitch break cannot hold.
     - high
     - Breaks of 1.5 and 2 pitches, two in a row at most. Where the inside node of a select pair drives a gate elsewhere, the break on that side is two pitches wide, in CP-SAT and in the enumeration alike. vimux_mux2i_1's bar is 9 sites, and 8 stays the goal. The project adds that a select run never ends the row and has a break of 1.5 pitches or more on each side, since a select gate end leaves the run sideways through a poly contact that a one-pitch break or a cell end cannot hold clear of the wall; with it vimux_mux2i_1's least width is 10 sites.
     - tests/test_place.py::test_mux2i_brute_force_and_side_breaks, test_side_break_sizes, test_run_at_an_end_has_no_placement and test_both_pairings_come; library:vimux_mux2i_1:width holds the bar
   * - R17
     - The 4:1 tree at its least width of 15 sites has 0.06 um to spare and cannot reach its output inverter, so it needs 16 sites, and vimux_mux4_2 needs 19.
     - high
     - The capacity case is run at the width the placer reaches with the break rule, and its width and times are reported.
     - tests/cases/tg_mux4_tree.toml; held by library:router:tg_mux4_tree: with a side break at each of its three select runs the placer reaches 18 sites, CP-SAT does not prove that width the least within the deterministic limit, and the tree is not routed
   * - R18
     - Each mux cell fails at its least width, and cuts of one placement and its mirror let reordered copies of a rejected placement return, so the tries of the six mux cells would take 836 to 2,584 core-s against the 1,200 core-s of the layout step.
     - high
     - The break rule is in the CP-SAT model, cuts cover the mirror image, and a cell starts from its committed placement (cells/CELL.place.json, written by `make placements`). Folded fingers and cuts of finger reorderings wait for the drive-4 cells.
     - tests/test_route.py::test_first_try_is_kept_placement and test_kept_placement_fits; tests/test_place.py::test_cut_takes_swapped_fingers for fingers
   * - R19
     - The 4:1 tree at 18 sites has 6,457 lattice shapes and about 7.7 million assertions, because any net may take any shape. The maze sketch joined 7 of its 14 nets and then gave z3 no hint at all, and the first check had not ended after 9.5 minutes.
     - high
     - The sketch is a negotiated-congestion maze router that routes every net again in each of a fixed count of rounds and returns every net it joins. Each net's literals are kept to a corridor within a number of touch steps of its sketch, and every sketched shape is the z3 literal's initial value. Unroutable is claimed only from an unsat core that names no narrow corridor.
     - tests/test_corridor.py (search, negotiation and corridor cases); `make capacity` for the tree, held by library:router:tg_mux4_tree
   * - R20
     - The side-break rule of the placer rests on a poly contact 0.255 um from a wall. A contact 0.34 um from the wall leaves exactly M1.b where the far side of a one-pitch break is a supply column with no Metal1 there, and the lattice had no such position.
     - medium
     - Every break offers the x positions that keep M1.b from the contact column on one side. The 9-site placement with a one-pitch break beside the select inverter is routed or proved unroutable before the rule is narrowed.
     - tests/test_corridor.py::test_contact_position_beside_a_wall; `make capacity` tries the 9-site placement; library:vimux_mux2i_1:width holds the rule
   * - R21
     - A connection cut whose border was taken from the corridor alone reduces to false when the corridor is too narrow, and kept through a wider check it would make a false proof.
     - high
     - A literal exists for every shape beside a corridor (its halo) and is held false under the corridor's group, so every cut is written over the border it has on the whole lattice. A net that stays in pieces gets depth labels over its corridor, under a group that names the corridor's width. Widening retires both narrow groups, whose literals are then held false.
     - tests/test_corridor.py::test_corridor_widens_to_join_a_net, test_unsat_with_a_narrow_corridor_widens and test_unsat_with_narrow_depth_labels_widens
   * - R22
     - A corridor that is too narrow shows as a loose piece, not as an unsat, so a ladder driven by cores alone never widens.
     - high
     - A corridor widens as soon as a connection cut's border leaves it, or a second sketch of a loose net leaves it. A net in pieces in three rounds gets depth labels, so a corridor too narrow to join it makes the check unsat with its depth group in the core, and the corridor widens. A net that the sketch does not join starts at its join radius on the empty lattice and two more steps.
     - tests/test_corridor.py::test_corridor_widens_to_join_a_net, test_depth_labels_forbid_a_piece_apart, test_labels_after_their_rounds_in_pieces and test_unjoined_net_leaves_the_others_as_hints
   * - R23
     - The budgets counted z3's first check only; the grid and the sketch came before it, and the rule fault rerouted every cell in signoff's copy.
     - medium
     - The capacity case runs in `make capacity`, not in pytest. The rule fault's build redraws vimux_mux2i_1 alone. pytest rebuilds only vimux_einv_1 for its determinism and rule-fault tests and reads the other cells from make's build.
     - the step times that CI prints; library:ci:pytest_budget while pytest is over its budget
   * - R24
     - Each rejected 4:1 placement could cost 15 minutes or more at the whole lattice and still end undecided.
     - medium
     - Widening stops at 4,000,000 assertions, and the placement is then undecided with its last core. A placement whose sketch leaves a net in clashes gets 30 rounds, one whose sketch is clear 200.
     - tests/test_corridor.py::test_assertion_limit_just_past
   * - R25
     - The sketch of vimux_mux4_2 left 12 to 14 of its 15 nets in clashes, and of its first stage alone 9 of 10, with S0 and S0B meeting on the poly between the strips. The lattice had no poly above the PMOS or below the NMOS strip.
     - high
     - Outer poly lanes at y = 0.22 to 0.35 um and 3.43 to 3.56 um, Gat_d from the tie Activ, offered beside a strip whose devices are narrow enough to end Gat_b short of them. The 4:1 cells' transmission gates are 0.89 um PMOS and 0.51 um NMOS on the inner edges of the strips. Devices of unequal width never share a contact column.
     - tests/test_lanes.py (lane edges and widest devices, one grid step wider, the narrowed first stage routed and clean in signoff's drc and lvs); `make capacity` prints the sketches of the narrowed tree and of vimux_mux4_2; library:vimux_mux4_2 until the cell is signed off
   * - R26
     - With the lanes, z3 did not decide the 21-site vimux_mux4_2 or the tree within 30 minutes: a single check of the corridor model at 1.7 to 2.1 million assertions ran past 25 minutes.
     - high
     - z3 first picks one negotiated tree for each net (vimux/choose.py), with each net's pick tracked under its name, and the corridor model checks the sat choice. Trees are mended to keep the rules inside their net, or dropped. An unsat choice after 5 negotiations leaves the placement undecided with a core of nets.
     - tests/test_choose.py (unsat with both nets in the core, sat with one more clear tree, the cheaper tree in either order, a neck mended or dropped, the round that makes the choice sat and one fewer); vimux_einv_1, vimux_mux2i_1 and vimux_mux2_4 routed by the choice in one corridor check each; the tries of vimux_mux4_2 in its report and in library:vimux_mux4_2
   * - R27
     - The width cut of a Metal1 neck listed a diffusion contact already drawn over the neck among the shapes that could mend it, so the model met the cut as it stood and the first stage looped for 200 rounds.
     - medium
     - Every drawn optional shape over the neck stands in the premise of the cut, and only shapes the model does not draw are its fills.
     - tests/test_lanes.py::test_first_stage_routes_in_a_few_checks and test_unfixed_width_cut_loops, which applies tests/cases/width_cut_unfixed.patch to a copy
   * - R28
     - Characterisation of the three drawn cells took 88, 134 and 329 s on two cores, so the 11 cells of the release would take about 50 minutes against the 20-minute row.
     - high
     - A target of 109 s of wall time a cell for both corners on two workers (218 core-s), met before the rest of the core is drawn, with signoff's arcs check still confirming each slowest side state.
     - the characterisation time of each fragment that CI prints; library:characterise:time_per_cell until the target is met
   * - R29
     - A selection core follows the pool of trees, not the placement, so a cut taken from it would remove placements with no proof behind it.
     - high
     - A placement left undecided is cut with its mirror image and the reorderings of its identical fingers only; cuts that reach other placements come only from a whole-lattice unsat of the corridor model.
     - tests/test_choose.py::test_undecided_choice_cuts_its_placement_and_mirror_only
   * - R30
     - Three negotiations of 220 to 400 s for each 4:1 cell would take the layout step past its 10 minutes.
     - high
     - The negotiation settings that gave the sat choice (history weight and dearer nets) are kept in cells/CELL.place.json beside the placement and run first, so a clean build runs one negotiation and one choice; after its first round a negotiation rips up only the nets in clashes.
     - the layout step's time of each cell that CI prints; tests/test_choose.py (garbled settings end the step)
   * - R31
     - The buffer fault's build made both Liberty fragments of vimux_mux2_4, though only the typical Liberty item of rebuilt catches the fault.
     - medium
     - The fault's build characterises the typical fragment only, and signoff's faults check prints its time beside the sign-off row of the CI budget.
     - the [[fault]] entry of tests/faults/mux2_4_buffer_equal.patch, built by `make again`; the faults time in signoff's output in CI
   * - R32
     - The characterisation budget was argued on 13 cells where the release has 11, and called 50 minutes past the whole CI budget where it is past the 20-minute row.
     - low
     - The estimate is given for 11 cells, with the target in wall time and core-seconds a cell.
     - library:characterise:time_per_cell
   * - R33
     - The kit's sg13g2_mux4_1 was given as the precedent for 0.89 and 0.51 um gates, but it keeps 1.0 um PMOS under its upper bar by lowering its Activ into a notch of NWell and pSD, which the template does not allow.
     - low
     - The widths rest on the template arithmetic alone (lane edges at 3.43 and 0.35 um). At the slow corner on the schematic the narrowed gates add 9.2 ps rising and 17.7 ps falling from A0 to X at 0.0234 pF and 0.61 % and 1.36 % at 0.6 pF, and the output transition moves by 0.6 ps or less.
     - benches/review/narrow_gate.sp, held against a hand calculation of the on-resistance ratio by tests/test_benches.py::test_narrow_gate_resistance_ratio_against_the_widths

Second review
-------------

A second reading of the plan raised three cases in parts that are not built yet. Each rule below is to be kept by the part that it names, and each case stands in signoff/pending until that part exists.

Case 1 was simulated at the typical corner on the schematic of vimux_mux2i_1, since the cell has no layout yet (benches/review/select_disturb.sp, four muxes of a shift-by-1 stage with data 0101, 5 fF on each output, S from sg13g2_inv_1 with a 0.1 ns input ramp). With each data net driven by sg13g2_inv_1, the data nets leave their rails by up to 177 mV, and the S-to-Y delay of one mux is 149.6 ps (Y falling) and 127.7 ps (Y rising), against 127.7 ps and 115.8 ps with ideal sources on the data pins. The case holds. Cases 2 and 3 were not simulated, because the characteriser and the study that they concern are not written.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - finding
     - rule for the part
     - pending row
   * - 1
     - A select edge of a transmission-gate mux briefly connects both data nets to the internal node, so data nets driven by real cells are disturbed and the select arc is slower than with the ideal sources of characterisation.
     - Select arcs are characterised with the held data pins driven by extracted sg13g2_inv_1 cells at a stated fan-out, and a bench limits the disturbance on those nets. A cell that fails gets inverters before its transmission gates.
     - library:bench:select_disturb
   * - 2
     - Charge for the internal node of a transmission-gate mux, the overlap current and part of the leakage enter through a held data pin rather than through VDD, so energy and leakage from the VDD current alone understate power against kit cells.
     - Energy and leakage are the power entering through VDD and every held input pin, for vimux and kit cells alike, and a mux select arc is the point compared with a hand calculation.
     - library:characterise:held_pin_power
   * - 3
     - The study times kit cells by the kit's own Liberty and vimux cells by vimux's extraction and benches, so a difference of method can read as a gain or a loss.
     - The kit cells that the study's netlists use are characterised by vimux's extraction and benches, and that Liberty serves synthesis and timing in both runs.
     - study:kit_liberty_own_benches
