# HARC

HARC (Hardened Asynchronous Return-to-one Cells) is a radiation-hardened cell library of C-elements and related state-holding cells for quasi-delay-insensitive datapaths on IHP SG13G2. The cells are drawn for the 3.78 um row of sg13g2_stdcell on the 0.48 um CoreSite, use the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos, abut the kit's own cells and are placed and routed by OpenROAD. Every cell is generated from Tcl: a description in `cells/` gives its ports, devices, device columns and next-state function, and the same description drives the schematic netlists, the Magic layout, the LEF, the benches, the characterisation and the Verilog model.

The specification is in `doc/specification.rst` and the design review of the plan in `doc/design_review.rst`.

## Use

| Command | Does |
|---|---|
| `make` | builds every view of every cell under `build/`: netlists, Magic layout with full DRC, GDS, LEF, the extracted netlist, Liberty at three corners and the Verilog model |
| `make test` | builds everything, runs sign-off and then the unit tests, which end with a line `N passed, M failed` |

Further targets:

| Target | Does |
|---|---|
| `make benches` | the keeper ratio and retention decks of every cell, `build/benches/*.sp`, from its description; the committed copies in `benches/` are what sign-off runs, and it compares them with these |
| `make lib`, `make verilog` | characterisation in ngspice on the netlist that `signoff extract` writes, and the Verilog model from the typical Liberty |
| `make baseline` | the shipped-gate equivalent CELL_BASE of every cell, checked against the cell's function in ngspice and characterised at typ into `build/baseline/`; it runs outside CI |
| `make datasheet` | `doc/datasheets/CELL.md` from the Liberty files, the committed shipped-gate reference and the last sign-off run, at a clean commit (`DATASHEET_OPTIONS=--uncommitted` allows a changed tree and says so in each datasheet) |
| `make template` | the template part of `rules/sg13g2_template.tcl`, read again from the kit's LEF and GDS |
| `make update-views` | copies rebuilt LEF, Liberty and Verilog into `views/`, where sign-off compares them with each new build, and the shipped-gate reference into `views/baseline/` |

The Makefile exports `PDK=ihp-sg13g2` for every tool run, because the kit's ngspice start-up file loads its device models through that variable.

## Tools

| Tool | Used for |
|---|---|
| Magic with the kit's tech setup | layout from the kit's device generators, full DRC, GDS and LEF |
| KLayout (Python module) | the pSD band of each cell's GDS |
| netgen | LVS, through the sign-off command |
| ngspice with the kit's OSDI models | every simulation |
| OpenROAD flow scripts | the routed demonstration block (not built yet) |
| tclsh 8.6 with tcllib | the project's code and tests (tcltest) |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` counts as signed off |

Every tool comes from the machine or from Debian's packages, so no package had to be replaced by a nearer one. `.ci/run` installs the Debian packages it needs, checks that the machine's tools are present and runs `make test` with an empty HOME.

## Sign-off

`signoff run signoff/harc.toml` judges the library. It runs the kit's KLayout DRC on each cell and on abutted cells, LVS against the schematic written from the description, extraction, the LEF against the layout, originality against the kit's cells, the logic of each extracted cell against its Verilog model and Liberty function at a typical and a slow corner, the Liberty in OpenSTA and Yosys, fresh ngspice runs against the Liberty tables, the project's keeper ratio and retention benches as spec rows at every corner and under mismatch, the planted faults, and the committed views against rebuilt ones. The specification part of the configuration, `signoff/harc.limits.toml`, is a locked copy and is never edited here. The routed block is not built yet. What is not met or not built yet is listed with its reason in `signoff/pending`, which CI prints, and no release is cut while it holds a row.
