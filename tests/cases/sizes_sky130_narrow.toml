# A narrower write switch than the guide's: 12/24 um in 3 um fingers with dummies of 0.7 and 0.55 of it, in the
# isolated p-well, and a 2 um read switch.

[pipeline_cell]
mim_ff = 245.0
mim_width = 11.0
write_n = {w = 12.0, l = 0.15, fingers = 4}
write_p = {w = 24.0, l = 0.16, fingers = 8}
dummy_n = {w = 8.4, l = 0.15, fingers = 3}
dummy_p = {w = 13.2, l = 0.16, fingers = 4}
read_n = {w = 2.0, l = 0.15, fingers = 1}
read_p = {w = 2.0, l = 0.16, fingers = 1}
isolated_pwell = true
nwell_below_vdd = 0.25
pwell_above_vss = 0.3

[primitives]
device = {w = 1.0, l = 0.15, fingers = 1}
row = {w = 2.0, l = 0.15, fingers = 2}
