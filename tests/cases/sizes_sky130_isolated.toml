# The guide's switch in its isolated p-well, without dummies.

[pipeline_cell]
mim_ff = 245.0
mim_width = 11.9
write_n = {w = 18.0, l = 0.15, fingers = 6}
write_p = {w = 42.0, l = 0.16, fingers = 14}
read_n = {w = 2.0, l = 0.15, fingers = 1}
read_p = {w = 2.0, l = 0.16, fingers = 1}
isolated_pwell = true
pwell_above_vss = 0.3

[primitives]
device = {w = 1.0, l = 0.15, fingers = 1}
row = {w = 2.0, l = 0.15, fingers = 2}
