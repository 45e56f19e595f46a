# planned second sign-off configuration, for the run budget
#
# Rows, corners and samples follow the first configuration, and the decks
# are planned copies in benches/ beside this file. The keeper-ratio rows
# go only to C2_X2 and C3_X1, because C2SU_X1, C2VB_X1, C2H_X1 and
# MUTEX2_X1 hold through full-strength devices and have no ratioed keeper.
# mutex_exclusive runs one deck of eleven mutexes, a request skew of -50 to
# 50 ps in 10 ps steps, at every corner, and 30 mismatch samples of it at
# fs_1p08V_m40C, as many as the keeper rows take. harc_demo_02 needs no
# release 0.1 cell, and its two function benches run at typ and slow, as
# those of the first block do. The faults are planned, and no patch is
# written yet.
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["C2_X2", "C3_X1", "C2SU_X1", "C2VB_X1", "MUTEX2_X1", "C2H_X1"]

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125

[[corner]]
name = "fast_1p32V_m40C"
process = "ff"
vdd = 1.32
temp = -40

[[corner]]
name = "sf_1p08V_125C"
process = "sf"
vdd = 1.08
temp = 125

[[corner]]
name = "fs_1p08V_m40C"
process = "fs"
vdd = 1.08
temp = -40

[[bench]]
name = "keeper_ratio_C2_X2"
deck = "tests/cases/budget/planned/benches/keeper_ratio_C2_X2.sp"

[[bench]]
name = "retention_dc_C2_X2"
deck = "tests/cases/budget/planned/benches/retention_dc_C2_X2.sp"

[[bench]]
name = "retention_hold_C2_X2"
deck = "tests/cases/budget/planned/benches/retention_hold_C2_X2.sp"

[[bench]]
name = "keeper_ratio_C3_X1"
deck = "tests/cases/budget/planned/benches/keeper_ratio_C3_X1.sp"

[[bench]]
name = "retention_dc_C3_X1"
deck = "tests/cases/budget/planned/benches/retention_dc_C3_X1.sp"

[[bench]]
name = "retention_hold_C3_X1"
deck = "tests/cases/budget/planned/benches/retention_hold_C3_X1.sp"

[[bench]]
name = "retention_dc_C2SU_X1"
deck = "tests/cases/budget/planned/benches/retention_dc_C2SU_X1.sp"

[[bench]]
name = "retention_hold_C2SU_X1"
deck = "tests/cases/budget/planned/benches/retention_hold_C2SU_X1.sp"

[[bench]]
name = "retention_dc_C2VB_X1"
deck = "tests/cases/budget/planned/benches/retention_dc_C2VB_X1.sp"

[[bench]]
name = "retention_hold_C2VB_X1"
deck = "tests/cases/budget/planned/benches/retention_hold_C2VB_X1.sp"

[[bench]]
name = "retention_dc_MUTEX2_X1"
deck = "tests/cases/budget/planned/benches/retention_dc_MUTEX2_X1.sp"

[[bench]]
name = "retention_hold_MUTEX2_X1"
deck = "tests/cases/budget/planned/benches/retention_hold_MUTEX2_X1.sp"

[[bench]]
name = "retention_dc_C2H_X1"
deck = "tests/cases/budget/planned/benches/retention_dc_C2H_X1.sp"

[[bench]]
name = "retention_hold_C2H_X1"
deck = "tests/cases/budget/planned/benches/retention_hold_C2H_X1.sp"

[[bench]]
name = "mutex_exclusive"
deck = "tests/cases/budget/planned/benches/mutex_exclusive.sp"

[[spec]]
name = "keeper_ratio_C2_X2"
figure = "keeper_ratio_C2_X2.ratio"
min = 4
cell = "C2_X2"

[[spec]]
name = "retention_dc_C2_X2"
figure = "retention_dc_C2_X2.held_pct"
min = 90
cell = "C2_X2"

[[spec]]
name = "retention_hold_C2_X2"
figure = "retention_hold_C2_X2.held_pct"
min = 90
cell = "C2_X2"
corners = ["slow_1p08V_125C", "sf_1p08V_125C"]
reason = "leakage drift is fastest hot, so the hold runs only at the 125 C corners"

[[spec]]
name = "keeper_ratio_mismatch_C2_X2"
figure = "keeper_ratio_C2_X2.ratio"
min = 4
cell = "C2_X2"
samples = 30
corners = ["fs_1p08V_m40C"]
reason = "mismatch is sampled at one corner, as for the release 0.1 cells"

[[spec]]
name = "keeper_ratio_C3_X1"
figure = "keeper_ratio_C3_X1.ratio"
min = 4
cell = "C3_X1"

[[spec]]
name = "retention_dc_C3_X1"
figure = "retention_dc_C3_X1.held_pct"
min = 90
cell = "C3_X1"

[[spec]]
name = "retention_hold_C3_X1"
figure = "retention_hold_C3_X1.held_pct"
min = 90
cell = "C3_X1"
corners = ["slow_1p08V_125C", "sf_1p08V_125C"]
reason = "leakage drift is fastest hot, so the hold runs only at the 125 C corners"

[[spec]]
name = "keeper_ratio_mismatch_C3_X1"
figure = "keeper_ratio_C3_X1.ratio"
min = 4
cell = "C3_X1"
samples = 30
corners = ["fs_1p08V_m40C"]
reason = "mismatch is sampled at one corner, as for the release 0.1 cells"

[[spec]]
name = "retention_dc_C2SU_X1"
figure = "retention_dc_C2SU_X1.held_pct"
min = 90
cell = "C2SU_X1"

[[spec]]
name = "retention_hold_C2SU_X1"
figure = "retention_hold_C2SU_X1.held_pct"
min = 90
cell = "C2SU_X1"
corners = ["slow_1p08V_125C", "sf_1p08V_125C"]
reason = "leakage drift is fastest hot, so the hold runs only at the 125 C corners"

[[spec]]
name = "retention_dc_C2VB_X1"
figure = "retention_dc_C2VB_X1.held_pct"
min = 90
cell = "C2VB_X1"

[[spec]]
name = "retention_hold_C2VB_X1"
figure = "retention_hold_C2VB_X1.held_pct"
min = 90
cell = "C2VB_X1"
corners = ["slow_1p08V_125C", "sf_1p08V_125C"]
reason = "leakage drift is fastest hot, so the hold runs only at the 125 C corners"

[[spec]]
name = "retention_dc_MUTEX2_X1"
figure = "retention_dc_MUTEX2_X1.held_pct"
min = 90
cell = "MUTEX2_X1"

[[spec]]
name = "retention_hold_MUTEX2_X1"
figure = "retention_hold_MUTEX2_X1.held_pct"
min = 90
cell = "MUTEX2_X1"
corners = ["slow_1p08V_125C", "sf_1p08V_125C"]
reason = "leakage drift is fastest hot, so the hold runs only at the 125 C corners"

[[spec]]
name = "mutex_exclusive"
figure = "mutex_exclusive.both_high"
max = 0
cell = "MUTEX2_X1"

[[spec]]
name = "mutex_exclusive_mismatch"
figure = "mutex_exclusive.both_high"
max = 0
cell = "MUTEX2_X1"
samples = 30
corners = ["fs_1p08V_m40C"]
reason = "mismatch is sampled at one corner, as for the release 0.1 cells"

[[spec]]
name = "retention_dc_C2H_X1"
figure = "retention_dc_C2H_X1.held_pct"
min = 90
cell = "C2H_X1"

[[spec]]
name = "retention_hold_C2H_X1"
figure = "retention_hold_C2H_X1.held_pct"
min = 90
cell = "C2H_X1"
corners = ["slow_1p08V_125C", "sf_1p08V_125C"]
reason = "leakage drift is fastest hot, so the hold runs only at the 125 C corners"

[[fault]]
name = "c3_keeper_cut"
patch = "tests/faults/c3_keeper_cut.patch"
fails = "spec:retention_dc_C3_X1"

[[fault]]
name = "mutex_filter_shorted"
patch = "tests/faults/mutex_filter_shorted.patch"
fails = "spec:mutex_exclusive"

[[fault]]
name = "c2vb_inputs_crossed"
patch = "tests/faults/c2vb_inputs_crossed.patch"
fails = "logic"

[[bench]]
name = "pipeline"
deck = "tests/cases/budget/planned/benches/pipeline.sp"

[[bench]]
name = "grants"
deck = "tests/cases/budget/planned/benches/grants.sp"

[[spec]]
name = "pipeline_cycles"
figure = "pipeline.cycles"
min = 4
corners = ["typ_1p20V_25C", "slow_1p08V_125C"]
reason = "typical and slow, as the benches of the first block"

[[spec]]
name = "pipeline_pairs"
figure = "pipeline.and_pairs"
min = 4
corners = ["typ_1p20V_25C", "slow_1p08V_125C"]
reason = "typical and slow, as the benches of the first block"

[[spec]]
name = "grant_pairs"
figure = "grants.pairs"
min = 4
corners = ["typ_1p20V_25C", "slow_1p08V_125C"]
reason = "typical and slow, as the benches of the first block"

[[spec]]
name = "grants_exclusive"
figure = "grants.both_high"
max = 0
corners = ["typ_1p20V_25C", "slow_1p08V_125C"]
reason = "typical and slow, as the benches of the first block"

[[fault]]
name = "join_input_dropped"
patch = "tests/faults/join_input_dropped.patch"
fails = "spec:pipeline_cycles"

[[fault]]
name = "grants_swapped"
patch = "tests/faults/grants_swapped.patch"
fails = "spec:grant_pairs"
