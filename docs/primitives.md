# Primitives

Every primitive is drawn from the kit table alone, so one call gives the same structure on SKY130 and SG13G2.
Each has a small test cell with its own schematic, signed off in `signoff/primitives_sky130.toml` and
`signoff/primitives_sg13g2.toml` for DRC, LVS and extraction.

| primitive | module | test cell | what the test cell holds |
| --- | --- | --- | --- |
| MOS device | `mos` | (in all of them) | fingers with contact columns of the first conductor and a gate bar below the diffusion |
| transmission gate | `tgate` | `prim_tgate` | the storage cell's write switch with a p tap and an n tap in the switch's well |
| MIM unit and dummy ring | `mim` | `prim_mim` | the storage cell's plate, contacted along its middle, inside four dummy plates whose both plates are on vss |
| substrate guard ring | `ring` | `prim_ring_substrate` | a closed ring of p taps on vss around an nmos |
| isolated p-well | `ring` | (in `pipeline_cell` where the table isolates the write nmos) | a deep n-well under the p-well, with a frame of n-well over its edge |
| n-well guard ring | `ring` | `prim_ring_nwell` | a closed ring of n taps on vdd in a ring of n-well, around an nmos with its own p tap |
| dummy devices | `dummy` | `prim_dummies` | a two-finger nmos between two one-finger dummies, each with drain, gate and source joined on the first conductor and tied to the p tap beside it |
| mirrored tiler | `tiler` | `prim_tiler` | three rows and three columns of the storage cell, odd columns mirrored in x and odd rows in y, so that every kind of abutment occurs, and the deep n-wells that face across an edge joined |
| via stacks | `via` | (in all of them) | cut arrays and pads between any two conductors of the stack |

The dummy ring of `prim_mim` stands at the MIM spacing around one plate. `mim.dummy_frame` draws the same
dummies around any box, and can hold their top conductor further out than their inner edge. The slice puts one
around its array, where the plates of mirrored neighbours would be (see the slice's document).

A MOS device's end columns can be drawn other than the usual (`mos.End`): shorter where the column's one contact
sits near a line, so the diffusion encloses it by the larger enclosure across the column and only the smaller one is
needed along the row (`mos.lean_ends`, 0.265 against 0.285 um on SKY130), or left without a contact where a
neighbour on the same diffusion contacts the column. The gates stay where the usual drawing puts them, and a device
drawn without ends is the same as before. Only the storage cell's dummies use this (see the kits document).

LVS drops the dummies of `prim_dummies` and `prim_mim` as shorted devices, so their schematics hold only the
live device. `prim_tiler` checks the storage cell's abutment on both kits. With two by two cells, two cells
never met at their left edges or at their bottom edges. At three by three, SKY130's Magic rules found the read
nmos more than 15 um from any p tap (LU.2), because the n-wells of a column of cells join into one strip that no
substrate path crosses, and the poly contact markers of cells mirrored onto their bottom edges came closer than
npc.2 allows. A check of every layer's distance to the cell edges (run by hand, not committed) found two more:
SG13G2's TopMetal1 over the storage stack 0.69 um from the bottom edge, half of TM1.b short, and SG13G2's
Metal1 pad over the left p tap 0.04 um from the left edge. The cell now has a second p tap right of the read
switch, and every layer keeps half its spacing from an edge or runs on to it, which the three by three
`prim_tiler` passes in DRC on both kits. Its buses join along the rows and
its enables along the columns, and each column's vdd line is labelled `vdd` and joined one level up. Where the
cell has an isolated p-well, each column's vpw line is labelled `vpw` and joined one level up the same way.

## Isolated p-well

`ring.isolated_pwell` cuts a p-well off from the substrate. It draws a deep n-well under the box it is given,
grown by the kit's enclosure of an n-well hole (nwell.6, 1.03 um on SKY130), and a frame of n-well over the deep
n-well's edge, from that enclosure inside to the n-well's enclosure of the deep n-well outside (nwell.5, 0.4 um).
The frame has no taps of its own. It is meant to merge with a tapped n-well, which in the storage cell is the
pmos well, so Magic's n-well to deep n-well spacing (nwell.7, 4.5 um) never applies within a cell. It does
apply to the n-well of a neighbour that does not join this one, which the storage cell keeps far enough away (see
the kits document). A p diffusion
may not straddle the deep n-well's edge (dnwell.5), so the cell keeps its pmos the n-well's enclosure of a p
diffusion (0.18 um) outside it. SG13G2 has no deep n-well for its low-voltage devices, and its table gives
`"none"` for the layer and the four rules.

The deep n-well ends 0.4 um inside the cell's left and bottom edges, under the frame, also where the storage
cell raises its bands to make room for the plate below them. Cells mirrored onto those
edges bring their deep n-wells within 0.8 um of each other, under 6.3 um of dnwell.3, so `tiler.close_gaps`
fills every gap under the kit's spacing between the tiled cells' deep n-wells, which lie under the merged frames
there. Towards the right and top edges the cell keeps its deep n-well half of dnwell.3 away, so those gaps stay
open. We checked `prim_tiler` of the guide table (`tests/cases/sizes_sky130_guide.toml`) with `signoff run --only
drc` on a configuration of our own pointing at that build (not committed). Without the joins the deep n-well
spacing failed at 8 places in the KLayout deck (which calls it dnwell.2) and at 8 in Magic (dnwell.3), and with
them the tiler passed.

## Own rows

The primitive configurations add two rows of our own, derived from the storage cell's specification.

| row | bench | limit | derived from |
| --- | --- | --- | --- |
| `tgate_ron` | `benches/prim_tgate_ron.sp`, worst on-resistance from 0.3 V to VDD - 0.3 V in 10 mV steps | 3860 ohm (SKY130), 4040 ohm (SG13G2) | settling: a 0.6 V step within 0.5 mV in 12.5 ns is 7.09 time constants, so (2 kOhm + Ron) x C must stay under 1.763 ns with C at the high-cap corner (300.4 fF on SKY130, 291.3 fF on SG13G2) |
| `mim_cap` | `benches/prim_mim_cap.sp`, top plate to vss at 1 MHz | at least 211 fF | noise: kT/C at 70 C within (150 uV)^2 needs 210.6 fF |

In `signoff run signoff/primitives_sg13g2.toml` both rows are met at every corner, with 1573 ohm at `ss_hot`
and 262.4 fF at `ff_hot` as the worst figures for the sized cell (3338 ohm and 239.8 fF for the first cut). In `signoff run signoff/primitives_sky130.toml` `mim_cap` was met
(234.3 fF at `ff_hot`), and `tgate_ron` missed at `ss_hot` with 4791 ohm. The first-cut SKY130 write switch is
therefore too weak by this single time constant estimate, and the row stands in `signoff/pending` until the SKY130
write-switch study resizes it. The settling bench agrees: the lone first-cut SKY130 cell leaves 1.10 mV at
`ss_hot` and 15.7 mV at 27 C on the step from 1.32 V to 0.85 V (`python -m elmpac.sizing study sky130 --report`,
`docs/sizing.md`). The review deck's 0.081 mV (`benches/review/settling_ss.spice`) came from steps centred on
mid-supply, which miss the weak zone. With the working table of the layout work (the third planning
exploration's 18/42 um switch, bodies on the rails as `prim_tgate` has them) `tgate_ron` read 1880 ohm, met, in
`signoff run signoff/primitives_sky130.toml`, which then failed only because the pending row had nothing left
under it.

## Ring closure

`elmpac/checks/ring_closure.py` reads a GDS and the list of rings that the generator wrote beside it
(`CELL.rings.json`). Each entry describes one ring, with lengths in um and boxes as [left, bottom, right, top]:

| Key | Value |
|---|---|
| `name` | the ring's name, unique in the list |
| `layer` | [layer, datatype] of the ring's shapes |
| `inside` | a point strictly inside `inner` |
| `inner` | the box the ring surrounds |
| `outer` | the ring's outer edge, clear of `inner` on every side |

The ring's frame is `outer` less `inner`, and its own shapes are the merged shapes of its layer clipped to that
frame. The ring is closed when one polygon of its own shapes holds the inside point in a hole. Contents and other
rings outside the frame do not count, so nested rings on one layer (a substrate ring inside an n-well ring, both
on the tap layer) each get their own verdict. A ring with nothing drawn in its frame is reported missing, and an
open ring is reported at the centre of the largest undrawn piece of its frame, as in
`guard ring substrate of prim_ring_substrate is open at (1.140, 2.640)`, which is what the check printed for the
SKY130 cell built from a copy of the project with the planted fault below applied (the middle of the missing top
strip). When every ring is closed the check prints
`ring closure: N rings closed in CELL` and exits with 0. A failed ring gives exit code 1. An input it cannot judge
(an unreadable GDS or rings list, a missing or malformed key, a repeated name, an empty list) gives exit code 2
and one line that names the file and, for the rings list, the entry. `make check-rings` runs it on every listed
ring of both kits in CI.

The planted fault `guard_ring_open` (`tests/faults/guard_ring_open.patch`) deletes the top segment of the
substrate ring in the generator. It is a `[[fault]]` of both primitive configurations, with the ring check as its
command, and both runs catch it.
