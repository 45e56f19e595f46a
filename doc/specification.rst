HARC specification
==================

HARC (Hardened Asynchronous Return-to-one Cells) is a library of radiation-hardened C-elements for quasi-delay-insensitive datapaths in IHP SG13G2. The cells use the 1.2 V thin-oxide devices (sg13_lv_nmos and sg13_lv_pmos), are drawn for the 3.78 um row of sg13g2_stdcell and abut the kit's cells on both sides. The technical basis is the C-element study in *Hardening QDI Circuits against Transient Faults Using Delay-Insensitive Maxterm Synthesis*, sections 3 and 4. Its figures were measured on another process and are not used as limits.

Cells
-----

In the table, Q is the stored value and Q+ the next one.

.. list-table::
   :header-rows: 1
   :widths: 12 45 43

   * - Cell
     - Function
     - Topology
   * - C2_X1
     - Q+ = (A & B) | (Q & (A | B))
     - Martin, with a weak-feedback keeper
   * - C2N_X1
     - QN = not Q, with Q as in C2_X1
     - Martin stack driving QN, keeper loop inside
   * - C2R_X1
     - as C2_X1, and Q = 0 while RESET_B is low
     - Martin with series and parallel reset devices
   * - C2S_X1
     - as C2_X1, and Q = 1 while SET_B is low
     - Martin with set devices and an input inverter on SET_B
   * - ACP2_X1
     - Q+ = A & (B | Q)
     - asymmetric Martin, B only in the pull-down stack

ACP2_X1 rises only when A and B are both 1 and falls as soon as A falls, so B gates only the rising edge. Release 0.2 adds C2_X2, C3_X1, C2SU_X1, C2VB_X1, MUTEX2_X1 and the guard-ringed C2H_X1.

Ports
-----

Port names follow sg13g2_stdcell. Every cell has the same supply names and its signal pins on Metal1, so a block can mix the cells freely.

.. list-table::
   :header-rows: 1
   :widths: 12 12 46 30

   * - Port
     - Direction
     - Function
     - Cells
   * - A, B
     - input
     - data inputs
     - every cell
   * - C
     - input
     - third data input
     - C3_X1 (0.2)
   * - Q
     - output
     - C-element output
     - C2_X1, C2R_X1, C2S_X1, ACP2_X1
   * - QN
     - output
     - inverted C-element output
     - C2N_X1
   * - RESET_B
     - input
     - active low, forces Q = 0
     - C2R_X1
   * - SET_B
     - input
     - active low, forces Q = 1
     - C2S_X1
   * - VDD, VSS
     - supply
     - 1.2 V supply and ground
     - every cell

MUTEX2_X1 (0.2) has requests R1 and R2 and grants G1 and G2. RESET_B and SET_B are both active low, so one reset net can serve a whole block.

Signal pins lie on the 0.42 um Metal1 pitch of the technology LEF, as the kit's pins do. Every signal pin must cover at least two access points in every row phase, in both orientations and in all seven column phases of the Metal2 router tracks against the 0.48 um site.

Timing arcs
-----------

Every arc runs from one input to the output, and each carries the condition on the other inputs under which it occurs. Where several states of the other inputs allow an arc, its table is that of the slowest. An arc that occurs in every state of the other inputs is written once for each state, with that state's own tables, because OpenSTA disables an arc of a statetable cell that has no condition whenever an input is held constant. The arcs of C2_X1 and ACP2_X1 are positive unate, and those of C2N_X1 are negative unate.

ACP2_X1 has arcs from A for both edges of Q and from B for the rising edge only, because B falling never moves Q. A falling moves Q at either level of B, so that arc has one group with B at 1 and one with B at 0. Its Verilog model gives the B path as an edge-sensitive path on the rising edge of B.

RESET_B and SET_B are active low and override A and B. RESET_B falling is a clear arc (Q falls) and SET_B falling a preset arc (Q rises). Either control may be released in any input state. The release of C2R_X1 with A = B = 1 and the release of C2S_X1 with A = B = 0 move Q, and both are characterised arcs, because a WCHB ring starts through exactly this transition when its reset is released. The Liberty describes each cell with a statetable that includes the control, and the Verilog model carries the same arcs.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - A B
     - C2R_X1, RESET_B rises
     - C2S_X1, SET_B rises
   * - 0 0
     - Q stays 0
     - Q falls (arc SET_B to Q, condition !A&!B)
   * - 0 1
     - Q stays 0
     - Q stays 1
   * - 1 0
     - Q stays 0
     - Q stays 1
   * - 1 1
     - Q rises (arc RESET_B to Q, condition A&B)
     - Q stays 1

Each cell is characterised at the three Liberty corners on the netlist that ``signoff extract`` writes, with the kit's index of input slew and output load (7 by 7) and its thresholds. At each index point one transient walks the cell through every arc. For each input pin the walk takes the pin up and down at every state of the other inputs in which it moves the output, with the moves that set up each state, and a shortest route of single-input moves joins one pin's part to the next. For C2_X1 the walk is B rises, A rises (Q rises), B falls, A falls (Q falls), A rises, B rises (Q rises), A falls, B falls (Q falls). Every input moves at the slew of the point, and the table of an arc is that of its slowest state at each point. Midpoints are simulated in the last interval of the slews and the first interval of the loads, the only intervals where C2_X1 bent at any corner. Where the straight line between two index points misses a midpoint by more than half of 5 % (or of 2 ps, where that is more), the midpoint is added to the index of that arc.

Row template
------------

The template values are read from the kit's cells (sg13g2_inv_1 and sg13g2_tiehi) by ``scripts/read_template.tcl``, which writes them into ``rules/sg13g2_template.tcl`` in the namespace ``::harc::rules``. Every cell carries its own substrate and well ties, as the kit's cells do, so no tap cell is needed.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Item
     - Value
     - Rules variable
   * - Row height
     - 3.78 um
     - ``row_height``
   * - Site
     - CoreSite, 0.48 um wide, symmetry Y, cells X Y
     - ``site_name``, ``site_width``
   * - Supply rails
     - Metal1, 0.44 um wide, centred on y = 0 (VSS) and y = 3.78 (VDD), full cell width
     - ``rail_layer``, ``rail_width``
   * - Substrate tie
     - Activ y = -0.15 to 0.15 under pSD y = -0.18 to 0.18
     - ``subtie_activ_y``, ``subtie_psd_y``
   * - Well tie
     - Activ y = 3.63 to 3.93 inside NWell
     - ``welltie_activ_y``
   * - Tie contacts
     - 0.16 um square, centred at x = 0.24 um and then every 0.48 um
     - ``tie_contact_size``, ``tie_contact_offset``, ``tie_contact_pitch``
   * - NWell
     - y = 1.75 to 4.17, extending 0.24 um past each cell edge
     - ``nwell_y``, ``nwell_overhang``
   * - pSD over the PMOS
     - y = 1.76 to 3.60, extending 0.07 um past each cell edge
     - ``psd_y``, ``psd_overhang``
   * - Technology LEF pitch
     - Metal1 0.42 um horizontal, Metal2 0.48 um vertical
     - ``m1_pitch``, ``m2_pitch``
   * - Router tracks
     - Metal1 0.48 um, Metal2 0.42 um, both from offset 0
     - ``m1_track_pitch``, ``m2_track_pitch``

Hardening rules
---------------

The rules file also holds the library's own hardening rules. ``scripts/check_hardening.tcl`` measures them on each layout and reports the measured value beside the limit. The nets of the storage node and its complement are taken from the cell description, and the geometry from the layout alone.

.. list-table::
   :header-rows: 1
   :widths: 22 14 44 20

   * - Rule
     - Limit
     - Measured as
     - Rules variable
   * - storage_node_spacing
     - at least 1.0 um
     - shortest Activ edge-to-edge distance between any drain region of the storage node and any drain region of its complement, of either diffusion type
     - ``storage_node_spacing_min``
   * - guard_ring_width
     - at least 0.30 um
     - narrowest Activ width of a tap ring
     - ``guard_ring_width_min``
   * - guard_ring_spacing
     - at most 0.60 um
     - largest gap between a ring and the Activ of the devices it encloses
     - ``guard_ring_spacing_max``

In a Martin cell X is the storage node and Q its complement. In C2N_X1 the storage node is QN, and the complement is the internal node that drives the keeper. The spacing covers pairs of opposite type because those are the pairs a strike can disturb together. With X = 1 and Q = 0, one track across an n+ drain of X and a p+ drain of Q pulls X down and Q up, both toward the flipped state.

A cell without a guard ring reports the two ring rules as not applicable, with that reason. The hardening study can tighten these limits but never relax them.

Keeper rule
-----------

In every cell, the on-current of each stack must be at least four times the opposing current of the keeper at every corner of the corner table. The reset and set devices count as stacks. Both sides of every cell are measured by a DC ratio bench (spec row ``keeper_ratio`` for C2_X1 and ``keeper_ratio_CELL`` for the others). The skewed sf and fs corners are included because the ratio is lost first at a skewed corner.

The ratio must also hold in every one of 30 mismatch samples at fs_1p08V_m40C, the corner where it is least (rows ``keeper_ratio_mismatch`` and ``keeper_ratio_mismatch_CELL``). Because every instance has its own mismatch, each ratio is taken from one instance: the storage node is held at VDD/2 and its complement at the rail that turns the opposing keeper device on, a first operating point is taken with the inputs at a vector that forces the output, and a second at a holding vector, where the source on the storage node carries the keeper current alone.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 24 18 10 16 32

   * - Corner
     - Models
     - VDD
     - Temperature
     - Used for
   * - typ_1p20V_25C
     - mos_tt
     - 1.20 V
     - 25 C
     - Liberty and benches
   * - slow_1p08V_125C
     - mos_ss
     - 1.08 V
     - 125 C
     - Liberty and benches
   * - fast_1p32V_m40C
     - mos_ff
     - 1.32 V
     - -40 C
     - Liberty and benches
   * - sf_1p08V_125C
     - mos_sf
     - 1.08 V
     - 125 C
     - benches only
   * - fs_1p08V_m40C
     - mos_fs
     - 1.08 V
     - -40 C
     - benches only

Every simulation runs with PDK=ihp-sg13g2 in its environment, because the kit's ``.spiceinit`` selects its OSDI models through that variable.

Dual-rail encoding
------------------

A 1-of-2 channel ``a`` has the rails ``a_t`` and ``a_f``. The rail named for the value carries the event. In return-to-zero (DIMS) it rises, and in return-to-one (DIMxS) it falls, so true in return-to-one is ``a_t = 0``.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Protocol
     - Spacer
     - False
     - True
   * - return-to-zero (DIMS)
     - a_t = 0, a_f = 0
     - a_t = 0, a_f = 1
     - a_t = 1, a_f = 0
   * - return-to-one (DIMxS)
     - a_t = 1, a_f = 1
     - a_t = 1, a_f = 0
     - a_t = 0, a_f = 1

A channel crosses between the protocols through one inverter on each rail, and the rail names are kept (see the reference paper, section 2). The generator, the protocol boundary and every bench use this table. Note that the return-to-zero reading applied to return-to-one rails turns a DIMxS AND into an OR.

For a 2-input AND the rails are as follows, where C is a 2-input C-element. Each C-element term waits for data on both channels, so the output never leaves the spacer before both inputs are valid.

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - Style
     - q_t
     - q_f
   * - DIMS
     - C(a_t, b_t)
     - C(a_f, b_f) | C(a_f, b_t) | C(a_t, b_f)
   * - DIMxS
     - C(a_t, b_t)
     - C(a_f, b_f) & C(a_f, b_t) & C(a_t, b_f)

Once both channels hold data the DIMS rails settle to q_t = a_t & b_t and q_f = a_f | b_f. The DIMxS rails settle to q_t = a_t | b_t and q_f = a_f & b_f, so q_t falls only when both a_t and b_t have fallen, and q_f falls when a_f or b_f has fallen. Read through the table, both give q = a & b for all four input pairs, and every DIMxS signal is the inverse of the matching DIMS signal.

Demonstration block
-------------------

The demonstration block holds a 2-input AND in both styles and a four-stage weak-conditioned half-buffer (WCHB) ring, placed and routed with the kit's cells. Its benches gate CI and run on the netlist extracted from the routed block.

Reset must leave data in exactly one ring stage and spacers in the other three. A four-stage WCHB ring has room for only one token, so a reset with data in stages 1 and 3 and spacers in 2 and 4 leaves every stage waiting for a neighbour and deadlocks.

After reset is released, the routed ring must complete at least four cycles, so the token returns to its first stage four times. Each AND block must return the correct data for all four input pairs and a spacer after its inputs return to spacers. The spec rows ``ring_cycles``, ``dims_pairs`` and ``dimxs_pairs`` judge these at typ_1p20V_25C and slow_1p08V_125C on the netlist extracted from the routed block. The ring's cycle time and energy per cycle are reported at both corners as stretch rows and gate nothing.

The generator is checked apart from the block. All 16 functions of two inputs are generated and simulated in both styles, and each must give the correct data and a spacer for all four input pairs.

Hardening study
---------------

Every cell is held in each vulnerable state of its next-state function, a state in which neither stack drives and the keeper alone holds the stored value. States are named by the inputs and the stored C-element value (100 is A = 1, B = 0, 0 stored), and for C2N_X1 the stored value is the complement of QN. The output carries four sg13g2_inv_1. A run upsets the cell when the output is past VDD/2 and still there 3 ns after the disturbance ends, and the output must be within 10 % of its rail before it, or the run fails.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - critical width
     - least upsetting width at half height of a glitch at full height (VDD) on an input whose flip would change the stored value, to 1 ps between 1 and 200 ps; each edge takes the smaller of 2 ps and the width
   * - critical height
     - least upsetting height of the coarse grid (steps of VDD/10, widths 2, 5, 10, 20, 50, 100 and 200 ps)
   * - width ratio
     - critical width of the worse down glitch over that of the worse up glitch
   * - critical charge
     - least charge of a double-exponential current pulse (5 ps rise and 50 ps fall time constants) on a node that upsets the cell, from the node's extracted capacitance times VDD/2 doubled or halved to the first bracket and then bisected to 2 % of the bracket, between 0.5 fC and 100 fC

A pulse is signed by the diffusion that collects it. A strike on n+ pulls its node down and one on p+ pulls it up, and the storage node and its complement are pushed away from their present value. A node that already sits at the rail its diffusion pushes toward is not sensitive. The device models hold from -0.3 V to VDD + 0.3 V, so a run in which a node leaves that range before the output crosses VDD/2 gives no figure. Such a run bounds the search from above, and a node whose search ends on one is reported as out of range, with the greatest charge that held.

The critical widths and charges are searched outside CI by ``make hardening-update`` at typ_1p20V_25C and slow_1p08V_125C and committed with the coarse frontiers as a generated reference under ``views/hardening``. The coarse frontier is monotone in height and in width, so it is found by a staircase walk that starts at full height and the narrowest width, goes one width wider after a run that holds and one step lower after an upset, and takes at most 16 runs. CI walks every frontier again and runs every committed figure again. A critical width must hold 1 ps below and upset at itself, and a critical charge must hold at the lower end of its bracket and upset at the upper end. A frontier that differs or a figure that no longer brackets fails CI, naming the figure and its runs, until ``make hardening-update`` is run again. No limit applies to the figures themselves. A cell whose least critical width at full height, or least critical charge of its storage node and complement, is below that of its shipped-gate equivalent at the same corner is a miss, as is a storage node out of range, and each miss stays in ``signoff/pending`` with both figures.

Status
------

The five cells of release 0.1 exist, each with its description, schematic netlists, layout, LEF, Liberty at three corners, Verilog model and datasheet. Every cell passes sign-off's drawn checks, its logic, Liberty and arc checks, and its keeper ratio and retention rows, and the planted faults keeper_ratio_3v9, keeper_cut (alone and with 1 fF on X), acp2_inputs_swapped and c2s_reset_inverted are caught. The generator passes its gate-level check for all 16 functions in both styles, and the planted generator faults dims_minterm_and and dims_minterm_b_only are caught. The demonstration block is placed and routed with all five cells, passes sign-off's routed check, and its ring and AND rows hold on the extracted block at typ_1p20V_25C and slow_1p08V_125C. The planted block faults ring_two_tokens and dimxs_rails_swapped are caught. Every cell meets the storage-node spacing rule. The committed critical widths and charges of every cell are run again either side in CI, the coarse frontier is walked again, and the full grid and frontier run through make targets. The planted faults glitch_width_doubled, glitch_fixed_edge and keeper_wide_hardening (a wider keeper pull-up in C2_X1, whose committed charges then no longer bracket) are caught. C2_X1, C2R_X1, C2S_X1 and ACP2_X1 have a smaller least critical width and a smaller least critical charge than their shipped-gate equivalents at typ_1p20V_25C and slow_1p08V_125C. C2N_X1 meets its equivalent's critical width. Its least critical charge at typ_1p20V_25C is 17.3 fC against the equivalent's 17.5 fC, a difference inside the 2 % resolution of both searches, and its X leaves the models' range before QN upsets, so X has no critical charge. Each of these misses is listed in ``signoff/pending``.
