# The first-cut SKY130 storage cell: 12/12 um write switch in four fingers, a 1 um read switch, no dummies and no
# isolated p-well.

[pipeline_cell]
mim_ff = 265.0
mim_width = 12.16
write_n = {w = 12.0, l = 0.15, fingers = 4}
write_p = {w = 12.0, l = 0.16, fingers = 4}
read_n = {w = 1.0, l = 0.15, fingers = 1}
read_p = {w = 1.0, l = 0.15, fingers = 1}

[primitives]
device = {w = 1.0, l = 0.15, fingers = 1}
row = {w = 2.0, l = 0.15, fingers = 2}
