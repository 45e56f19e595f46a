# HARC

HARC (Hardened Asynchronous Return-to-one Cells) is a radiation-hardened cell library of C-elements and related state-holding cells for quasi-delay-insensitive datapaths on IHP SG13G2. The cells are drawn for the 3.78 um row of sg13g2_stdcell on the 0.48 um CoreSite, use the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos, abut the kit's own cells and are placed and routed by OpenROAD. Every cell is generated from Tcl: a description in `cells/` gives its ports, devices, device columns and next-state function, and the same description drives the schematic netlists, the Magic layout, the LEF, the benches, the characterisation and the Verilog model.

The specification is in `doc/specification.rst` and the design review of the plan in `doc/design_review.rst`.

## Use

| Command | Does |
|---|---|
| `make` | builds every view of every cell under `build/`: netlists, Magic layout with full DRC, GDS, LEF, the extracted netlist, Liberty at three corners and the Verilog model |
| `make test` | builds everything, runs sign-off and then the unit tests, which end with a line `N passed, M failed` |

Both run under a parallel make (`make -j8`, as CI runs them). The routed block's ORFS flow then runs in a make of its own with one job, because ORFS's own targets race under a shared jobserver.

Further targets:

| Target | Does |
|---|---|
| `make benches` | the keeper ratio and retention decks of every cell, `build/benches/*.sp`, from its description; the committed copies in `benches/` are what sign-off runs, and it compares them with these |
| `make lib`, `make verilog` | characterisation in ngspice on the netlist that `signoff extract` writes, and the Verilog model from the typical Liberty |
| `tclsh scripts/compare_lib.tcl OLD.lib NEW.lib` | every delay, slew and energy table of two Liberty files compared point by point: the largest difference of each kind, every point more than 0.5 % (or 1 ps for a time) apart, and the tables and points that only one file holds; exit status 1 if any |
| `make baseline` | the shipped-gate equivalent CELL_BASE of every cell, checked against the cell's function in ngspice and characterised at typ into `build/baseline/`; it runs outside CI |
| `make datasheet` | `doc/datasheets/CELL.md` from the Liberty files, the committed shipped-gate reference and the last sign-off run, at a clean commit (`DATASHEET_OPTIONS=--uncommitted` allows a changed tree and says so in each datasheet) |
| `make dims-check` | every 2-input function generated in DIMS and DIMxS and simulated at gate level with iverilog, the HARC Verilog models and the kit's `sg13g2_stdcell.v`; results in `build/dims/functions.md` |
| `make block` | the demonstration block: the AND gates from the generator, ORFS placement and routing with the HARC LEF, GDS and Liberty, Magic's extraction of the routed GDS and the netlist that the block benches simulate, `build/block/harc_demo.spice` |
| `tclsh scripts/ring_hand.tcl VALUES.csv` | the ring's measured cycle time and energy at typ_1p20V_25C against the hand calculation from the Liberty and the extracted block |
| `make hardening` | the hardening study of CI at typ_1p20V_25C and slow_1p08V_125C: the coarse glitch frontier walked again as a staircase and each committed critical width run one picosecond below and at itself (`build/hardening/glitch.txt`), each committed critical charge of the storage node and its complement run at both ends of its bracket (`build/hardening/charge.txt`), the hardening rules on every layout (`make hardening-rules`, `build/hardening/rules.txt`) and the second simulation of one critical width and one critical height (`make glitch-cross`). A figure that no longer brackets fails, naming the figure and its two runs |
| `make hardening-update` | the critical widths by bisection to 1 ps and the critical charges by a search from the node's extracted capacitance, with the coarse frontier, at typ_1p20V_25C and slow_1p08V_125C, outside CI, copied into the committed reference `views/hardening/glitch.txt` and `charge.txt`; run it at a clean commit after a change to a cell |
| `make hardening-report` | `doc/hardening.md` from the committed reference once `make hardening` has proved it, and the committed shipped-gate reference, at a clean commit |
| `make charge` | the critical charge of every node of every cell at the five corners, `build/hardening/charge_all.txt`; it runs outside CI |
| `make glitch-full`, `make glitch-frontier` | the full glitch grid and the frontier search as shards, outside CI (see Hardening study) |
| `make update-baseline-hardening` | the same glitch and charge benches on the shipped-gate equivalents, outside CI, copied into `views/baseline/glitch.txt` and `charge.txt` |
| `make template` | the template part of `rules/sg13g2_template.tcl`, read again from the kit's LEF and GDS |
| `make update-views` | copies rebuilt LEF, Liberty and Verilog into `views/`, where sign-off compares them with each new build, and the shipped-gate reference into `views/baseline/` |

The Makefile exports `PDK=ihp-sg13g2` for every tool run, because the kit's ngspice start-up file loads its device models through that variable.

## Demonstration block

The block `harc_demo` in `block/` holds a four-stage WCHB ring and a 2-input AND in DIMS and in DIMxS, with every release 0.1 cell in a working place. Its design, ports, testbenches and measured figures are described in the block's own manual (the README of `block/`).

## Generator

`tclsh scripts/dims.tcl NAME TABLE dims|dimxs ?OUTPUT.v?` writes a dual-rail gate for any 2-input function as structural Verilog. The table is four bits written as a Verilog constant, with the bit for a = 1, b = 1 first, so `1000` or `4'h8` is the AND and `4'h6` the XOR. Each minterm is a C2_X1, and the terms of each output rail are merged by a kit OR gate in DIMS and a kit AND gate in DIMxS. A rail that no minterm drives is tied to its spacer level. The ports are `a_t a_f b_t b_f q_t q_f` with the rail values of the specification, section Dual-rail encoding. A bad table, style or name stops the command with a message and writes no file.

## Hardening study

Each cell is held in every vulnerable state of its next-state function and struck in two ways: a trapezoidal glitch on the input that could flip it, and a double-exponential current pulse on its storage node and the complement. The method, the figures and the comparison with the shipped-gate equivalents are in `doc/hardening.md`, and each datasheet carries its cell's rows and a plot of its glitch frontier. The critical widths and charges are searched outside CI by `make hardening-update` and committed under `views/hardening`. CI walks the coarse frontier again and runs every committed figure one step either side at typ_1p20V_25C and slow_1p08V_125C, so a changed cell fails CI until its figures are made again, and it prints the tables. A cell whose least critical width or least critical charge is below its equivalent's is a miss and stays on the pending list.

The full grid (heights VDD/240 to VDD, widths 1 to 200 ps in 1 ps steps) and the frontier search (bisection to 1 ps at each of those heights) are planned as shards under `build/hardening/full` and `build/hardening/frontier`. Each shard folder holds its deck, a copy of the extracted netlist, its run list and, once run, `result.txt`, so it runs anywhere from the repository root with `PDK=ihp-sg13g2` exported and the kit at the same PDK_ROOT. A full-grid shard is one height (200 runs) and a frontier shard 30 heights, each about 40 s on one core. `GLITCH_CELLS` and `GLITCH_CORNERS` narrow a run.

| Command | Runs the shards |
|---|---|
| `make -j8 glitch-full` | plans, runs on one machine and merges |
| `tclsh scripts/glitch_shards.tcl full` | plans only, writing `build/hardening/full/shards.txt` |
| `parallel --jobs 8 -a build/hardening/full/shards.txt tclsh scripts/glitch_shard.tcl` | GNU parallel on one host |
| `parallel --sshloginfile hosts --workdir . --env PDK -a build/hardening/full/shards.txt tclsh scripts/glitch_shard.tcl` | GNU parallel across hosts with a shared file system |
| `sbatch --array=1-N scripts/glitch_array.sh build/hardening/full/shards.txt` | a Slurm job array of the N shards |
| `tclsh scripts/glitch_merge.tcl full` | the merge, `build/hardening/full/merged.txt` |

A list longer than the cluster's largest array is submitted in parts, with the offset as the script's second argument:

```sh
n=$(wc -l < build/hardening/full/shards.txt)
for offset in $(seq 0 1000 $((n - 1))); do
    sbatch --array=1-$(( n - offset < 1000 ? n - offset : 1000 )) scripts/glitch_array.sh build/hardening/full/shards.txt $offset
done
```

A shard with a current result is skipped, so a list can be submitted again after a failure; `-force` or deleting `result.txt` runs it again. The merge builds its table from the shards that have finished and exits with status 1 while any shard is missing or failed, a full-grid row is not monotone in width, or the frontier and the full grid disagree at a height where both ran. Neither GNU parallel nor Slurm is installed on the build machine, so those two commands have not been run here.

## Tools

| Tool | Used for |
|---|---|
| Magic with the kit's tech setup | layout from the kit's device generators, full DRC, GDS and LEF |
| KLayout (Python module) | the pSD band of each cell's GDS |
| netgen | LVS, through the sign-off command |
| ngspice with the kit's OSDI models | every simulation |
| OpenROAD flow scripts, OpenROAD and Yosys | the routed demonstration block |
| OpenSTA (`sta`) | the test that times each cell with its other inputs tied |
| Icarus Verilog (iverilog, vvp) | gate-level simulation of the generated DIMS and DIMxS functions |
| tclsh 8.6 with tcllib | the project's code and tests (tcltest) |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` counts as signed off |

Every tool comes from the machine or from Debian's packages, so no package had to be replaced by a nearer one. `.ci/run` installs the Debian packages it needs, checks that the machine's tools are present and runs `make test` with one job for each core and an empty HOME.

## Sign-off

`signoff run signoff/harc.toml` judges the library. It runs the kit's KLayout DRC on each cell and on abutted cells, LVS against the schematic written from the description, extraction, the LEF against the layout, originality against the kit's cells, the logic of each extracted cell against its Verilog model and Liberty function at a typical and a slow corner, the Liberty in OpenSTA and Yosys, fresh ngspice runs against the Liberty tables, the project's keeper ratio and retention benches as spec rows at every corner and under mismatch, the planted faults, and the committed views against rebuilt ones. The specification part of the configuration, `signoff/harc.limits.toml`, is a locked copy and is never edited here. The routed demonstration block is judged too: it must use every cell as now drawn and pass the kit's DRC and LVS, and its function benches run on the netlist extracted from it. What is not met or not built yet is listed with its reason in `signoff/pending`, which CI prints, and no release is cut while it holds a row.

## HARC cells in an ORFS design

The cells go into an ORFS design on the ihp-sg13g2 platform as extra LEF, GDS and Liberty. The design's `config.mk` adds them next to the kit's own files:

```make
HARC = /path/to/harc
HARC_CELLS = C2_X1 C2N_X1 C2R_X1 C2S_X1 ACP2_X1
export ADDITIONAL_LEFS = $(foreach cell,$(HARC_CELLS),$(HARC)/views/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(HARC_CELLS),$(HARC)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(HARC)/views/lib/typ_1p20V_25C/harc_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(HARC)/views/lib/slow_1p08V_125C/harc_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(HARC)/views/lib/fast_1p32V_m40C/harc_fast_1p32V_m40C.lib
```

On this platform the Liberty must be given through `ADDITIONAL_TYP_LIBS`, `ADDITIONAL_SLOW_LIBS` and `ADDITIONAL_FAST_LIBS`. `ADDITIONAL_LIBS` alone does not reach the flow's Liberty list. The GDS is not committed, so `make views` must have run in the HARC tree first.

The kit's `pdn.tcl` places TopMetal straps at a 75.6 um pitch and needs a core at least 53.6 um wide. A smaller block either grows its die or brings its own grid through `PDN_TCL`, as `block/pdn.tcl` does with Metal1 rails and two TopMetal1 straps per supply.

A C-element netlist is structural, written directly or by `scripts/dims.tcl`, so it enters as a synthesised netlist (`SYNTH_NETLIST_FILES`) and Yosys never restructures it. A buffer or a resized gate on an isochronic fork can break the delay-insensitive assumptions, so the flow must leave the nets alone:

```make
export PRE_FLOORPLAN_TCL = $(HARC)/block/keep.tcl   # supplies, then dont_touch on every net and cell
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export GPL_TIMING_DRIVEN = 0
```

`block/keep.tcl` makes the supply connections before it marks the cells, because `global_connect` skips instances that are marked dont_touch. The design has no clock, so its SDC times the ports against a virtual clock (`block/harc_demo.sdc`). `block/config.mk` is a complete example.
