# Primitive benches

`prim_tgate_ron.sp` measures the on-resistance of the storage cell's write transmission gate. With both gates on, it sweeps the level of `a` from 0.3 V to VDD - 0.3 V in steps of 10 mV, drives 1 uA from `b` to `a`, and prints the largest (v(b) - v(a)) / 1 uA as `ron_ohm` and the level where it occurs as `ron_at_v`. `prim_mim_cap.sp` prints the capacitance of the MIM's top plate to vss as `cap_ff`, taken from the current at a single ac point at 1 MHz. Neither deck carries models or cells of its own, so signoff supplies the kit, `{vdd}`, the temperature and the netlist, and one deck serves both kits.

`try_schematic.py` runs a deck alone in a fresh folder in the system's temporary folder, assembled the way signoff assembles it. The models, `{vdd}` and temperature of the corner and the cells go after the title line, and the deck's own `.lib` and `.include` lines are dropped. The cells are read from the files given by `--netlist`, or else written by `elmpac.schematic` for each cell that the deck instantiates, which is why the script runs with the project's Python, for example

```
.venv/bin/python benches/try_schematic.py benches/prim_tgate_ron.sp --kit sg13g2 --corner ss_hot
```

The corners are the five of `signoff/pipeline_*.limits.toml` (`tt`, `ss_hot`, `ff_hot`, `sf_hot`, `fs_hot`), and `--temp` replaces the corner's temperature. The script prints each figure as `name = value` and exits non-zero when ngspice reports an error, when the deck prints no figure, when PDK_ROOT is unset or when the kit or corner is unknown.

The figures below come from schematic runs on the build's netlists, not from extracted ones (`.venv/bin/python benches/try_schematic.py DECK --kit KIT --corner CORNER --netlist build/KIT/netlist/CELL.spice`, with `prim_tgate` for `prim_tgate_ron.sp` and `prim_mim` for `prim_mim_cap.sp`). At `ss_hot` the models are ss at 70 C with 1.62 V on SKY130 or 1.08 V on SG13G2 and the high-cap MIM, and at `ff_hot` they are ff at 70 C with the low-cap MIM.

| kit | corner | ron_ohm | ron_at_v | cap_ff |
| --- | --- | --- | --- | --- |
| SKY130 | tt | 1791.5 | 1.02 | 265.03 |
| SKY130 | ss_hot | 4797.0 | 0.88 | 300.42 |
| SKY130 | ff_hot | 522.0 | 1.24 | 231.99 |
| SG13G2 | tt | 972.6 | 0.65 | 264.96 |
| SG13G2 | ss_hot | 3338.4 | 0.56 | 291.29 |
| SG13G2 | ff_hot | 385.3 | 0.80 | 238.72 |

Every `cap_ff` matches the model's own value to better than 0.01 %. On SKY130 the model gives 2 fF/um2 x (W + 0.15)(L + 0.15) = 265.03 fF, and its high and low corners change both the density and the edge allowance, which gives 300.42 fF and 231.99 fF. On SG13G2 the area and edge terms of `cap_cmim` give 264.96 fF at 27 C.

The resistance peaks sharply near the middle of the range, where neither device has much overdrive, so the deck sweeps in steps of 10 mV. The drop across the switch is only a few millivolts, so the deck sets reltol to 1e-6 inside `.control`, because with the default tolerances the same sweep read up to 30 % wrong.

The schematic and the extraction agree once the fingers are written as drawn. On SKY130 at `ss_hot` the write switch written as W=12 nf=4 read 4252 ohm, while four fingers of 3 um (W=3 m=4, as the schematic now has it) read 4797 ohm, and `signoff run signoff/primitives_sky130.toml` gave 4791 ohm on the extracted cell. The SKY130 models bin an nf device by its total width. On SG13G2, w=6u ng=2 and two separate 3 um devices both read 3338.4 ohm, against 3338.4 ohm from signoff's extracted run.
