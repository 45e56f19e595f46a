kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "fs_1p08V_m40C"
process = "fs"
vdd = 1.08
temp = -40

[[spec]]
name = "ratio_c2r"
figure = "ratio_c2r.ratio"
min = 4
about = "keeper ratio, the lesser side"
cell = "C2R_X1"

[[spec]]
name = "ratio_c2r_mismatch"
figure = "ratio_c2r.ratio"
min = 4
about = "keeper ratio under mismatch"
cell = "C2R_X1"
samples = 3
corners = ["fs_1p08V_m40C"]
reason = "the ratio is least at fs"

[[spec]]
name = "droop_c2r"
figure = "droop_c2r.volts"
max = 0.1
unit = "V"
about = "output droop over a hold"
cell = "C2R_X1"
corners = ["typ_1p20V_25C"]
reason = "only typical"

[[spec]]
name = "ratio_c2s"
figure = "ratio_c2s.ratio"
min = 4
about = "keeper ratio, the lesser side"
cell = "C2S_X1"
