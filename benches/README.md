# Primitive benches

`prim_tgate_ron.sp` measures the on-resistance of the storage cell's write transmission gate. With both gates on, it sweeps the level of `a` from 0.3 V to VDD - 0.3 V in steps of 0.05 V, drives 1 uA from `b` to `a`, and prints the largest (v(b) - v(a)) / 1 uA as `ron_ohm` and the level where it occurs as `ron_at_v`. `prim_mim_cap.sp` prints the capacitance of the MIM's top plate to vss as `cap_ff`, taken from the current at a single ac point at 1 MHz. Neither deck carries models or cells of its own, so signoff supplies the kit, `{vdd}`, the temperature and the netlist, and one deck serves both kits.

`try_schematic.py` runs a deck alone in a fresh folder under /tmp in the way signoff assembles it, with its own copies of the two cells or with the files given by `--netlist`, for example `python3 benches/try_schematic.py benches/prim_tgate_ron.sp --kit sg13g2 --corner ss_hot`.

The figures below come from schematic runs with plain ngspice, not from extracted netlists, and the lead's `build/KIT/netlist/prim_tgate.spice` and `prim_mim.spice` give the same figures as the harness's copies. At `ss_hot` the models are ss at 70 C with 1.62 V on SKY130 or 1.08 V on SG13G2 and the high-cap MIM, and at `ff_hot` they are ff at 70 C with the low-cap MIM.

| kit | corner | ron_ohm | ron_at_v | cap_ff |
| --- | --- | --- | --- | --- |
| SKY130 | tt | 1526.5 | 1.05 | 265.03 |
| SKY130 | ss_hot | 4241.2 | 0.90 | 300.42 |
| SKY130 | ff_hot | not run | not run | 231.99 |
| SG13G2 | tt | 972.6 | 0.65 | 264.96 |
| SG13G2 | ss_hot | 3287.4 | 0.55 | 291.29 |
| SG13G2 | ff_hot | not run | not run | 238.72 |

Every `cap_ff` matches the model's own value to better than 0.01 %. On SKY130 the model gives 2 fF/um2 x (W + 0.15)(L + 0.15) = 265.03 fF, and its high and low corners change both the density and the edge allowance, which gives 300.42 fF and 231.99 fF. On SG13G2 the area and edge terms of `cap_cmim` give 264.96 fF at 27 C.

The resistance peaks sharply near the middle of the range, where neither device has much overdrive. A sweep in steps of 5 mV found peaks up to 2 % above the 0.05 V grid, such as 4259 ohm at 0.895 V on SKY130 at `ss_hot` and 3338 ohm at 0.56 V on SG13G2 at `ss_hot`. The drop across the switch is only a few millivolts, so the deck sets reltol to 1e-6 inside `.control`, because with the default tolerances the same sweep read up to 30 % wrong.
