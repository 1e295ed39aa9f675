# The storage cell of the third planning exploration: an 18/42 um write switch in 3 um fingers, storage-side
# dummies of 0.7 and 0.55 of it, both wells biased, the write nmos in an isolated p-well.

[pipeline_cell]
mim_ff = 245.0
mim_width = 13.3
write_n = {w = 18.0, l = 0.15, fingers = 6}
write_p = {w = 42.0, l = 0.16, fingers = 14}
dummy_n = {w = 12.6, l = 0.15, fingers = 4}
dummy_p = {w = 23.1, l = 0.16, fingers = 7}
read_n = {w = 2.0, l = 0.15, fingers = 1}
read_p = {w = 2.0, l = 0.16, fingers = 1}
isolated_pwell = true
nwell_below_vdd = 0.25
pwell_above_vss = 0.3

[primitives]
device = {w = 1.0, l = 0.15, fingers = 1}
row = {w = 2.0, l = 0.15, fingers = 2}
