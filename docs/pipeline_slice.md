# The 8 x 16 pipeline slice

The slice is the storage cell tiled 8 channels high and 16 columns wide by the mirrored tiler, with a ring of
dummy plates, the supply straps and two guard rings around it. `pipeline.draw_slice` draws it on both kits from
the same sizes table as the cell, and `elmpac.schematic` writes its xschem schematic (128 instances of the
cell's symbol) and its own symbol. Both pipeline configurations sign it off with wire resistance
(`parasitics = "rc"`), because the channel buses run the whole width of the slice.

## Floorplan

Channel 0 is the bottom row and column 0 the left column. Each channel's `wbus` and `rbus` run along its row
and leave the slice at the left edge, which is where the shaper drives them. Each column's four enables run up
its column and leave at the bottom edge, towards the column drivers. Odd columns are mirrored in x and odd
rows in y, and both counts are even, so all four outer edges of the array show either the cell's left edge or
its bottom edge. Everything around the array is therefore placed from those two edges of the cell.

From the array outward:

1. **Dummy plates.** Four MIM strips with both plates on `vss` stand exactly where the plates of mirrored
   neighbours would be (the cell's plate inset from its left and bottom edges, mirrored about the array's edge),
   so every edge cell sees the same gap to a capacitor as an inner one. Each strip's top plate is contacted
   and tied down to the bottom-plate sheet outside it, and its top conductor keeps the top conductor's spacing
   from the edge cells'. On SG13G2 that moves it 25 nm out past the strip's inner edge, since TopMetal1 needs
   1.64 um. LVS drops the dummies as shorted devices, so the schematic has none. They are narrower than a cell,
   as only their inner edge matters.
2. **Supply straps.** The cells do not join their `vdd` lines, so a strap on the bus conductor runs below and
   above the array and takes every column's `vdd` line through a via. On SKY130 a second pair of straps does the
   same for `vpw`, the bias of the write nmos' isolated p-well. The `vdd` straps run on across the substrate
   ring to the n-well ring's own `vdd` line.
3. **Bottom-plate sheet.** The cells' `vss` sheet carries on over the dummies and the substrate ring.
4. **Substrate ring** of p taps, tied up to the sheet once per column along its bottom and top sides and once
   per channel along its left and right sides. A tie that would come too near an enable (below) or a bus (on
   the left) is moved along the ring until it clears it.
5. **n-well ring** of n taps on `vdd`, in its own well ring, under a `vdd` line of its own that it is tied to
   at the same pitch. The line is on the bus conductor below, above and on the right, and on the crossing
   conductor on the left, where the buses leave. The ring's well keeps the kit's n-well spacing from the cells'
   wells, and on SKY130 4.5 um from the cells' deep n-wells (nwell.7), which sets the gap between the two rings
   there.

The boundary is the n-well ring's well grown by half the n-well spacing, so two slices can abut.

## Ports

| port | direction | layer (SKY130, SG13G2) | where |
| --- | --- | --- | --- |
| `wbus[7:0]` | input | met1, Metal2 | left edge, on the channel's row |
| `rbus[7:0]` | output | met1, Metal2 | left edge, on the channel's row |
| `wen[15:0]`, `wen_b[15:0]`, `ren[15:0]`, `ren_b[15:0]` | input | met2, Metal3 | bottom edge, on the column's lines |
| `vdd` | n-well bias (VDD - 0.2 V on SKY130) | met1, Metal2 | the lower `vdd` strap |
| `vss` | ground | met3, Metal5 | the bottom-plate sheet below the array |
| `vpw` (SKY130 only) | bias, held at 0.3 V | met1 | the lower `vpw` strap |

The column enables must be driven as the storage cell's datasheet states.

`lef/KIT/pipeline_slice.pins` lists every pin with its direction, use, layer and box in um, as a LEF abstract
will give it. `python -m elmpac.views.pins` writes it from the layout, and the build writes the same file,
which `signoff` compares with the committed one (`[[rebuilt]]`). The LEF itself is not written yet.

## Area

Cells abut at exactly their boundary, so the area per cell is the cell's own. The rest is edge overhead, which
a full 128 x 160 array spreads over 160 times more cells. The two last columns are a hand calculation from the
edge widths of the same layout.

| kit | slice (um) | slice area | array area (128 cells) | edge, each side x / y (um) | edge overhead | same edge on 128 x 160 |
| --- | --- | --- | --- | --- | --- | --- |
| SKY130 | 278.27 x 122.43 | 34,069 um2 | 29,661 um2 (231.73 each) | 5.575 / 5.695 | 4,408 um2 (14.9 %) | 1.06 % |
| SG13G2 | 250.77 x 155.87 | 39,088 um2 | 33,905 um2 (264.88 each) | 4.985 / 7.535 | 5,183 um2 (15.3 %) | 1.09 % |

The slice and cell areas are the `area_um2` figures of `signoff run` on 07c0c42.

## Sign-off

On 07c0c42 both pipeline configurations pass DRC (the kit's KLayout deck, and Magic's full rules on SKY130,
without density, as the slice is not a finished tile), LVS and extraction for the slice. The ring check
(`make check-rings`) finds both rings closed on both kits, and the `guard_ring_open` fault, which deletes the top
segment of the substrate ring, is caught in both configurations.

`signoff extract signoff/pipeline_KIT.toml pipeline_slice` on 07c0c42, twice on one core (the time includes
the LVS match):

| kit | MOS devices | MIM devices | resistors | capacitors | time |
| --- | --- | --- | --- | --- | --- |
| SKY130 | 2,816 (1,024 nfet, 1,792 pfet) | 132 | 33,490 | 10,216 | 24.8 and 28.2 s |
| SG13G2 | 1,408 (640 nmos, 768 pmos) | 132 | 8,088 | 10,668 | 33.5 and 35.3 s |

Magic extracts every finger as its own device, 22 per cell on SKY130 and 11 on SG13G2. The 132 MIM devices are
the 128 storage plates and the four dummy strips.

## Not done yet

The slice has no benches yet, so the `slice_` rows of both specifications stand in `signoff/pending` without a
figure from the extracted slice. The figures there come from the sizing study's schematic channel row. The
slice has no LEF and no datasheet yet.
