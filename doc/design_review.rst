Design review
=============

The plan was reviewed before any design work in three independent reviews that had no part in writing it and were given only the requirements and the plan. Each review worked concrete cases through the plan, most of them in small ngspice runs on schematic netlists at the starting sizes, and reported only faults that it could show with a failing case. The plan was fixed for every finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - A 1 ps or 2 ps glitch with 2 ps edges needs a plateau of -1 or 0 ps. The PULSE source of ngspice reads a zero width as the stop time, so the glitch becomes a step. C2_X1 at typ then appears to upset at 2 ps but not at 3 to 43 ps, and the down-to-up ratio collapses to 1.
     - high
     - Glitches are PWL sources with strictly increasing times. Each edge takes the smaller of 2 ps and the width, and the plateau is the width less one edge. The deck writer refuses a negative plateau, and a failed run is reported as failed.
     - Unit test that simulates the 1, 2 and 3 ps sources alone and checks the peak and the half-height width within 0.1 ps. A planted negative plateau must fail, and every full-grid row must be monotone.
     - Covered. ``::harc::glitch::points`` writes the corners of every glitch, and ``tests/glitch.test`` simulates the 1, 2 and 3 ps sources alone, up and down, with the peak within 1 mV and the half-height width within 0.1 ps. The planted fault glitch_fixed_edge (2 ps edges whatever the width) makes the writer refuse a 1 ps glitch. The monotone rows are checked by the full-grid merge, which exits with status 1 on a row that is not, and was run on one band of 24 rows of C2_X1 at typ.
   * - DR2
     - A keeper NMOS of W 0.15 um and L 0.5 um against two series PMOS of 1.12 um gives a ratio of 3.1 at typ, 2.0 at fs_1p08V_m40C and 1.3 for a three-high stack, below the 4x keeper rule.
     - high
     - The keeper NMOS starts at L 1.3 um for two-high and 2.2 um for three-high stacks. A DC ratio bench covers every cell at all five corners, and the cell widths were estimated again.
     - Ratio bench at five corners with a limit of 4. A copy sized for a ratio of 3.9 must fail.
     - Covered. Every release 0.1 cell has a ratio row at all five corners and a mismatch row over 30 samples at fs_1p08V_m40C, from generated one-instance decks. The keeper NMOS is at L 1.6 um in C2_X1 and C2N_X1, 1.7 um in C2R_X1, 2.2 um in C2S_X1 (against a three-high stack of 1.24 um) and 0.8 um in ACP2_X1. keeper_ratio_3v9 (C2_X1 keeper NMOS at L 1.23 um, 3.90 at fs_1p08V_m40C) fails keeper_ratio, and ``tests/benches.test`` compares the C2_X1 bench with a hand estimate at fs_1p08V_m40C.
   * - DR3
     - At the planned counts the hardening benches take about 190 core-minutes (14,400 glitch runs and 3,900 charge runs at 0.6 s each). That is 94 minutes on 2 cores, which breaks the 60-minute CI limit before the rest of the flow is counted.
     - high
     - CI is capped at about 7,000 ngspice runs. The CI benches run at typ and slow only, each worker keeps one batched ngspice process (about 0.3 s a run), and the hardening report reads the sign-off figures instead of simulating them again.
     - Unit test that sums the planned runs of every CI stage and fails above the cap. Every stage logs its run count and core-seconds.
     - Covered by ``tests/budget.test``. Every stage except the unit tests and the command faults is counted from the configuration and the cell descriptions: characterisation from one walk of each cell at each point of the kit's index, the benches from the spec rows with their samples and faults, each run weighted by the size of its deck, and the hardening stage from each cell's next-state function. The unit tests and the command faults are counted from their runs. ``make test`` prints each stage's wall time, and characterisation, the glitch study and the charge study print their runs and core-seconds. The glitch studies and the charge proofs keep one ngspice session for each deck and change the source between runs, so the models load once a deck.
   * - DR4
     - In C2H_X1 the kit's rules and two guard rings leave 1.08 um for Wn plus Wp between the substrate tie and the well tie, while C2_X1's sizes need 1.86 um. No gate can cross a ring edge.
     - high (0.2)
     - Devices folded into two fingers, gate contacts beside the devices, the NWell edge between 1.72 and 1.87 um, the ring sides counted in the cell width, and C2H_X1 characterised on its own.
     - Rules-file test that sums the vertical stack of every description, then sign-off DRC and abutment of C2H_X1.
     - Release 0.2. The layout plan refuses a device wider than its band (``tests/layout.test``), but C2H_X1, its guard rings and the stack sum are not built yet.
   * - DR5
     - With states keyed to the output pin, every glitch on C2N_X1 pushes QN toward the value it already holds, so no run can upset it and the cell is reported immune. ACP2_X1 cannot hold 011, and its 010 is forced by A.
     - medium-high
     - States are keyed by the stored C-element value and derived from each cell's next-state function. The bench checks the output before the glitch and fails the run if it is off its rail.
     - Unit test that every listed glitch flips the next state. A C2N_X1 run at full height and 200 ps must upset, and the pre-glitch check must fail on ACP2_X1 in state 011.
     - Covered. The vulnerable states, their names and their glitch inputs come from ``::harc::describe::vulnerable``, ``label`` and ``glitches``. ``tests/glitch.test`` checks that every listed glitch flips the next state of every cell, that all four C2N_X1 states upset at full height and 200 ps at typ, and that ACP2_X1 held in state 011 fails the pre-glitch check.
   * - DR6
     - Charge pushed at a stack node toward the other rail, against its diffusion, needs about 600 fC at p1 in state 010 and drives the node to -43 V before the cell upsets. Four of eight stack-node cases can never upset, so the bisection has no bracket.
     - medium
     - The sign follows the collecting diffusion, and a node already at the rail its diffusion pushes toward is reported not sensitive. The bisection stops at 100 fC with a "no upset up to the cap" result, and a run fails if any node leaves -0.3 V to VDD + 0.3 V.
     - State 010 at p1 must report not sensitive. X in state 100 must report a charge that direct runs at 0.95 and 1.05 times bracket.
     - Covered. ``tests/charge.test`` reports n1 of C2_X1 in state 010 at typ as not sensitive, and direct runs at 0.95 and 1.05 times the reported charge of X in state 100 hold and upset. A run that leaves the range before the output crosses gives no figure. It caps the search from above, and a search that closes on such runs reports the node as out of range with the charge that held. X of C2N_X1 ends so in every state at typ and slow and is on the pending list.
   * - DR7
     - Fixed heights of 60 mV to 1.2 V exceed VDD at the 1.08 V corners (critical width 18 % low at slow) and stop at 91 % of VDD at fast (critical width 22 % high, on the unsafe side).
     - medium
     - Heights are fractions of the corner's VDD and end exactly at VDD. They are reported in volts and in percent.
     - The deck writer refuses a height above VDD. At each corner one direct full-rail run must match the top row of the grid.
     - Covered. Heights are steps of the corner's VDD with the top step exactly VDD, the writer refuses a height above VDD, and ``tests/glitch.test`` compares a direct full-rail run at 100 ps with the study's record at each of the five corners.
   * - DR8
     - keeper_cut is caught only in state 101 at slow, at 8.9 us of a 10 us hold. With 1 fF more on X the output crosses at 10.04 us and the fault escapes.
     - medium
     - A DC operating point started with ``.nodeset`` in every vulnerable state at five corners, which fails at every corner with the keeper cut, and a 30 us hold at the 125 C corners.
     - keeper_cut planted alone and with 1 fF added on X. Both must fail the retention bench.
     - Covered. Retention decks are generated for every cell and are spec rows at all five corners (DC) and at the two 125 C corners (30 us hold). keeper_cut fails retention_dc at all five corners, and keeper_cut_1ff fails retention_hold at both 125 C corners. In the present C2_X1 layout X drifts by 10 % of VDD in state 101 at slow_1p08V_125C in about 1 us with the keeper cut (``tests/drift.test``, 0.90 times the hand estimate), so the 8.9 us of the failing case no longer applies.
   * - DR9
     - The widths of the coarse grid are 2 to 2.5 times apart. The typ frontier at full height (41, 34, 89 and 84 ps) is reported as 50 and 100 ps, and a source writer that doubles the width still passes a check one grid step either side.
     - medium
     - CI bisects to 1 ps in the full-height row of each state. The cross-check source is written by separate code, and its width is measured from the simulated input.
     - A deliberate-test-bug patch that doubles the applied width must fail the cross-check.
     - Covered. ``make hardening-update`` bisects the full-height row of every state to 1 ps and commits the width, and CI runs each committed width 1 ps below and at itself. ``make glitch-cross`` runs C2_X1 in state 100 at typ one picosecond either side of the committed critical width, and one height step either side of the critical height at 200 ps of the frontier that CI has just walked, from its own source writer, and measures the applied width and peak from the simulated input. The planted fault glitch_width_doubled, planted in the update's source writer, fails it.
   * - DR10
     - Metal1 pins centred on the 0.48 um platform track in cell coordinates are off track in seven rows of eight, because 3.78 um is 7.875 such pitches.
     - low
     - Pins on the 0.42 um pitch of the technology LEF (nine per row and symmetric under the flip), as in the kit's cells. Pin access is judged over every row and column phase and both orientations.
     - ``tests/layout.test`` moves C2_X1 through every row and column phase and both orientations with the access check of ``tests/access.test``, and needs two access points on every signal pin. The routed block repeats the check in the router.
     - Every release 0.1 cell has at least two access points on every signal pin in every phase and orientation: C2_X1 at 10 sites, C2N_X1 at 9, C2R_X1 at 11, C2S_X1 at 14 and ACP2_X1 at 8. The demonstration block, which holds all five cells, routes with no detailed-routing violation (``make block``).
   * - DR11
     - This machine sets PDK=sky130A, so the kit's ``.spiceinit`` loads the wrong OSDI models for every ngspice run of the project.
     - low
     - The Makefile exports PDK=ihp-sg13g2 for every simulation.
     - ``tests/spice.test`` runs a deck with PDK unset and with PDK=nokit and expects both to fail instead of giving numbers.
     - Covered.

The reviews also showed that an upset window of 1 ns misses runs within about 1 ps of the critical width at the slow corner, so the window is 3 ns. This was not counted as a fault.

Second review
-------------

Three further cases were reported against the plan and worked through in the same way. The plan was fixed for each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - SR1
     - The storage-node spacing rule compared only drains of the same diffusion type. With X = 1 and Q = 0 the drains that a strike can disturb are the n+ drains of X and the p+ drains of Q (the reverse for X = 0). One particle track across that pair pushes both nodes toward the flipped state, and the rule never measured it.
     - high
     - The rule measures the shortest Activ distance between any drain region of the storage node and any drain region of its complement, whatever their diffusion types. The 1.0 um limit is kept.
     - Checker unit tests with an opposite-type test layout, one step inside and one step outside the limit.
     - Covered. ``make hardening-rules`` measures every drain pair of the storage node and its complement, n+ and p+ alike. ``tests/hardening_rules.test`` draws test layouts with same-type pairs one grid step inside and outside the limit and an opposite-type pair inside it, which fails. Every release 0.1 cell meets the rule (least 1.170 um, C2R_X1).
   * - SR2
     - Nothing showed that the demonstration block works. A four-stage ring reset with data in stages 1 and 3 and spacers in 2 and 4 deadlocks, because every stage waits for a neighbour that cannot move. A generator that writes the wrong function also passes DRC, LVS and retention, since none of them simulates the block.
     - high
     - Gating benches are added. The routed ring must complete at least four cycles after reset, both AND blocks must return correct data and spacers for all four input pairs, and all 16 generated functions are simulated in both styles.
     - Block benches on the routed netlist and generator benches.
     - Covered. ``make dims-check`` simulates all 16 functions in both styles at gate level, and the ring and AND rows run in sign-off on the netlist extracted from the routed block. The planted faults ring_two_tokens and dimxs_rails_swapped fail those rows.
   * - SR3
     - The return-to-one encoding was not defined. Read with the return-to-zero convention (a rail at 1 carries the value), the rails of a DIMxS AND give a OR b, so the generator, the protocol boundary and the benches could each take a different reading.
     - medium
     - A table of rail values for spacer, false and true in both protocols, used by the generator, the protocol boundary and the benches.
     - The block and generator benches of SR2.
     - Covered. The generator, its gate-level check and the block's AND bench read the rails through one table (``::harc::dims::encode`` and ``decode``), and a test reads real outputs with the other protocol's table and expects every step to fail.

Review of the release 0.1 work items
------------------------------------

After C2_X1 was built, the work items for the other four release 0.1 cells, the generator and routed block, the hardening study and the locked specification were reviewed once more, by reading, by a reviewer who had no part in them. The work items were fixed for each finding before they were started.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - WR1
     - Five cells' characterisation (about 4,000 runs from the 803 of C2_X1), their shipped-gate equivalents (about 1,300 characterisation and 3,400 hardening runs), the coarse glitch grid (about 2,700) and the critical charge (about 720) come to about 12,500 ngspice runs in each CI run, against the cap of 7,000.
     - high
     - The cap stands. The coarse grid finds the frontier by bisection over the ten heights at each width (at most four runs a width). The shipped-gate equivalents are characterised and hardened outside CI, into generated and committed references. The characterisation count is computed from the cells and their arcs.
     - ``tests/budget.test`` with the new counts, and a test that bisection and the whole coarse grid give the same frontier on one cell and state.
     - Covered for the run budget. ``tests/budget.test`` counts characterisation from one walk of each cell at each point of the kit's index (975 runs for the five cells, 3,279 when each case ran on its own), the benches from the spec rows weighted by deck size (663), and the hardening stage from the next-state functions (940: a staircase walk of the coarse frontier and the committed critical width run either side for each glitch, the committed charges of the two storage nodes run at both ends of their brackets, and the 4 direct runs of the second simulation), and adds 489 runs of the unit tests and 228 of the command faults: 3,295 against the cap of 7,000. ``make baseline`` runs outside CI and writes the reference that ``make update-views`` commits under ``views/baseline/``. ``tests/glitch.test`` shows that bisection and the whole coarse grid give the same frontier for C2_X1 in state 100 at typ, and that the staircase and the bisection give the same frontier in all four states. The shipped-gate glitch and charge figures are made by ``make update-baseline-hardening`` and committed in ``views/baseline/``.
   * - WR2
     - The locked row keeper_ratio_mismatch sets ``samples = 30``, which the run counter refused, so ``make test`` failed as soon as the lock was synced.
     - medium
     - A row with samples is counted as its samples times its corners.
     - A counting case and a garbled-samples case in ``tests/budget.test``.
     - Covered. One sample is counted, and zero or 2.5 samples fail.
   * - WR3
     - If RESET_B and SET_B may be released only with the inputs at the spacer, the WCHB ring cannot start, because it starts only through a C2R_X1 whose inputs are both 1 when RESET_B rises.
     - medium
     - Release into a switching state is a characterised arc of C2R_X1 and C2S_X1, in the Liberty and in the Verilog model, and the block names the stage that starts through it.
     - Sign-off's arcs and logic checks on the release arcs, and the ring bench on the routed block.
     - Covered for the cells. The release of C2R_X1 (RESET_B rising with A = B = 1) and of C2S_X1 (SET_B rising with A = B = 0) are characterised arcs in the Liberty and paths in the Verilog model, and sign-off's arcs and logic checks pass on both. The datasheets give the release table of each control. In the demonstration block the ring starts through the release of C2R_X1 in stage 2 (s2_t), and the set cells of stages 1 and 3 switch on the later release of SET_B through the release arc of C2S_X1. The ring row holds at typ_1p20V_25C and slow_1p08V_125C.
   * - WR4
     - A critical-charge bisection between 0 and 100 fC starts at 50 fC, which peaks near 0.8 mA, drives X far below ground and breaks the -0.3 V model-range rule, so no node gets a figure.
     - high
     - The search starts at 0.5 fC and doubles to the first upset, then bisects. The range rule applies until the output crosses VDD/2.
     - The 0.95 and 1.05 times cross-check on X in state 100.
     - Covered. The search starts at 0.5 fC, doubles and bisects to within 2 % of the bracket's lower end, at most 14 runs a node as the run budget counts. ``tests/charge.test`` holds the 0.95 and 1.05 times cross-check on X of C2_X1 in state 100 at typ.
   * - WR5
     - acp2_inputs_swapped written as a swap of A and B throughout the description also changes the next-state line, so Liberty, Verilog and layout agree and the logic check passes. A build that characterises again stops with an error, which counts as no catch.
     - medium
     - Fault patches change device lines only, and their build remakes only the netlists, the layout views and the extraction.
     - The [[fault]] entries acp2_inputs_swapped and c2s_reset_inverted, each caught by the logic check.
     - Covered. acp2_inputs_swapped and c2s_reset_inverted change device lines only, their builds remake the netlists, layout views and extraction of that one cell, and sign-off's logic check catches both. The layouts take the nets that the patches move from the device lines. c2s_reset_inverted moves the gates of the set devices from S to SET_B, so the set acts while SET_B is high and a set with A = B = 0 leaves Q at 0. Moving the drain of the set NMOS to Q instead did not fit the placement without a wider cell.

Review of the release 0.2 plan
------------------------------

The plan for release 0.2 (the six cells, the extensions of the description language, the second glitch criterion, the DIMxS comparison, the second block and the run budget) was reviewed once, by reading and with two short timing runs, by a reviewer who had no part in it. The plan was fixed for each finding before the work started.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - The plan's own stage figures come to 7,060 runs against the cap of 7,000, the DIMxS comparison needs about 1,470 runs instead of 260, and a deck the size of a block runs about 13 times as long as one cell with its load.
     - high
     - A run of a deck larger than one cell with its load counts as its transistor count over 16. Characterisation takes one transient at each table point. The critical widths, critical charges and DIMxS tables are computed outside CI and committed, and CI runs each committed figure one step either side, and only the least DIMxS figure of each style, corner and criterion.
     - ``tests/budget.test`` with the weighting and the eleven-cell projection, and a CI run that fails when a committed figure no longer brackets.
     - Covered, apart from the DIMxS comparison, which is not built yet. One walk at each table point gives 65 runs a cell and corner, 975 for the five cells at three corners (3,279 before). The critical widths and charges are searched by ``make hardening-update`` and committed in ``views/hardening``. CI walks each coarse frontier again as a staircase, at most 16 runs against 28 for the bisection over heights, and runs each committed figure either side. The staircase frontiers and the critical widths of ``make hardening-update`` at aede00f equal the bisected frontiers and widths of ``make hardening`` at f37fae9 in all 44 studies of the five cells at typ and slow, compared line by line. In CI at 6a2cc24 on eight cores the hardening stage took 525 glitch runs and 129 charge runs in 164 and 104 core-seconds, where ``make hardening`` at f37fae9, with the searches in CI, took 1,553 and 812 runs in 322 and 207 core-seconds. A charge proof opens a session for its two runs, so its core-seconds fell less than its runs. Bench decks are weighted by their transistor count over 16 where they are larger than one cell with its load: the ring and AND decks of the block hold 221 transistors and weigh 14. ``tests/budget.test`` prints each cell's runs by stage and projects the six release 0.2 cells from planned descriptions and a planned second configuration: 6,811 runs for eleven cells. A wider keeper pull-up in C2_X1 (the planted fault keeper_wide_hardening) fails the check of the committed charges, naming each figure and its two runs.
   * - V2
     - C3_X1 joining the AND completions and the ring's acknowledge never falls, because the AND bench holds the ring in reset. MUTEX2_X1 fed by two completions of one channel either withdraws a losing request without a grant or deadlocks.
     - high
     - C3_X1 joins three completions that all wait on its output. MUTEX2_X1 gets its own request and grant ports and a bench with two independent four-phase clients.
     - The function benches of the second block, with one grant per request and never two.
     - Open. The second block is not built yet.
   * - V3
     - The spacing rule measured drains of the same diffusion type only, so an n+ drain of X beside a p+ drain of Q in the next column, about 0.73 um away, would pass.
     - medium
     - Drains of either diffusion type are measured.
     - The checker's test layouts with an opposite-type pair inside the limit.
     - Covered, as SR1.
   * - V4
     - With every cell in one block routed before characterisation, a release 0.2 cell that does not close stops the first stage, and the arcs of the release 0.1 cells never run.
     - medium
     - Two sign-off configurations, the release 0.1 cells and their block first, the release 0.2 cells and a second block after.
     - CI runs the two in that order, and the second only after the first has passed.
     - Open. ``signoff/harc_02.toml`` and the second block are not built yet.
   * - V5
     - With no storage node declared, the latch outputs of MUTEX2_X1 escape the charge study and the spacing check, though a strike on the low latch output moves the grant while the first client still holds it.
     - medium
     - The two latch outputs are the storage pair, with the vulnerable states both requests high and G1 granted, and both high and G2 granted.
     - The rows of MUTEX2_X1 in the hardening report and the checker.
     - Open. MUTEX2_X1 is not built yet.

Review of the release 0.1 landing
---------------------------------

The findings of the review of the landed release 0.1, with the fix that the plan took for each, are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - Every release 0.1 cell is softer than its shipped-gate equivalent. X of C2_X1 holds to 6.4 fC against 22 fC, because its keeper is weak by rule, and a guard ring around the same Martin core would not change that.
     - high
     - C2H_X1 gets a static core with full-strength hold devices and a storage capacitor, which a schematic study put at 27.5 fC with a glitch width equal to the shipped gates'.
     - The variants report and the hardening comparison of C2H_X1.
     - Open. C2H_X1 is not built yet, and the misses of the release 0.1 cells are on the pending list.
   * - L2
     - A C-element output that pulses past VDD/2 and recovers counts as held, though in a QDI circuit the next stage has already taken the transition.
     - medium
     - Every glitch run is also judged as an output error at any crossing of VDD/2, and the shipped-gate comparison uses both criteria.
     - Test cases of a waveform that crosses and recovers and of one that crosses and stays.
     - Open. Glitch runs are judged as latched upsets only.
   * - L3
     - The charge range rule is judged only until the output crosses VDD/2, so a strike on Q itself is never judged after the crossing, and Q of C2_X1 is reported at 94.4 fC from runs that take it more than 0.3 V past its rail.
     - medium
     - The range is judged on every node, the struck one included, over the whole run.
     - The case of a strike on Q of C2_X1 at typ.
     - Open. The range is still judged until the output crosses.
   * - L4
     - ``make -j8`` on a clean clone fails since the block was added, because ORFS inherits the jobserver and its own targets race.
     - medium
     - The block's flow runs in a make of its own with one job, and CI builds with a parallel make.
     - CI and a clean-clone ``make -j8``.
     - Covered. The Makefile calls ORFS through ``make -j1`` with MAKEFLAGS removed, and ``.ci/run`` runs ``make test`` with one job for each core. ``make -j8`` passed on a clean clone, and so did ``.ci/run`` on eight cores and on two.
   * - L5
     - Critical glitch width and delay are one physical time for a cell with single-wire inputs (delay less width stayed at 100 to 138 ps over eight circuits), so a cell faster than the shipped gates cannot reject wider glitches.
     - low
     - Each cell's critical width is reported beside its delay, with their ratio, and the reports say so.
     - The hardening report's table.
     - Open. The report does not yet give the delay beside the critical width.
   * - L6
     - ACP2_X1's A-fall arc had no condition, so OpenSTA disabled it with B tied to 1.
     - low
     - Such an arc has a group for each state, with its own tables.
     - The OpenSTA test with inputs tied.
     - Covered.
