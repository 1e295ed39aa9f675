# Corner crossings of the storage cell's settling

The locked corners tie each process to one supply, one temperature and one res and cap corner. The slow corner
(`ss_hot`) has the low supply and the high-cap MIM, and the fast corner (`ff_hot`) has the high supply and the
low-cap MIM. A real chip need not follow these pairings, so we ran the settling bench, the shortest bench of the
storage cell, on the extracted cell of both kits at corners that cross them. These runs are made by hand and
are not part of CI, and no row of the specification is judged on them. The row that they are read against is
`settling`, at most 0.5 mV.

## The crossings

| corner | process | supply | temperature | res and cap (SKY130, SG13G2) | made from |
| --- | --- | --- | --- | --- | --- |
| `ss_cold` | ss | nominal - 10 % | 27 C | high, wcs | `ss_hot` at 27 C, the locked `settling_cold` row |
| `ff_lowvdd` | ff | nominal - 10 % | 70 C | low, bcs | `ff_hot` at the supply of `ss_hot` |
| `ss_lowrc` | ss | nominal - 10 % | 70 C | low, bcs | `ss_hot` with the res and cap of `ff_hot` |
| `ff_highrc` | ff | nominal + 10 % | 70 C | high, wcs | `ff_hot` with the res and cap of `ss_hot` |

`elmpac.devices.crossings` derives the last three from the locked corners in
`signoff/pipeline_KIT.limits.toml`, and `benches/try_schematic.py` accepts them by name next to the locked
corners and `ss_cold`. Note that `ff_lowvdd` keeps the low res and cap of `ff_hot`, which is also what
`signoff sim ... --corner ff_hot --at vdd=...` runs.

## How the figures were made

Every figure below comes from `benches/try_schematic.py` on the deck that signoff runs for the settling row
(xschem's netlist of `benches/KIT/settling.sch`) and the cell that `signoff extract` writes. The extraction
always writes `build/extracted/pipeline_cell.spice`, whatever the kit, so each kit's copy is kept apart first:

```
make
signoff extract signoff/pipeline_sky130.toml pipeline_cell
mkdir -p build/sky130/extracted && cp build/extracted/pipeline_cell.spice build/sky130/extracted/
signoff extract signoff/pipeline_sg13g2.toml pipeline_cell
mkdir -p build/sg13g2/extracted && cp build/extracted/pipeline_cell.spice build/sg13g2/extracted/
.venv/bin/python benches/try_schematic.py build/KIT/benches/settling.spice --kit KIT --corner CORNER \
    --netlist build/KIT/extracted/pipeline_cell.spice
```

The last command was run once for each kit and corner of the table, with one ngspice thread per run. The deck
also holds xschem's schematic copy of `pipeline_cell`. In these runs the extracted cell came first in the
assembled deck, and ngspice keeps the first definition of a subcircuit and ignores the second with a warning,
so they used the extracted cell. `elmpac.study.assemble` has since dropped the deck's own copy of a cell that
it is given, as signoff does.

## Results

| kit | corner | `error_mv` | worst step (V) | run |
| --- | --- | --- | --- | --- |
| SKY130 | `ss_cold` | 0.4192 | 0.3 to 0.9 | `--kit sky130 --corner ss_cold` |
| SKY130 | `ff_lowvdd` | 0.0083 | 0.45 to 1.05 | `--kit sky130 --corner ff_lowvdd` |
| SKY130 | `ss_lowrc` | 0.0151 | 0.3 to 0.9 | `--kit sky130 --corner ss_lowrc` |
| SKY130 | `ff_highrc` | 0.0060 | 0.55 to 1.15 | `--kit sky130 --corner ff_highrc` |
| SKY130 | `ss_hot` (locked) | 0.0594 | 0.3 to 0.9 | `--kit sky130 --corner ss_hot` |
| SKY130 | `ff_hot` (locked) | 0.0077 | 1.68 to 1.6 | `--kit sky130 --corner ff_hot` |
| SG13G2 | `ss_cold` | 0.1285 | 0.78 to 0.55 | `--kit sg13g2 --corner ss_cold` |
| SG13G2 | `ff_lowvdd` | 0.0015 | 0.3 to 0.9 | `--kit sg13g2 --corner ff_lowvdd` |
| SG13G2 | `ss_lowrc` | 0.0037 | 0.78 to 0.55 | `--kit sg13g2 --corner ss_lowrc` |
| SG13G2 | `ff_highrc` | 0.0010 | 1.02 to 0.5 | `--kit sg13g2 --corner ff_highrc` |
| SG13G2 | `ss_hot` (locked) | 0.0211 | 0.78 to 0.55 | `--kit sg13g2 --corner ss_hot` |
| SG13G2 | `ff_hot` (locked) | 0.0018 | 0.4 to 1.0 | `--kit sg13g2 --corner ff_hot` |

Every crossing meets 0.5 mV on both kits. The worst of them is the locked one, `ss_cold` on SKY130, at 84 % of
the row. The fast-process figures are around 0.01 mV or below, which is the solver's resolution on these decks,
so their worst steps mean nothing. For example, `signoff sim -j 1 signoff/pipeline_sky130.toml settling
--corner ff_hot --at vdd=1.62 --samples 0` runs the same corner as `ff_lowvdd` and gives 0.0069 mV for the step
from 1.32 V to 1.05 V.

## What the crossings show

Settling is set by the slow process and the cold temperature, where the write gate's weak zone near mid-supply
is deepest. Moving the parasitics away from the slow process only helps. In `ss_lowrc` the MIM is 23 % smaller
than in `ss_hot` on SKY130 and 18 % smaller on SG13G2 (see the check below), the time constant of the write
shrinks with it, and the error falls about fourfold on SKY130 and sixfold on SG13G2 for the same worst step.

The fast devices settle near the solver's resolution whether they carry the high-cap MIM (`ff_highrc`) or run
at the low supply (`ff_lowvdd`). The low supply raises the write gate's peak resistance, but it stays far below
the 2 kOhm source, which then sets the time constant. `benches/prim_tgate_ron.sp` on the build's `prim_tgate`
(the write gate at the cell's sizes, with its wells on the rails) gives these peaks:

| kit | `ff_hot` | `ff_lowvdd` | `ss_hot` | `ss_cold` |
| --- | --- | --- | --- | --- |
| SKY130 `ron_ohm` | 164.0 at 1.20 V | 507.7 at 0.88 V | 1691.3 at 0.88 V | 4328.0 at 0.89 V |
| SG13G2 `ron_ohm` | 189.4 at 0.81 V | 361.7 at 0.60 V | 1572.6 at 0.57 V | 2602.3 at 0.56 V |

They come from

```
.venv/bin/python benches/try_schematic.py benches/prim_tgate_ron.sp --kit KIT --corner CORNER \
    --netlist build/KIT/netlist/prim_tgate.spice
```

So for the lone cell the locked `settling` and `settling_cold` rows already hold the worst of these crossings.
This says nothing about the channel row or the slice, whose bus capacitance the source also charges, nor about
the rows that a small MIM hurts (noise), which were not run here.

## Checking that res and cap reach the models

Only the MIM follows the res and cap corners in these runs. The extracted lone cell holds no resistor, Magic's
wiring capacitances are fixed values, and the models of the cell's transistors read none of the res or cap
parameters on either kit. The MIM was checked with `benches/prim_mim_cap.sp` on the build's `prim_mim`, whose
plate is the storage cell's, with

```
.venv/bin/python benches/try_schematic.py benches/prim_mim_cap.sp --kit KIT --corner CORNER \
    --netlist build/KIT/netlist/prim_mim.spice
```

| kit | `tt` | `ss_hot` | `ss_lowrc` | `ff_hot` | `ff_highrc` |
| --- | --- | --- | --- | --- | --- |
| SKY130 `cap_ff` | 240.08 | 272.68 | 209.71 | 209.71 | 272.68 |
| SG13G2 `cap_ff` | 289.95 | 318.77 | 261.22 | 261.22 | 318.77 |

The MIM follows the cap corner and not the process, so each crossing carries exactly the capacitance of the
corner whose parasitics it takes. On SKY130 the low corner gives 1.78 fF/um2 on a plate 0.055 um wider each way,
(15.855 + 0.055) x (7.35 + 0.055) x 1.78 = 209.71 fF, and on SG13G2 bcs and wcs are 10 % below and above nominal.

## Agreement with signoff

On SG13G2, try_schematic and signoff print the same figures to every digit. `signoff sim -j 1
signoff/pipeline_sg13g2.toml settling --corner ss_hot --at temp=27 --samples 0` gives 0.12851 mV, the
`ss_cold` figure above, and the same command with `--corner ff_hot --at vdd=1.08` gives 0.001544 mV, the
`ff_lowvdd` figure. On SKY130, `signoff sim -j 1 signoff/pipeline_sky130.toml settling --corner ss_hot --at
temp=27 --samples 0` gives 0.41722 mV for the `settling_cold` row, against 0.41916 mV here. The difference
comes from the start-up file, because signoff runs the SKY130 models with `set ngbehavior=hsa` and
try_schematic runs them without it. Note that the SKY130 figures of try_schematic therefore differ from
signoff's, by about 0.5 % near the limit and by some 20 % at the solver's resolution (0.0083 mV against
0.0069 mV at `ff_lowvdd`).
