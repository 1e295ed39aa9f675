# Kits

The generator reads one technology table per kit (`elmpac/kits/sky130.toml`, `elmpac/kits/sg13g2.toml`) and a
sizes table beside it. The primitive and block code names no layer, rule or device of either kit. It asks the
table for roles instead (`first_conductor`, `bus_conductor` one level up, `crossing_conductor` above that,
`device_contact`, and the MIM's bottom and top conductors), so the same code draws both kits. Every rule is
asked for in one way, `tech.rule(name, on)`, where `on` is a cut or conductor of the stack, `"mim"`, or nothing
for a front-end rule. Lengths come back in nm on the kit's grid and areas in nm2.

A rule or layer that the drawing uses but a kit does not have is written `"none"` in that kit's table (for
example the pSD spacing of a gate contact and the n implant on SG13G2), and the code that asks for it states
the value it then takes. A key left out of a table is an error. The sizes table is checked against the kit when
it is loaded: each finger's width and each length at or above the kit's least and on its grid, fingers a
positive whole number, and a MIM plate that the kit can draw. Every table error is one line naming the entry,
for example `elmpac.build: sizes_sky130.toml: pipeline_cell.write_n.l = 0.148 um is off the kit's 0.005 um
grid`, and the build then exits 2 and leaves `build/KIT/` as it was.

| | SKY130 | SG13G2 |
| --- | --- | --- |
| first conductor, landed by the contact | li (licon) | Metal1 (Cont) |
| channel buses, the `st` line and its vss shields, along the row | met1 | Metal2 |
| enables and vdd, across the row | met2 | Metal3 |
| MIM bottom plate, a sheet over the cell on vss | met3 | Metal5 |
| MIM top plate contacted from | met4 (via3) | TopMetal1 (TopVia1) |
| n implant | nsdm, drawn | none, n+ is Activ without pSD |
| tap layer | tap | Activ |
| deep n-well for an isolated p-well | dnwell, 3.0 um wide (dnwell.2), 6.3 um apart (dnwell.3), framed by n-well 1.03 um in (nwell.6) and 0.4 um out (nwell.5) | none for the low-voltage devices |

The implant enclosure comes in three parts, because SG13G2 has three rules where SKY130 has one value. pSD
extends 0.18 um beyond Activ along the channel (pSD.c), 0.3 um beyond it at the gate ends (pSD.i) and 0.03 um
around a p tap (pSD.c1). A sheet of the bottom-plate conductor keeps its wide-metal spacing around the storage
island (m3.3cd on SKY130, M5.f on SG13G2), and the cell margin is the larger of half the MIM spacing and the
bottom plate's enclosure of the MIM (0.42 um on SKY130 from capm.2a, 0.6 um on SG13G2 from MIM.c).

## Storage line shields

The buses keep moving while a cell holds, and any capacitance between `st` and a bus moves the held value by its
share of the node's capacitance times the bus swing. So the storage cell draws a vss line on the bus conductor
midway between the `st` line and each bus (met1 on SKY130, Metal2 on SG13G2). Both shields run across the whole
cell, so they abut the mirrored neighbours' shields as the buses do, and `pipeline.draw` returns them as pins
(`Cell.shields`). Each is tied down to the p tap's strip at the left edge, because a via up to the bottom plate
would land under the MIM plate. The switches' contact strips also stop at their own line now. Before, they ran to
the top of the band, so the read switch's `st` and `rbus` strips faced each other over three to four times the
device's width, and its `st` strips passed under `wbus`. The shields fit between the lines of the existing band, so
the cell keeps its size (`pipeline_cell.area_um2` in `signoff run signoff/pipeline_KIT.toml --only drc,lvs,pex` is
175.56 um2 on SKY130 and 243.29 um2 on SG13G2).

The table gives the capacitors that `signoff extract signoff/pipeline_KIT.toml pipeline_cell` writes into
`build/extracted/pipeline_cell.spice`, summed per pair of nets, before the change (commit f23a4db) and after it.
The kick is coupling x swing / C(st) with both buses swinging VDD - 0.6 V at `ff_hot` (1.38 V on SKY130,
0.72 V on SG13G2), where C(st) is the MIM at the `ff_hot` density plus the wiring on `st` (about 245 fF). This
is an estimate from the extracted capacitors, not a bench figure, and it leaves out the devices' junctions on `st`,
which the models carry.

| | SKY130 first cut | shields | one contact | SG13G2 first cut | shields | one contact |
| --- | --- | --- | --- | --- | --- | --- |
| `st` to `wbus` | 2.150 fF | 1.636 fF | 0.102 fF | 1.988 fF | 1.389 fF | 0.071 fF |
| `st` to `rbus` | 1.176 fF | 0.402 fF | 0.130 fF | 1.418 fF | 0.366 fF | 0.153 fF |
| all wiring on `st` | 8.40 fF | 8.58 fF | 6.02 fF | 8.20 fF | 7.73 fF | 5.39 fF |
| kick of both buses | 18.8 mV | 11.5 mV | 1.3 mV | 9.9 mV | 5.1 mV | 0.7 mV |

With the shields alone, most of what was left between `st` and `wbus` was the write switch's own source and drain
columns, whose contact strips faced each other across every gate over the whole finger. The switches therefore
contact each column once, as near its own line as the diffusion allows (`lines_at` in `mos.draw`), so the strips
of the two terminals sit at different heights and no longer face each other (the "one contact" columns). The
price is the diffusion's resistance from the contact to the far end of each finger. It is small on SG13G2, whose
Activ is silicided, but SKY130's diffusion is not (120 and 197 ohm per square for n and p in the kit's Magic
tech file), and the extraction that `signoff` simulates does not carry it, so the SKY130 write-switch study has
to count it. The `droop` bench on the extracted SG13G2 first-cut cell at `ff_hot` went from 5.39 mV with the
shields alone to 1.12 mV with one contact per column (`signoff sim` of `benches/droop.sp`).

## Two bands, dummies and the isolated p-well

A table with storage-side dummies, an isolated p-well or switches too wide for one band under the plate is drawn
on two bands (`pipeline.draw_bands`). The write band holds the write switch, with `wbus` on a line along its lower
edge and the `st` contacts along its upper edge. The read band is its mirror image above it, with the read switch
and the dummies, `st` along its lower edge and `rbus` along its upper edge. So one `st` line runs between the
bands and no storage wiring crosses a bus. Each column is contacted once, at its own line, as on one band. Across
the row the nmos of the write switch and its dummy stand first (in the isolated p-well where there is one, with
its p tap on `vpw`), then every pmos in one n-well with the n tap, then the read nmos beside a p tap on vss at the
right edge. Each dummy's gate bar runs on, on a level of its own further from the diffusion, to the enable line of
the opposite switch device, so the nmos dummy sits on `wen_b` and the pmos dummy on `wen`. The plate lies over the
read band, above the island of the storage stack, and the cell is as wide as the wider band needs, or as the
plate with its margin if that is wider. A table whose plate is narrower than the bands therefore wastes height, so
a plate as wide as the bands (13.315 um for the working table below) gives the smallest cell.

The lines sit just outside the diffusion, and Magic couples a line's edge to diffusion beyond it over up to 8 um
(`sidehalo 8` in the kit's tech file), so each band carries a vss line along both of its line-side edges, over the
diffusion. With either shield alone the guide table's cell gave 0.22 to 0.24 fF between `st` and `wbus`, with both
0.147 fF. What is left comes mostly from the write switch's own contacts. Magic extracted 28 aF between the two
terminals of a lone six-finger nmos with lines, shields and contact strips taken away (its first conductor only over
each contact), and about 5 aF per finger in every variant we tried, whatever the finger width. These figures are
from `magic` runs on trial drawings outside the project, which are not committed. Only fewer, wider fingers cut
that share. The bus-side shield costs wiring capacitance on `wbus`, about 1.3 fF per cell.

The table gives what `signoff extract` wrote for each table, summed per pair of nets, and the cell's size. The
working table is the one committed for the layout (`elmpac/kits/sizes_sky130.toml`, the third planning exploration
with a 4 um read switch in two fingers); the others are `tests/cases/sizes_sky130_NAME.toml`. Each was built with
`python -m elmpac.build sky130 --sizes TABLE` and checked with a configuration of our own pointing at that build
(not committed), whose `signoff run --only drc,lvs` passed for the cell and for `prim_tiler`.

| table | write switch, dummies | cell (um) | area (um2) | `st` to `wbus` | `st` to `rbus` | wiring on `st` | wiring on `wbus` |
| --- | --- | --- | --- | --- | --- | --- | --- |
| working | 18/42 um, 12.6/23.1 um, isolated | 14.155 x 15.94 | 225.6 | 0.154 fF | 0.035 fF | 9.58 fF | 4.35 fF |
| guide | the same, 2 um read switch | 14.14 x 15.95 | 225.5 | 0.147 fF | 0.023 fF | 9.24 fF | 4.35 fF |
| narrow | 12/24 um, 8.4/13.2 um, isolated | 11.84 x 17.825 | 211.0 | 0.094 fF | 0.019 fF | 7.21 fF | 3.39 fF |
| dummies | as guide, no isolated p-well | 12.74 x 16.055 | 204.5 | 0.154 fF | 0.023 fF | 8.59 fF | 3.94 fF |
| isolated | 18/42 um, no dummies, isolated | 13.765 x 17.005 | 234.1 | 0.122 fF | 0.023 fF | 7.91 fF | 4.27 fF |
| first cut (one band) | 12/12 um, none | 13.0 x 13.505 | 175.6 | 0.102 fF | 0.130 fF | 6.14 fF | 2.90 fF |

By the estimate of the shields table above (MIM at the `ff_hot` density plus the wiring on `st`, both buses
swinging 1.38 V), the working table's 0.189 fF gives a kick of about 1.15 mV, against the 2 mV droop row. The
droop bench on the extracted cell decides, and the write-switch study has to count it.

## Magic on SG13G2

The installed SG13G2 kit carries a Magic tech file, `ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech` below
PDK_ROOT, which includes the `-cifin`, `-cifout` and `-drc` files beside it. Magic 8.3.629 loads it and names it
`ihp-sg13g2`. Magic reads a TopVia1 or Vmim over the MIM as the MIM contact and extracts `cap_cmim` with the MIM
layer as its first terminal.

`signoff help drawn` says that on SG13G2 the DRC that counts is the kit's KLayout deck (main and extra rules),
while Magic's full rules run on SKY130 only. Magic extracts the layout for LVS and for the simulated netlist on
both kits. Its traps for IHP are that Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without nSD
(7/0), that its resistors need `bar 0` and that `guard 1` turns a cap_cmim into a cap_rfcmim, that its npn
generators give GDS that the deck refuses, and that cells from KLayout's PCells are read into Magic after
`gds readonly true`. It also warns that IHP's PCells draw broken devices for a finger under 0.3 um that is no
multiple of 10 nm, and that an ntap1 must be 1 um wide for NBL.a.

## Own drawing on SG13G2

Our own MOS, tap and MIM drawing is used on SG13G2, and no SG13_dev PCell stands in. The first attempt with the
SG13G2 table (commit "SG13G2 table and the storage cell on SG13G2") passed `signoff run
signoff/pipeline_sg13g2.toml` for drc, lvs and pex. Before it, a trial drawing of a MOS pair, a MIM unit and the
cell with a draft table, checked with the kit's `run_drc.py` outside `signoff`, failed on these points, each of
which is now handled in the table or the code.

| rule | cause | handled by |
| --- | --- | --- |
| Cnt.d | the gate bar ends were measured from the 0.13 um gate, not from the wider 0.16 um contact | the bar encloses the contact row |
| TM1.a | one row of TopVia1 with its enclosure gives 1.26 um of TopMetal1, under the 1.64 um width | the top pad grows to the conductor's least width |
| MIM.c | half of MIM.b (0.3 um) was taken as the cell margin, under the 0.6 um enclosure | the margin is the larger of the two |
| pSD.b, pSD.j, Cnt.g1, Cnt.g2 | one 0.3 um implant enclosure reached into nmos and n tap Activ 0.21 um away | three implant enclosures |
| V1.c1 and metal spacing | a Via1 (0.19 um) wider than the Cont column (0.16 um) | a pad under every via on a column, and a gate bar tall enough for its via |
