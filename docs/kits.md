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

The `[xschem]` section names the kit's xschem set-up under `PDK_ROOT`, its nmos, pmos and MIM symbols there, and
the attributes that the schematics give each device (see the schematics document). It is kept apart from
`[devices]`, whose instance parameters the sizing decks write, because the kit symbols take their own names and
units (`W`, `L` and `mult` in um on SKY130, `w`, `l` and `m` with a unit on SG13G2).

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
edge and the `st` contacts along its upper edge. The read band is its mirror image above it, with the read switch,
`st` along its lower edge and `rbus` along its upper edge. So one `st` line runs between the bands and no storage
wiring crosses a bus. Each column is contacted once, at its own line, as on one band. Across the row the nmos of
the write switch and its dummy stand first (in the isolated p-well where there is one, with its p tap on `vpw`),
then every pmos in one n-well with the n tap, then the read nmos beside a p tap on vss at the right edge. Each
dummy's gate bar runs on, on a level of its own, to the enable line of the opposite switch device, so the nmos
dummy sits on `wen_b` and the pmos dummy on `wen`.

The same table can be drawn in several ways, and `pipeline.draw` draws every one and keeps the cell of least area.
Of two cells alike it keeps the one that comes first in the table below, which puts less junction on `st` and
couples `st` less to `rbus`.

| choice | first | second |
| --- | --- | --- |
| dummies | beside their switches in the write band | in the read band |
| read switch, where the read band holds no dummies | beyond the write pmos | above them |
| plate | above the storage island, over the read band | below it, over the write band |

A table of few wide fingers and a wide plate, such as `tests/cases/sizes_sky130_wide.toml` (7 um switch fingers,
a 16.19 um plate), comes out with the dummies beside their switches and the plate below the island. The plate
then lies over the write band and is contacted along its top edge, and the bands are raised until the plate fits
between the bottom edge and the island. A table of many narrow fingers, such as the guide table, keeps its dummies
in the read band, where they stand in their own columns beside the read switch and the cell stays narrower.

A dummy beside its switch stands on the switch's diffusion, left of it, and shares the switch's first column, which
is on `st`. Where the finger widths differ (7 um against 6.3 and 3.94 um on the wide table), the diffusion steps in
that column. The taller device's diffusion keeps the poly spacing (poly.4, 0.075 um) from the shorter device's gate
and still reaches 0.25 um past its own (poly.7), so the shared column is 0.325 um long, and it is contacted once,
by the shorter device. The dummy's outer column is 0.265 um long, with its contact enclosed by 0.04 um along the row
(licon.5a) and 0.06 um across it (licon.5c). Dummies in the read band keep the usual 0.285 um end columns, because
the 40 nm that the short ends take off moved the read switch, and on the guide table Magic then coupled `st` about
1 aF more to each bus.

The read switch beyond the write pmos keeps its `rbus` columns from facing the write band's storage contacts
across the storage row. Its n tap stays over the write pmos by the n-well's width, so the two bands' wells join,
and its implant keeps the implant spacing from the write pmos' one. A read device of an even number of fingers has
`st` on its inner columns, which are one fewer than the outer ones. The read band is as tall as the read fingers
plus a bus line and its spacing, so that the shield beside `rbus` lies over field, because with the shield over the
read switch's diffusion Magic couples the `rbus` line's edge to its `st` columns. On the wide table, with `st` still
on the read switch's outer columns, `signoff extract` gave these couplings between `st` and `rbus`: 0.036 fF with
the read switch above the write pmos and the shield over its diffusion, 0.033 fF with the read band 0.6 um taller
than the fingers, 0.026 fF with the read switch beyond the write pmos, and 0.023 fF with that and the band 0.3 um
taller. With the band 0.37 um taller, as drawn, and `st` on the inner column, it is 0.024 fF.

The lines sit just outside the diffusion, and Magic couples a line's edge to diffusion beyond it over up to 8 um
(`sidehalo 8` in the kit's tech file), so each band carries a vss line along both of its line-side edges. With
either shield alone the guide table's cell gave 0.22 to 0.24 fF between `st` and `wbus`, with both 0.147 fF. What
is left comes mostly from the write switch's own contacts. Magic extracted 28 aF between the two terminals of a lone
six-finger nmos with lines, shields and contact strips taken away (its first conductor only over each contact), and
about 5 aF per finger in every variant we tried, whatever the finger width. These figures are from `magic` runs on
trial drawings outside the project, which are not committed. Only fewer, wider fingers cut that share. The bus-side
shield costs wiring capacitance on `wbus`, about 1.3 fF per cell.

No via may come near the plate from below (capm.8 in Magic's rules), so the p taps' stacks down to the bottom plate
stand in the band that the plate leaves free. The deep n-well under the isolated p-well reaches down to 0.4 um
above the cell's bottom edge, under its frame of n-well, whatever height the bands are raised to (see the primitives
document for the tiler's joins). A cell's n-well that does not join the deep n-well of the neighbour mirrored onto
its top or right edge must keep 4.5 um from it (nwell.7). So where no n-well reaches that edge, the cell grows until
every n-well box clears the deep n-well by that much in x or in y (`pipeline.clear_of_deep_nwell`). The wide table
without this check failed nwell.7 in the three by three `prim_tiler` with the plate below and the read switch above
the write pmos.

### Sizes and couplings per table

The table gives what `signoff extract` wrote for each table, summed per pair of nets, and the cell's size. The
working table of the earlier layout work is the third planning exploration with a 4 um read switch in two fingers
(not committed), the wide table is attempt A34 of the SKY130 study, and the others are
`tests/cases/sizes_sky130_NAME.toml`. Each was built with `python -m elmpac.build sky130 --sizes TABLE` and checked
with a configuration of our own pointing at that build (not committed), whose `signoff run --only drc,lvs,pex`
passed for the cell and for `prim_tiler`. The guide, narrow, dummies and first-cut cells are the same as before, to
the last shape of every layer (KLayout XOR of the two builds).

| table | write switch, dummies | cell (um) | area (um2) | `st` to `wbus` | `st` to `rbus` | wiring on `st` | wiring on `wbus` |
| --- | --- | --- | --- | --- | --- | --- | --- |
| wide | 21/42 um, 18.9/23.64 um, isolated | 17.03 x 14.065 | 239.5 | 0.050 fF | 0.024 fF | 9.68 fF | 4.46 fF |
| wide, before | the same | 17.03 x 20.18 | 343.7 | 0.080 fF | 0.026 fF | 9.39 fF | 4.43 fF |
| working | 18/42 um, 12.6/23.1 um, isolated | 14.155 x 15.94 | 225.6 | 0.146 fF | 0.033 fF | 9.26 fF | 4.35 fF |
| working, before | the same | 14.155 x 15.94 | 225.6 | 0.154 fF | 0.035 fF | 9.58 fF | 4.35 fF |
| guide | the same, 2 um read switch | 14.14 x 15.95 | 225.5 | 0.147 fF | 0.023 fF | 9.24 fF | 4.35 fF |
| narrow | 12/24 um, 8.4/13.2 um, isolated | 11.84 x 17.825 | 211.0 | 0.094 fF | 0.019 fF | 7.21 fF | 3.39 fF |
| dummies | as guide, no isolated p-well | 12.74 x 16.055 | 204.5 | 0.154 fF | 0.023 fF | 8.59 fF | 3.94 fF |
| isolated | 18/42 um, no dummies, isolated | 13.765 x 16.165 | 222.5 | 0.123 fF | 0.021 fF | 7.90 fF | 4.39 fF |
| isolated, before | the same | 13.765 x 17.005 | 234.1 | 0.122 fF | 0.023 fF | 7.91 fF | 4.27 fF |
| first cut (one band) | 12/12 um, none | 13.0 x 13.505 | 175.6 | 0.102 fF | 0.130 fF | 6.14 fF | 2.90 fF |

The isolated table now has its plate below the island. Its `st` to `wbus` coupling grew by 0.3 aF and its wiring on
`wbus` by 0.12 fF, against 12 um2 less area. By the estimate of the shields table above (MIM at the `ff_hot` density
plus the wiring on `st`, both buses swinging 1.38 V), the working table's 0.179 fF gives a kick of about 1.1 mV,
against the 2 mV droop row. The droop bench on the extracted cell decides.

The wide table's plate is wider than its devices, so its cell is as wide as the plate. A narrower, longer plate of
the same 255 fF gives a smaller cell, the least at a width of 12.1 um: 12.94 x 16.895 um, 218.6 um2, against 239.5
um2 at 16.19 um. That cell has its dummies beside their switches and its plate below the island, but its read
switch above the write pmos, and `signoff extract` gave 0.045 fF between `st` and `rbus` (0.050 fF to `wbus`, 8.26
fF of wiring on `st`), and `signoff run --only drc,lvs,pex` passed for it and its `prim_tiler`. With the read switch
kept beyond the write pmos the least is 234.9 um2 at 15.4 um. These areas come from `pipeline.draw` with the
table's `mim_width` changed in 0.5 um steps from 8 to 19.5 um and in 0.05 um steps from 11.8 to 12.4 um, and from
`pipeline.draw_bands` with the read switch apart in 0.1 um steps from 10 to 17.9 um. Only the 12.1 um cell went
through `signoff`.

### Junctions on `st` in Magic's netlist

Magic extracts a device whose source and drain are one net, as every dummy's are, with one terminal that carries
the device's junction and a second that carries none. Its netlist writer fills a terminal without a junction with
the whole net's diffusion of that type, once per net, on top of what every device's own terminals already carry
(the fallback in `spcnAP` of `ext2spice.c`). So the first dummy of each type on `st` gets all of `st`'s diffusion of
that type again, and the perimeter it gets includes every gate edge on `st`, which the models (`permod = 1`) then
take as sidewall, because they subtract only that one device's width. The layout cannot avoid this while a dummy
has both ends on `st`, so only less diffusion on `st` reduces it.

The table gives the area and perimeter that `signoff extract` wrote on `st`, summed over every terminal, and in
brackets the part that Magic wrote once on the first dummy. On the wide table the shared columns, the short dummy
ends and the read switch's `st` on its inner column took 4.4 um2 of n diffusion and 3.9 um2 of p diffusion off.
The guide table keeps its drawing, because the dummies beside their switches would make its cell 281 um2.

| table | nfet area | nfet perimeter | pfet area | pfet perimeter |
| --- | --- | --- | --- | --- |
| wide, before | 22.01 (12.78) um2 | 163.5 (94.9) um | 30.88 (17.38) um2 | 231.4 (130.5) um |
| wide | 17.56 (10.22) um2 | 130.0 (75.2) um | 26.94 (15.36) um2 | 202.6 (115.5) um |
| guide, before and now | 14.58 (8.40) um2 | 113.1 (65.2) um | 25.78 (14.75) um2 | 200.1 (114.4) um |

By device on the wide table, with the node total counted with the dummy it is written on, the dummies carry 13.65
um2 and 101.5 um (n) and 19.16 um2 and 145.0 um (p), against 16.34 um2 and 121.3 um and 21.26 um2 and 160.0 um
before, the write switch 3.07 um2 and 21.9 um (n) and 6.94 um2 and 51.0 um (p), against 3.96 and 29.1 and 7.91 and
58.3, and each read device 0.84 um2 and 6.6 um, against 1.71 um2 and 13.1 um.

What this costs the settling row was measured with `signoff sim` of the `settling` bench at `ss_hot` and 27 C on a
copy of the extracted netlist in which the node total was replaced by the dummy's own second half (a configuration of
our own with `extracted` pointing at it, not committed). The wide table's cell as drawn before reads 0.616 mV as
extracted and 0.398 mV so corrected, and as drawn now 0.530 mV and 0.369 mV.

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
