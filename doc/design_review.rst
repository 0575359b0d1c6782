Design review
=============

The findings R1 to R12 of the design review of the architecture are listed below with their fixes. The last column names the test or signoff run that covers a finding. Where the part that covers it is not built yet, that column names the row of signoff/pending that holds the finding until then.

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
     - The margin is the larger of rule less kit margin and half the rule, rounded up to 5 nm. This gives 0.105 um for Activ and 0.09 um for GatPoly and Metal1.
     - tests/test_kit.py (template margins), and signoff's abutment check on every vimux pair and flip beside the kit cells named in library.abuts
   * - R2
     - Doubling the stacked devices gave vimux_ebuf_4 the output stack of sg13g2_ebufn_8, whose leakage is about 1.8 times that of sg13g2_ebufn_4, so tristate_leak would fail by design.
     - high
     - Every device of a stack gets the widths of sg13g2_inv_N. Leakage is compared per um of stack width with sg13g2_einvn_2, at most 1.2 times.
     - library:vimux_ebuf_4 and library:bench:tristate_leak
   * - R3
     - The drive row named no load or input slew, and at light loads the internal stages set the output transition, so the ratio said nothing about drive.
     - medium
     - The row is taken at 0.0966 ns input slew and 0.3 pF per unit of drive, against sg13g2_inv_1 or sg13g2_einvn_2 at their own scaled loads.
     - library:bench:drive
   * - R4
     - Every side state at every point of every table at two corners is about 22,000 ngspice runs, 55 to 160 minutes on two cores.
     - high
     - Side states are compared at the four corner points of each table and the table is filled in the slowest. One pulse gives both edges, each ngspice runs one thread, and CI prints the time of each step.
     - library:corner:typ_1p20V_25C and library:corner:slow_1p08V_125C
   * - R5
     - With one Liberty file per corner the buffer fault characterises every cell again, and the rule fault repeats the whole check, so the faults alone exceed the CI budget.
     - high
     - Liberty is written as one fragment per cell and corner and merged per corner. Each fault's build remakes only what its patch touches.
     - library:fault:buffer_first_inverter and library:corner:typ_1p20V_25C
   * - R6
     - A drive-4 cell with the load indices of drive 1 covers a quarter of the kit's range.
     - medium
     - Load indices scale with drive as the kit's do (0.3 pF at drive 1, 1.2 pF at drive 4).
     - library:corner:typ_1p20V_25C and library:corner:slow_1p08V_125C
   * - R7
     - A correct Dadda reduction uses n - 1 half adders and n^2 - 4n + 3 full adders (3 at n = 4, 35 at n = 8). The hybrid full adder study's H^2 - 4H + 5 gives 5 and 37.
     - medium
     - The reduction tree is what is counted. The study's figure stays as a listed miss, and the generator is not fitted to it.
     - study:dadda_hybrid_fa_count, with study:dadda_4x4 and study:dadda_8x8
   * - R8
     - The platform's MATCH_CELL_FOOTPRINT lets the resizer swap a vimux mux for a kit mux of the same footprint, so the block may stop using every cell.
     - medium
     - The vimux instances of the block are set dont_touch.
     - vimux:routed
   * - R9
     - On the 0.42 um track grid Metal1 wires are 0.26 um apart, so loosening M1_b anywhere up to 0.26 um leaves the GDS unchanged and the rule fault is missed.
     - high
     - The planted rule fault loosens Cnt_c from 0.07 to 0.05 um, which sets a drawn size.
     - tests/test_rules.py, tests/test_place_route.py::test_cnt_c_patch_changes_gds, and signoff's fault entry that must fail drc
   * - R10
     - Verilog delays rounded from a rebuilt Liberty can move by 1 ps between machines while the Liberty stays within tolerance, so the rebuilt check of verilog/ fails at random.
     - high
     - Specify delays are read from the committed Liberty in lib/.
     - vimux:rebuilt:lib/* and vimux:logic
   * - R11
     - The first-inverter fault widens vimux_mux2_4 by two to three sites, so its LEF fails rebuilt before any Liberty figure is compared.
     - high
     - The fault entry names the Liberty item of rebuilt, and its build redraws, extracts and characterises the cell.
     - library:fault:buffer_first_inverter
   * - R12
     - The narrowest order of vimux_mux2i_1 (one diffusion break, 7 sites) was not routed, so a placer that fixes the narrowest order first fails the cell.
     - high
     - Placement and routing iterate. An unsat core from z3 becomes a cut in the CP-SAT model, up to a fixed number of tries, and the report lists every placement tried.
     - tests/test_place_route.py::test_mux2i_tries
