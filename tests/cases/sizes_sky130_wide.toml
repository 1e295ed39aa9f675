# Attempt A34 of the SKY130 write-switch study: a write switch of 7 um fingers (nfet 21 um in three, pfet 42 um in
# six), dummies of other finger widths, a read switch of two 3 um fingers per device, both wells biased, and a
# plate wider than the devices.

[pipeline_cell]
mim_ff = 255.0
mim_width = 16.19
write_n = {w = 21.0, l = 0.15, fingers = 3}
write_p = {w = 42.0, l = 0.16, fingers = 6}
dummy_n = {w = 18.9, l = 0.15, fingers = 3}
dummy_p = {w = 23.64, l = 0.16, fingers = 6}
read_n = {w = 6.0, l = 0.15, fingers = 2}
read_p = {w = 6.0, l = 0.16, fingers = 2}
isolated_pwell = true
nwell_below_vdd = 0.2
pwell_above_vss = 0.3

[primitives]
device = {w = 1.0, l = 0.15, fingers = 1}
row = {w = 2.0, l = 0.15, fingers = 2}
