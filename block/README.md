# Demonstration block

The block harc_demo is placed and routed by ORFS with every HARC row cell. It holds a four-stage weak-conditioned half-buffer (WCHB) ring of one dual-rail bit and a 2-input AND gate that is built twice from the same inputs, once in DIMS and once in DIMxS. The AND gates come from the generator (`scripts/dims.tcl`), while the ring (`wchb_ring.v`) and the top (`harc_demo.v`) are written directly as structural Verilog. `make block` routes the block, extracts it with Magic and writes `build/block/harc_demo.spice`, in which every cell is called by its own port order.

## Ports

The extracted subcircuit has its ports in the order of this table.

| Port | Direction | Function |
|---|---|---|
| RESET_B | input | Clears the C2R_X1 cells of the ring, active low. It is released first. |
| SET_B | input | Sets the C2S_X1 cells of the ring, active low. It is released after RESET_B. |
| run | input | Lets stage 1 take new data while high. It must be high during reset. |
| ring_t, ring_f | output | Rails of stage 1 (return-to-zero). ring_t rises once each time the token returns to stage 1. |
| a_t, a_f, b_t, b_f | input | Return-to-zero rails of the AND inputs a and b. |
| dims_q_t, dims_q_f | output | DIMS AND output, return-to-zero. |
| dimxs_q_t, dimxs_q_f | output | DIMxS AND output, return-to-one. |
| ack_n | output | Inverted acknowledge of both AND gates: 1 when both outputs hold spacers, 0 when both hold data. |
| VDD, VSS | supply | Added by the extraction after the signal ports. |

Rails follow the specification, section Dual-rail encoding: in return-to-zero the spacer is 00, false 01 and true 10, and in return-to-one the spacer is 11, false 10 and true 01, written as t then f.

## Ring

Each stage is a pair of C-elements, one per rail. Its enable is the completion of the stage after it, so a stage takes data only while the next stage holds a spacer and takes a spacer only while the next stage holds data.

| Stage | Protocol | t rail | f rail | Enable | After reset |
|---|---|---|---|---|---|
| 1 | return-to-zero | C2S_X1 s1_t | C2R_X1 s1_f | en1 = ACP2_X1 (NOR of stage 2, run) | true (10) |
| 2 | return-to-zero | C2R_X1 s2_t | C2R_X1 s2_f | en2 = AND of stage 3 | spacer (00) |
| 3 | return-to-one | C2S_X1 s3_t | C2S_X1 s3_f | en3 = OR of stage 4 | spacer (11) |
| 4 | reads return-to-one, drives return-to-zero | C2N_X1 s4_t | C2N_X1 s4_f | en4 = OR of stage 1 | spacer (00) |

The enable of stage 1 passes through ACP2_X1. A rising enable waits for run = 1 and a falling one always passes, so with run = 0 stage 1 takes no new data but still returns to its spacer. The rails of stage 2 cross into return-to-one through one inverter each (cross_t, cross_f), and the inverting C2N_X1 cells of stage 4 cross back. Stage 4 has no reset of its own. With both of its inputs at 1 after reset, it settles to its spacer.

The ring starts on the release of RESET_B. The inputs of s2_t (ring_t = 1 and en2 = 1) already agree on 1, so s2_t switches on the release arc of C2R_X1 and the token moves into stage 2 and on towards stage 3, where SET_B still holds s3_t. When SET_B is released, s1_t and s3_t, whose inputs already agree on 0, switch on the release arc of C2S_X1, and the ring runs freely from then on.

## AND gates

Both gates take the same return-to-zero inputs. The DIMS gate reads them directly. The DIMxS gate reads them through one inverter per rail (cross_a_t, cross_a_f, cross_b_t, cross_b_f), so it works in return-to-one. The completion of the DIMS output is the OR of its rails and that of the DIMxS output the NAND of its rails. A C2N_X1 (ack_join) joins the two into ack_n, so ack_n falls only when both outputs hold data and rises only when both hold spacers. Note that ack_n does not depend on which rail of either output carries the data.

## Layout

The die is 40.32 by 41.58 um and the core 26.88 by 26.46 um, 7 rows of 56 sites. ORFS places the cells at a density of 0.70, which leaves 454 um² of cells at 64 % utilisation, and routes them with no violation. No net of the block is buffered, resized or repaired, and every net and instance is kept as written (`keep.tcl`), because a buffer on an isochronic fork would break the delay-insensitive assumptions.

The power grid comes from `pdn.tcl`, because the kit's grid needs a core at least 53.6 um wide for its TopMetal1 straps. VDD and VSS run as Metal1 rails of 0.44 um along every row. Two TopMetal1 straps per supply, 1.8 um wide at a pitch of 13.44 um from an offset of 3.36 um, extend to the die edge as the supply pins and connect down to the Metal1 rails.

## Testbenches

Both decks include the extracted block, and sign-off supplies the models and the extracted netlists of every cell the block calls. They run at typ_1p20V_25C, which gives the nominal figures that the hand check compares, and at slow_1p08V_125C, which gives the longest cycle and handshake against the fixed windows of the decks.

| Bench | Deck | Figure | Row | Limit |
|---|---|---|---|---|
| ring | `ring.sp` | cycles | ring_cycles | at least 4 |
| ring | `ring.sp` | cycle_ns | ring_cycle_time | stretch |
| ring | `ring.sp` | energy_fj | ring_energy | stretch |
| and | `and.sp` | dims_pairs | dims_pairs | at least 4 |
| and | `and.sp` | dimxs_pairs | dimxs_pairs | at least 4 |

The ring bench releases RESET_B at 1 ns and SET_B at 2 ns, with run high and the AND inputs low. A loop in the deck's control section counts every rise of ring_t through VDD/2 in the 14 ns after SET_B is released, so a ring that stops prints a low count rather than nothing. The cycle time is the mean period from the second rise to the last, which leaves the start out. The energy per cycle is the charge drawn from VDD over those whole cycles times VDD. It includes the ring with its wiring, the idle AND gates and the leakage of the whole block, and leaves out the sources of RESET_B, SET_B, run and the AND inputs.

The and bench holds the ring in reset and drives a and b from a digital four-phase environment built from XSPICE models. Its request follows ack_n, so data is applied only while ack_n = 1 and both inputs return to the spacer once ack_n falls. A ripple counter clocked by the fall of ack_n steps through the pairs 00, 01, 10 and 11, and stops the request after the fourth handshake. At each fall of ack_n the deck decodes the inputs and both outputs, each output by its own rail table, and at the following rise it checks both spacers. A pair counts for a style when the inputs carried that pair, the output gave a AND b, and then the spacer. The deck also prints the number of handshakes completed and the time at which the fourth one ended.

## Results

| Figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| cycles (after release, in 14 ns) | 13 | 8 |
| cycle time | 1.093 ns | 1.738 ns |
| energy per cycle | 281.6 fJ | 222.6 fJ |
| handshakes | 4 | 4 |
| end of the fourth handshake | 4.36 ns | 5.98 ns |
| DIMS pairs | 4 | 4 |
| DIMxS pairs | 4 | 4 |

These were measured on the block as routed and extracted at commit ba0ebf8 by `signoff sim signoff/harc.toml ring` and `signoff sim signoff/harc.toml and`, each of which runs its bench at both corners of its rows.

## Hand calculation

The unit tests compare the measured cycle time and energy at typ_1p20V_25C with figures worked from the Liberty of the corner (`tcl/harc/ring.tcl`, run by `tclsh scripts/ring_hand.tcl VALUES.csv` and by `tests/ring.test`). Each must lie within 25 % of its hand figure, which catches a count that is off by a factor of two.

The hand calculation takes the cycle time as the greatest delay per token over the loops of the ring's transition graph. Every arc is looked up in the Liberty at the load of the net it drives (the pin capacitances of its fanout plus the extracted wiring of the net) and with the output transition of the arc before it as its input slew. Of 24 loops, the one that sets the period is the enable loop, which holds one token. On it an empty stage travels backward through all four stages, each step a C-element switched through its enable and then the completion gate after it.

| From | To | Instance | Pin | Slew (ns) | Load (fF) | Delay (ns) |
|---|---|---|---|---|---|---|
| en1 fall | ring_t fall | s1_t | B | 0.044 | 8.79 | 0.202 |
| ring_t fall | en4 fall | full_1 | A | 0.080 | 6.70 | 0.132 |
| en4 fall | r4_t rise | s4_t | B | 0.039 | 7.18 | 0.097 |
| r4_t rise | en3 rise | full_4 | A | 0.120 | 6.96 | 0.119 |
| en3 rise | r3_t rise | s3_t | B | 0.042 | 6.41 | 0.124 |
| r3_t rise | en2 rise | free_3 | A | 0.070 | 7.87 | 0.109 |
| en2 rise | r2_t rise | s2_t | B | 0.047 | 10.43 | 0.158 |
| r2_t rise | free2 fall | free_2 | A | 0.086 | 4.24 | 0.058 |
| free2 fall | en1 fall | gate_1 | A | 0.037 | 7.68 | 0.092 |

The sum is 1.091 ns against 1.093 ns measured. The same loop with every edge inverted gives 1.082 ns, the handshake between stages 1 and 2 gives 1.017 ns, and the forward waves of data and spacer, which pass each stage through its data input, give 0.662 ns and 0.622 ns. The hand figure leaves out the coupling between switching nets (coupling capacitance is taken as grounded) and any overlap of input transitions at the C-elements.

The energy from the hand calculation is 276.4 fJ against 281.6 fJ measured. The ten nets of the ring that switch once up and once down in a cycle carry 69.95 fF of wiring and pin capacitance, which gives 100.7 fJ as C times VDD squared. The remaining 175.7 fJ is the Liberty internal energy of the cell driving each of those nets on each edge, which covers the drain and internal node capacitance and the short-circuit current of the cells. The net capacitance alone is about a third of the measured energy, so it is no useful check by itself. The hand figure leaves out the f-rail cells, which switch inside but not at their outputs when their enables change, the idle AND gates and the leakage of the block.

## Planted faults

| Fault | Change | Row it fails | Result |
|---|---|---|---|
| ring_two_tokens | s3_t becomes a C2R_X1 cleared by RESET_B, so stages 1 and 3 both hold data after reset | ring_cycles | 0 cycles at both corners, a full run with no error |
| dimxs_rails_swapped | q_t and q_f of the DIMxS AND are exchanged at its instance | dimxs_pairs | 0 DIMxS pairs at both corners, with 4 handshakes and 4 DIMS pairs |

Each is a patch in `tests/faults` that sign-off applies to a copy of the project before `make block` routes and extracts it again. The results above come from `signoff sim` on such a copy, patched, built with `make block` and run at both corners.
