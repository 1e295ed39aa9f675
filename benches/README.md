# Primitive benches

`prim_tgate_ron.sp` measures the on-resistance of the storage cell's write transmission gate. With both gates on, it sweeps the level of `a` from 0.3 V to VDD - 0.3 V in steps of 10 mV, drives 1 uA from `b` to `a`, and prints the largest (v(b) - v(a)) / 1 uA as `ron_ohm` and the level where it occurs as `ron_at_v`. `prim_mim_cap.sp` prints the capacitance of the MIM's top plate to vss as `cap_ff`, taken from the current at a single ac point at 1 MHz. Neither deck carries models or cells of its own, so signoff supplies the kit, `{vdd}`, the temperature and the netlist, and one deck serves both kits.

`try_schematic.py` runs a deck alone in a fresh folder in the system's temporary folder, assembled the way signoff assembles it. The models, `{vdd}` and temperature of the corner and the cells go after the title line, and the deck's own `.lib` and `.include` lines are dropped. The cells are read from the files given by `--netlist`, or else written by `elmpac.schematic` for each cell that the deck instantiates, which is why the script runs with the project's Python, for example

```
.venv/bin/python benches/try_schematic.py benches/prim_tgate_ron.sp --kit sg13g2 --corner ss_hot
```

The corners are the five of `signoff/pipeline_KIT.limits.toml` (`tt`, `ss_hot`, `ff_hot`, `sf_hot`, `fs_hot`), read from that file, `ss_cold` (the `ss_hot` process and supply at 27 C), and three crossings of the slow and fast corners, `ff_lowvdd`, `ss_lowrc` and `ff_highrc` (see `docs/corners.md`). `--temp` replaces the corner's temperature. The deck is assembled by `elmpac.study.assemble`, which the sizing study uses too. The script prints each figure as `name = value` and exits non-zero when ngspice reports an error, when the deck prints no figure, when PDK_ROOT is unset or when the kit or corner is unknown. Note that signoff starts its SKY130 runs with `set ngbehavior=hsa` and this script does not, so its SKY130 figures are close to signoff's but not equal (0.41916 mV against 0.41722 mV for `settling_cold` on the extracted cell).

The figures below come from schematic runs on the build's netlists, not from extracted ones (`.venv/bin/python benches/try_schematic.py DECK --kit KIT --corner CORNER --netlist build/KIT/netlist/CELL.spice`, with `prim_tgate` for `prim_tgate_ron.sp` and `prim_mim` for `prim_mim_cap.sp`). At `ss_hot` the models are ss at 70 C with 1.62 V on SKY130 or 1.08 V on SG13G2 and the high-cap MIM, and at `ff_hot` they are ff at 70 C with the low-cap MIM. The SKY130 rows are of its first-cut write switch (12/0.15 and 12/0.16 um in four fingers) and 265 fF MIM, the SG13G2 rows of the sizes that `python -m elmpac.sizing study sg13g2` chose (12/0.13 um nmos in three fingers, 16/0.13 um pmos in four, 290 fF).

| kit | corner | ron_ohm | ron_at_v | cap_ff |
| --- | --- | --- | --- | --- |
| SKY130 | tt | 1791.5 | 1.02 | 265.03 |
| SKY130 | ss_hot | 4797.0 | 0.88 | 300.42 |
| SKY130 | ff_hot | 522.0 | 1.24 | 231.99 |
| SG13G2 | tt | 470.3 | 0.66 | 289.95 |
| SG13G2 | ss_hot | 1572.6 | 0.57 | 318.77 |
| SG13G2 | ff_hot | 189.4 | 0.81 | 261.22 |

Every `cap_ff` matches the model's own value to better than 0.01 %. On SKY130 the model gives 2 fF/um2 x (W + 0.15)(L + 0.15) = 265.03 fF, and its high and low corners change both the density and the edge allowance, which gives 300.42 fF and 231.99 fF. On SG13G2 the area and edge terms of `cap_cmim` give 289.95 fF at 27 C for the 13.85 um plate.

The resistance peaks sharply near the middle of the range, where neither device has much overdrive, so the deck sweeps in steps of 10 mV. The drop across the switch is only a few millivolts, so the deck sets reltol to 1e-6 inside `.control`, because with the default tolerances the same sweep read up to 30 % wrong.

The schematic and the extraction agree once the fingers are written as drawn. On SKY130 at `ss_hot` the write switch written as W=12 nf=4 read 4252 ohm, while four fingers of 3 um (W=3 m=4, as the schematic now has it) read 4797 ohm, and `signoff run signoff/primitives_sky130.toml` gave 4791 ohm on the extracted cell. The SKY130 models bin an nf device by its total width. On SG13G2 the first-cut switch, w=6u ng=2 and two separate 3 um devices, read 3338.4 ohm both ways, against 3338.4 ohm from signoff's extracted run.

# Storage cell benches

Six benches measure the extracted `pipeline_cell` alone, one for each row of the cell's specification (`settling`, `droop`, `noise`, `pedestal`, `transfer` and `read`). Each has one source here, `NAME.sp`, which holds its stimulus and its measurement code. It takes every level from `{vdd}`, carries no models or cells, places the cell as `xNAME wbus rbus wen wen_b ren ren_b vdd 0 pipeline_cell` and probes the storage node as `v(xNAME.st)`.

The cell's ports and well biases differ by kit, so `make benches` (`python -m elmpac.benches`) writes each source as an xschem testbench for each kit, `benches/KIT/NAME.sch`. The testbench places the kit's `pipeline_cell` symbol once for every cell of the deck, with each pin labelled by its net, and draws the well rails as sources. The n-wells (the `vdd` port) go on a rail `vnw` at VDD less `nwell_below_vdd`, and where the sizes table has `isolated_pwell` the `vpw` pin goes on a rail at `pwell_above_vss`. Both rails follow the corner's supply. The stimulus and the control section go into two code blocks unchanged. The build writes the same testbenches into `build/KIT/benches/` and netlists them with xschem into `build/KIT/benches/NAME.spice`, the decks that `signoff/pipeline_KIT.toml` runs. A test compares every netlisted deck line by line with the bench's source and the kit's rails, and `[[rebuilt]]` fails when the committed testbenches differ from the built ones, so edit the sources here and rerun `make benches`. To open a testbench, start xschem in `benches/KIT/`, whose xschemrc finds the kit's symbols and the cell's.

xschem's check of a testbench reports every cell input as an undriven node, because the sources that drive them sit in the code block, where it does not look. The build accepts exactly those reports, for nets that a source or passive of the deck joins, and stops on any other.

The source is an ideal source behind 2 kOhm, which stands for the channel's shaper. The settling bench writes the waveforms of its steps to 0.3 V and to VDD - 0.3 V (with the long window) into `settling_to_bottom.txt` and `settling_to_top.txt` in its run folder, and `prim_tgate_ron.sp` writes its whole resistance curve into `tgate_ron_curve.txt`, for the RC comparison below.

The enables are ideal sources with 1.25 ns linear edges, which is 1 ns from 10 to 90 %, and `wen_b` is the complement of `wen`. `wen` is high at t = 0, so the operating point puts st at the first level written, and it falls at 5.625 ns. The write window then runs from 15.625 ns to 28.125 ns between the 50 % points, and the held value is read 5 ns later, at 33.125 ns. `ren` stays low and `ren_b` high except in the read bench. The maximum time step is 0.1 ns everywhere, also in the 3.2 us hold of the droop bench, because ngspice allows only one maximum step per run (the hold costs about 4 s). The decks set reltol to 1e-6 and vntol to 1e-9, and every held error is a difference of small quantities in mV, such as `1e3 * (v(xdut.st) - v(mid))`. An abstol of 1e-15 made the operating point of the 13-cell transfer deck fail and cost 4 minutes, so abstol keeps its default.

| bench | stimulus | prints |
| --- | --- | --- |
| `settling` | End levels every 50 mV from 0.3 V to VDD - 0.3 V, VDD - 0.3 V itself and VDD/2, each reached from below (from max(0.3, L - 0.6)) and from above (from min(VDD - 0.3, L + 0.6)). Where the range is narrower than 0.6 V (SG13G2 at 1.08 V), the 0.6 V steps from 0.3 V, centred on VDD/2 and ending at VDD - 0.3 V are run too, both ways. The cell holds the start level, and the source steps over the rising edge of `wen`. Each step is written once in 12.5 ns and once in 100 ns, with the same rising edge. | `error_mv`, the worst difference of the two held values, each read 5 ns after its own window, and the worst step as `worst_from_v` and `worst_to_v` |
| `droop` | 0.3 V and VDD - 0.3 V written into two cells. Both buses stay at the written level until 10 ns after the window and then move to the other level, with 1 ns edges (`rbus` from an ideal source, `wbus` through the 2 kOhm). | `droop_mv`, the worst change of st from its value 5 ns after the window until 3.2 us after it, and the pedestals `held_lo` and `held_hi` |
| `noise` | `.noise` of st from 1 kHz to 100 GHz with `wen` high and the source at 0.3 V, VDD/2 and VDD - 0.3 V. Three more cells with both switches off give the capacitance of st at the same levels. | `noise_uv`, the worst of the three, `ktc_uv`, the worst sqrt(kT/C) at the run's temperature, and `c_st_ff`, the smallest C |
| `pedestal` | VDD/2 written. signoff runs it as 30 mismatch samples. | `pedestal_mv`, st 5 ns after the window minus the source level |
| `transfer` | 13 levels evenly spaced from 0.3 V to VDD - 0.3 V, written into 13 cells. | `deviation_mv`, the largest distance of the pedestals (in mV) from their least-squares line against the level, and the range of the pedestals |
| `read` | Levels every 100 mV from 0.3 V, and VDD - 0.3 V, written one run each, then `ren` rises at 40.625 ns. `rbus` is precharged to VDD/2 through 100 ohm (a behavioural current source that lets go at 38 ns) and loaded by 100 fF, which stands for the read amplifier's input. | `error_mv`, the worst abs difference of `rbus` and st 12.5 ns after `ren` rises, and its level as `worst_level_v` |

The settling bench builds its step list from `{vdd}` in the control section and runs one transient per end level, with four cells side by side (the step from below and from above, each with the short and the long window). The sources are altered between runs, so the netlist is read once. On SG13G2 that is 13 to 17 runs, on SKY130 23 to 30. Figures below about 0.005 mV are at the solver's resolution, so their worst step means nothing. The read bench loops over its levels the same way.

The noise bench needs an ac current into st, which is inside the cell. A top-level element on node `xplo.st` joins the cell's own st net once ngspice flattens the instance, on the extracted netlist as well, where st is a labelled net. The bench ties st to its level through a 1 MH inductor, which fixes the operating point and is an open circuit at 1 MHz, and drives 1 A of ac current into it, so C is Im(1 / v(st)) / (2 pi f). A node name that misses the cell's net makes a new net without any warning, and C then reads about zero. The temperature comes from the `.temp` line that signoff writes, as `$temp`.

## Figures of the first-cut cells

The first-cut SG13G2 cell has a write gate of nmos 6/0.13 um and pmos 8/0.13 um (two fingers each), a 1/0.13 um read gate and a 13.2 um MIM. The figures below came from

    signoff sim -j 2 signoff/pipeline_sg13g2.toml settling droop noise pedestal transfer read --corner tt,ss_hot,ff_hot,sf_hot,fs_hot --samples 0
    signoff sim -j 2 signoff/pipeline_sg13g2.toml pedestal --corner tt --samples 30

tt runs at 27 C and the other corners at 70 C, and droop and read run at both temperatures at every corner. The row for ss_hot at 27 C is the `settling_cold` row.

| corner | settling error_mv | worst step (V) | droop_mv 27 C | droop_mv 70 C | noise_uv | ktc_uv | c_st_ff | pedestal_mv | deviation_mv | read error_mv 27 C | read error_mv 70 C |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.0007 | 0.3 to 0.5 | 7.22 | 7.37 | 130.5 | 120.8 | 284.2 | -0.379 | 0.189 | 0.00002 | 0.00003 |
| ss_hot | 0.164 | 0.78 to 0.55 | 5.27 | 5.37 | 139.2 | 123.4 | 311.0 | -0.339 | 0.090 | 1.809 | 0.221 |
| ss_hot at 27 C | 1.079 | 0.78 to 0.54 | | | | | | | | | |
| ff_hot | 0.0010 | 0.3 to 0.9 | 9.69 | 9.98 | 143.1 | 135.6 | 257.6 | -0.458 | 0.446 | 0.00002 | 0.00001 |
| sf_hot | 0.0013 | 0.3 to 0.55 | 5.80 | 5.94 | 142.2 | 129.1 | 284.4 | 0.123 | 0.115 | 0.0006 | 0.00004 |
| fs_hot | 0.0018 | 0.3 to 0.6 | 5.76 | 5.88 | 143.8 | 129.1 | 284.4 | -0.741 | 0.096 | 0.0033 | 0.00007 |

Over 30 mismatch samples at tt the pedestal has a sigma of 0.048 mV, and the 30 values printed average -0.365 mV.

The first-cut SKY130 cell has a write gate of nfet 12/0.15 um and pfet 12/0.16 um (four fingers of 3 um each), a 1 um read gate and a 265 fF MIM. Its figures came from the same two commands on `signoff/pipeline_sky130.toml`, with the six `[[bench]]` entries of `pipeline_sg13g2.toml` copied into it for the run. They are not in CI, since the SKY130 cell benches enter it with the SKY130 write-switch study.

| corner | settling error_mv | worst step (V) | droop_mv 27 C | droop_mv 70 C | noise_uv | ktc_uv | c_st_ff | pedestal_mv | deviation_mv | read error_mv 27 C | read error_mv 70 C |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.0127 | 1.5 to 1.0 | 13.97 | 13.98 | 116.2 | 120.2 | 286.6 | -14.95 | 2.642 | 0.0158 | 0.0005 |
| ss_hot | 1.246 | 1.32 to 0.85 | 10.54 | 10.54 | 118.7 | 121.1 | 323.3 | -10.67 | 0.608 | 21.25 | 2.790 |
| ss_hot at 27 C | 16.71 | 1.32 to 0.85 | | | | | | | | | |
| ff_hot | 0.0040 | 0.3 to 0.45 | 18.27 | 18.49 | 132.5 | 137.0 | 252.5 | -17.44 | 5.496 | 0.00002 | 0.00002 |
| sf_hot | 0.119 | 0.35 to 0.95 | 11.91 | 11.90 | 124.7 | 128.7 | 286.2 | -14.62 | 1.658 | 16.26 | 0.968 |
| fs_hot | 0.0242 | 1.32 to 0.85 | 11.86 | 11.89 | 125.3 | 128.3 | 287.6 | -10.09 | 0.962 | 0.425 | 0.0147 |

Over 30 mismatch samples at tt the pedestal has a sigma of 0.119 mV, and the 30 values printed average -14.97 mV.

## Checks against hand figures

Each kind of figure was compared once with a hand calculation or a second simulation, closely enough to show a factor of 2, a swapped edge or a wrong sign.

Settling. A step of dV that ends at level L leaves about dV exp(-12.5 ns / tau), with tau = (2 kOhm + Ron) C. On SG13G2, `signoff sim -j 2 signoff/primitives_sg13g2.toml tgate_ron --corner ss_hot --at temp=27,70` gives a peak Ron of 5562 ohm at 0.55 V at 27 C and 3338 ohm at 0.56 V at 70 C, and the noise bench gives C = 310.9 fF. At 27 C tau is then 2.35 ns, and the step from 0.78 V to 0.54 V should leave 1.18 mV, against 1.079 mV simulated (whose own tau is 2.31 ns). At 70 C the hand figure for the step to 0.55 V is 0.123 mV against 0.164 mV (tau 1.66 ns against 1.73 ns). A factor of 2 in the error is only 9 to 13 % in tau here, and the two agree within 4 % in tau, which is as close as a peaked Ron allows. On SKY130 the step from 0.3 V to 0.9 V at ss_hot leaves 12.82 mV at 27 C and 1.18 mV at 70 C in the settling bench's log, the figures of DR-15.

Droop. The moving buses couple into st through the wiring from st to `wbus` and `rbus`, which `signoff extract signoff/pipeline_sg13g2.toml pipeline_cell` gives as 1.99 fF and 1.42 fF (2.15 fF and 1.18 fF on SKY130). At tt this predicts 3.41 fF / 284.2 fF x 0.6 V = 7.19 mV against 7.22 mV, and on SKY130 3.33 fF / 286.6 fF x 1.2 V = 13.93 mV against 13.97 mV. The remainder is leakage, about 0.5 mV at ff_hot and 70 C on SG13G2. The kick of `wbus` alone on SKY130 (2.15 fF / 323.2 fF x 1.02 V = 6.8 mV at ss_hot, and 11.7 mV at ff_hot) matches the 6.8 to 11.7 mV of DR-17, so the bench reads more than DR-17 because `rbus` moves as well.

Noise. sqrt(kT/C) of the printed C gives the printed `ktc_uv`, for example 1.3806e-23 x 343.15 K / 257.57 fF gives 135.62 uV at ff_hot. The capacitance is the MIM (264.96 fF at tt, from `prim_mim_cap.sp`), 8.20 fF of wiring on st and about 11 fF of device junctions and overlaps, 284.2 fF in all. `noise_uv` is 1.06 to 1.13 times `ktc_uv` on SG13G2 and 0.97 to 0.98 times on SKY130, inside the bands of the kT/C comparison. The 2 kOhm source has a noise factor of 1, which dilutes the SG13G2 pfet's 1.85. For a trial run of `signoff sim -j 2 signoff/pipeline_sg13g2.toml noise --corner tt,ss_hot,ff_hot,sf_hot,fs_hot` with the three 2 kOhm resistors of `noise.sp` set to 1 mOhm, the deck reads 159.3 uV at sf_hot and 156.4 uV at ff_hot at mid-supply, the figures in the architecture's hazards, and up to 184.7 uV at VDD - 0.3 V. There only the pfet conducts, and 184.7 uV is sqrt(1.85) x 135.6 uV, while at 0.3 V, where only the nfet conducts, the deck reads 135.9 uV.

Pedestal. An nmos that turns off pushes its channel electrons onto st and a pmos its holes, so the nmos alone must give a negative pedestal and the pmos alone a positive one. `benches/review/pedestal_split.spice` runs the pedestal bench with both devices, with the pmos held off and with the nmos held off:

    signoff extract signoff/pipeline_sg13g2.toml pipeline_cell
    .venv/bin/python benches/try_schematic.py benches/review/pedestal_split.spice --kit sg13g2 --corner tt --netlist build/extracted/pipeline_cell.spice

On SG13G2 the nmos alone gives -13.39 mV and the pmos alone +12.90 mV, which sum to -0.49 mV against -0.378 mV with both. By hand, the nmos carries W L Cox = 12 fF of channel with about 0.2 V of overdrive at VDD/2, half of whose charge goes to st, and its overlap (about 3 fF from the model's overlap length) swings about 1 V after cut-off, which gives 13 to 19 mV. The pmos (18 fF, 4 fF of overlap) gives 18 to 24 mV. Both have the simulated signs and lie within a factor of 2. On SKY130 (`--kit sky130` after extracting `signoff/pipeline_sky130.toml`) the nfet gives -25.98 mV and the pfet +10.21 mV, so the pedestal at VDD/2 is -14.9 mV. The transfer bench shows the same sense across the range, negative at 0.3 V where the nmos dominates (-3.30 mV on SG13G2) and positive at VDD - 0.3 V (+2.22 mV).

Transfer. The transfer bench prints its levels, pedestals and residuals in its log. A least-squares line fitted by hand to the 13 SG13G2 pedestals at tt has a slope of 9.57 mV per V and a largest residual of 0.1894 mV, the printed `deviation_mv`. The SKY130 figures, 2.64 mV at tt and 5.50 mV at ff_hot, with pedestals from -36.0 mV at 0.3 V to +9.1 mV at 1.5 V, are those of DR-16.

Read. The read gate shares the charge of st and `rbus`, so their gap decays with tau = R C_st C_bus / (C_st + C_bus). `benches/review/read_tau.spice` reads 0.6 V at ss_hot and 27 C and takes the small-signal R of the read gate at 0.585 V, where st and the 0.54 V precharge meet:

    .venv/bin/python benches/try_schematic.py benches/review/read_tau.spice --kit sg13g2 --corner ss_hot --temp 27 --netlist build/extracted/pipeline_cell.spice

It gives R = 42.2 kOhm, C_st = 309.7 fF and C_bus = 103.3 fF, so tau is 3.27 ns, against 3.39 ns fitted to the simulated gap between 44 ns and 52 ns. A 60 mV gap then leaves 1.3 to 1.5 mV after 12 to 12.5 ns of conduction, against the 1.81 mV printed. The resistance comes from an ac probe, because a dc test current of 1 uA would drop tens of millivolts across the gate, where the resistance changes fast with the level.

## RC and kT/C comparisons

Two of our own checks hold the cell's settling and noise against figures summed from the extracted netlist, after the sign-off runs (`make proofs`, part of `make test`). Both read `build/signoff/pipeline_KIT/` (its `report.json`, which must show the rows judged, the run logs and `netlists/pipeline_cell.spice`), and the RC check also reads `build/signoff/primitives_KIT/`. A missing or unreadable report, log, waveform or netlist stops them with exit 2, and a miss exits 1.

The storage node's capacitance is summed in `elmpac/checks/storage_node.py`. The MIM is the extracted plate at the corner's density (the kit table's density and edge growth, scaled by the corner's `mim_scale` of the device figures), and the wiring is every extracted capacitor on `st`. Extraction leaves the transistors' junctions and gates inside their models, so these come from the device figures per um (`elmpac/kits/devices_KIT.toml`) for the sizes table's devices, as the sizing study counts them, and the check first requires the extracted transistors on `st` to have exactly the table's widths.

`python -m elmpac.checks.settling_rc KIT` fits one exponential to the tt waveform of the step whose end level sits where 2 kOhm + Ron changes least over its last 100 mV. The fit runs from a tenth of the step down to 0.5 mV of the level, after the source's step has ended. The fitted time constant must lie within 25 % of 2 kOhm x (C_st + C_wbus) + Ron x C_st, with C_st and the bus side of the write switch while it is written, the extracted wiring on `wbus`, and Ron of the `tgate_ron` bench at tt at the end level. `prim_tgate` has no well bias, so on SKY130 its Ron is that of the write switch without the n-well and p-well offsets, which only matters where Ron is a sizeable part of 2 kOhm + Ron.

`python -m elmpac.checks.noise_ktc KIT` takes every corner of the noise bench. `ktc_uv` must lie within 10 % of sqrt(kT/C) of the least summed node (holding) over 0.3 V, VDD/2 and VDD - 0.3 V. `noise_uv / ktc_uv` must lie in the band that the noise factors and conductance shares give. At each level the switch's factor is each write device's factor weighted by its share of the conductance. The source (factor 1) and the switch each contribute their factor times a share of kT/C, so the sampled noise lies between kT/C of the node while it is written times the lesser and the greater of 1 and the switch's factor. The band is the widest over the three levels, scaled by the node's change from writing to holding.

The figures below came from `signoff run signoff/CONFIG.toml --only spec -j 2` for the four configurations, followed by `make proofs`, on the commit that added the checks.

| kit | step judged | fitted tau | expected tau | deviation | other step |
| --- | --- | --- | --- | --- | --- |
| SKY130 | 0.9 V to 0.3 V | 0.8271 ns | 0.7386 ns | +12.0 % | to 1.5 V: 0.9349 against 0.8059 ns, +16.0 % |
| SG13G2 | 0.9 V to 0.3 V | 0.7209 ns | 0.7474 ns | -3.5 % | to 0.9 V: 0.7570 against 0.7891 ns, -4.1 % |

| kit | corner | ktc_uv | sqrt(kT/C) summed | deviation | noise_uv / ktc_uv | band |
| --- | --- | --- | --- | --- | --- | --- |
| SKY130 | tt | 105.51 | 111.94 (330.7 fF) | -5.7 % | 1.008 | 0.921 to 1.015 |
| SKY130 | ss_hot | 106.76 | 113.73 (366.3 fF) | -6.1 % | 1.005 | 0.905 to 1.013 |
| SKY130 | ff_hot | 119.08 | 126.00 (298.4 fF) | -5.5 % | 0.989 | 0.924 to 1.018 |
| SKY130 | sf_hot | 113.34 | 119.97 (329.2 fF) | -5.5 % | 1.010 | 0.924 to 1.015 |
| SKY130 | fs_hot | 111.47 | 119.04 (334.3 fF) | -6.4 % | 1.003 | 0.910 to 1.014 |
| SG13G2 | tt | 114.04 | 113.43 (322.1 fF) | +0.5 % | 1.051 | 0.987 to 1.360 |
| SG13G2 | ss_hot | 116.62 | 116.07 (351.7 fF) | +0.5 % | 1.084 | 0.991 to 1.365 |
| SG13G2 | ff_hot | 127.97 | 127.20 (292.8 fF) | +0.6 % | 1.031 | 0.982 to 1.357 |
| SG13G2 | sf_hot | 121.86 | 121.21 (322.5 fF) | +0.5 % | 1.063 | 0.988 to 1.363 |
| SG13G2 | fs_hot | 121.85 | 121.19 (322.6 fF) | +0.5 % | 1.075 | 0.989 to 1.363 |

Both comparisons pass on both kits. On SG13G2 the summed node agrees with the bench's own probe to 1 %. On SKY130 the sum falls about 11 % short of the probe (330.7 against 372.2 fF at tt), which reads 6 % high in kT/C and 12 to 16 % fast in tau. The shortfall must lie in the devices' part, since the MIM and the wiring come from the same netlist that the probe simulates. Two known weaknesses bear on it: the sizing study's junction count does not follow the drawing, and Magic counts the `st` diffusion of a dummy whose source and drain are both on `st` twice. Which of them dominates was not measured.

## Planted faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of the project, rebuilds with `make layouts KITS=KIT`, and runs against the row it names. The spec entries run their row at every corner, because signoff cannot narrow an entry to one corner.

| fault | patch | must fail | SKY130 | SG13G2 |
| --- | --- | --- | --- | --- |
| `mim_halved` | the MIM plate drawn at half its length, the schematic unchanged | `spec:noise` | not caught: 141.4 uV at ff_hot | caught: 177.5 uV at fs_hot |
| `mim_halved_transfer` (SKY130 only) | the same patch | `spec:transfer` | caught: 4.04 mV at ff_hot | |
| `write_switch_minimum` | the write switch at one finger of the kit's minimum width in the sizes table | `spec:settling` | caught: 267.8 mV at ss_hot | caught: 301.8 mV at ss_hot |
| `top_plate_short` | a strap from the storage stack to `wbus` in the layout only | `lvs:pipeline_cell` | caught | caught |
| `pwell_taps_on_vss` (SKY130 only) | the isolated p-well's tap on `vss` | `lvs:pipeline_cell` | caught | |

The figures came from `signoff run signoff/pipeline_KIT.toml --only faults -j 3` on the commit that added the faults, and the SKY130 transfer figure from `signoff sim -j 3 signoff/pipeline_sky130.toml transfer droop pedestal --corner tt,ss_hot,ff_hot,sf_hot,fs_hot --samples 0` on a copy with `mim_halved.patch` applied (droop there stayed at 1.65 mV, inside its row). On SKY130 the switches, their dummies and the wiring keep about 120 fF on `st` besides the plate, so half the plate raises the noise only to 141.4 uV and `noise_ktc` to 143.5 uV, both below 150 uV. The fault therefore stands in `signoff/pending`, and the transfer entry shows that the specification still catches it.

## Run times

The times below were taken with `-j 2` on an 8-core machine that other work shared. The single runs are `ngspice -b run.sp` in the run folders that the `signoff sim` commands above leave, at ss_hot.

| bench | SG13G2 | SKY130 |
| --- | --- | --- |
| settling | 4.8 s | 5.6 s |
| droop | 3.6 s | 2.6 s |
| noise | 0.2 s | 0.4 s |
| pedestal | 0.15 s | 0.2 s |
| transfer | 0.6 s | 0.9 s |
| read | 0.4 s | 0.6 s |

`signoff sim` adds about 0.8 s for LVS and extraction, and the 30 pedestal samples take about 4 s. The whole `signoff run signoff/pipeline_sg13g2.toml -j 2` took 46 s of wall time and 88 s of processor time, almost all of it in the spec check.
