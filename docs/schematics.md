# Schematics

Every cell of both kits has an xschem schematic, written by `elmpac/schematic.py` from the same sizes table as its
layout but apart from the layout code. LVS compares each layout with the netlist that xschem writes from that
schematic, so the two views meet only in the sizes table.

## What is written

`make schematics KIT=sky130` (or `python -m elmpac.schematic sky130`) rewrites `xschem/sky130/`, and without
`KIT` it rewrites both kits' folders:

| file | contents |
| --- | --- |
| `pipeline_cell.sch` | the storage cell: the write switch, its storage-side dummies where the table has them, the MIM on the storage node `st`, and the read switch, from left to right |
| `pipeline_cell.sym` | the storage cell's symbol, its pins in the cell's port order, for the tiler, the slice and the benches |
| `pipeline_slice.sch` | the 8 x 16 slice: 128 storage cells placed by their symbol, 8 channels in rows and 16 columns, each named by its place (`xr3c12` is channel 3, column 12) |
| `pipeline_slice.sym` | the slice's symbol, its pins in the slice's port order, for the slice benches |
| `prim_*.sch` | the primitive test cells, of which `prim_tiler` places nine storage cells by the symbol |
| `xschemrc` | loads the kit's own xschemrc from `PDK_ROOT` and adds this folder to the symbol path |

Each file says in its header that it is generated and which table it came from. The devices are the kit's own
symbols: `sky130_fd_pr/nfet_01v8.sym`, `pfet_01v8.sym` and `cap_mim_m3_1.sym` on SKY130, and
`sg13g2_pr/sg13_lv_nmos.sym`, `sg13_lv_pmos.sym` and `cap_cmim.sym` on SG13G2. Which symbol and which attributes
each device gets is the `[xschem]` section of the kit table. Fingers are written as `m` (as `mult` on SKY130, whose
symbol writes `m` from it), one finger's width each, because the layout draws separate fingers and the SKY130
models bin an `nf` device by its total width. The storage node is a wire that every device on it joins, and
the other nets are joined by labels. The ports are xschem pins, numbered (`sim_pinnumber`) in the cell's port
order.

The two kits' storage cells differ in one port. SKY130's write nmos and its dummy sit in an isolated p-well with
its own port `vpw` (last), which SG13G2 has no deep n-well for. So each kit has a symbol of its own, and both
symbols give the common eight ports in one order.

In the slice, each cell sits on its channel's `wbus[N]` and `rbus[N]` and on its column's four enables
(`wen[M]`, `wen_b[M]`, `ren[M]`, `ren_b[M]`), as `pipeline.slice_nets` gives them. The slice's ports follow
`pipeline.slice_ports` (buses by channel, enables by column, then the supplies), and xschem keeps the brackets in
the netlist. The layout's dummy MIM ring has both plates on `vss`, which LVS drops, so the schematic leaves it
out. `prim_tiler` and the slice are placed by the same code, and both symbols come from one writer, which widens
the box where long pin names would meet (the slice's symbol is 180 wide, the cell's 120).

To open a schematic: `cd xschem/sky130 && xschem --rcfile xschemrc pipeline_cell.sch`, with `PDK_ROOT` set.

![The SKY130 storage cell](sky130_pipeline_cell.svg)

![The SG13G2 storage cell](sg13g2_pipeline_cell.svg)

Both pictures are drawn by xschem from the committed schematics (`make pictures`).

## Netlists

The build (`make`) writes each kit's schematics into `build/KIT/xschem/`. xschem then netlists each cell into
`build/KIT/netlist/CELL.spice` as a `.subckt` of the cell:

    xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o OUT -N CELL.spice CELL.sch

The build makes `~/.xschem` first, because xschem can exit without a netlist where HOME has none, and passes
`set undo_type memory`, because runs started together can also exit without one. The build stops, naming the
cell, when xschem is not on PATH, when `PDK_ROOT` is not set, when xschem exits with an error, when its netlist is
missing or has no `.subckt` of the cell, and when the netlist misses a symbol (xschem then writes
`IS MISSING` in place of the instance). `.ci/run` installs Debian's xschem where the machine has none, and checks
that both kits' xschemrc files are under `PDK_ROOT`.

Every `signoff` configuration reads its schematics from these netlists (`schematic =
"build/KIT/netlist/{cell}.spice"`). Its `[[rebuilt]]` entries compare the committed files of `xschem/KIT/` with
the ones the build has just written, so CI fails when a committed schematic is stale.

## Checks

`tests/test_schematic.py` netlists each generated schematic with xschem and compares it with the devices, nets,
widths, lengths and multipliers that a wiring written in the test and the sizes table give, on both kits, for the
kit's own tables and three SKY130 case tables. A copy with the write nmos one um wider and a copy with the write
switch's two gate labels exchanged each fail that comparison, for that device alone. An unknown kit (`nokit`)
and a table without `read_p`, `write_n` or `mim_ff` each stop with the entry's name. A stand-in for xschem that
writes no netlist, an empty one, or exits with an error stops the netlisting with the cell's name.

For the slice, the tests check on both kits that xschem's `.subckt` lists the ports in the slice's order with
their directions, and that it holds 128 storage cells and nothing else, each joined as `pipeline.slice_nets` gives
for its place. A sheet that places the slice's symbol once must list the same ports in the same order. The
storage cell's symbol is compared with two copies in `tests/cases/`, without and with `vpw`, so a change to the
shared symbol writer that moves the cell's pins fails.

In `.ci/run` on a fresh clone of commit 4c27a1b, LVS passed every laid-out cell of every configuration against
these netlists, and `rebuilt` passed every committed file. The slice passed LVS against its netlist on both kits in `.ci/run` on a
fresh clone of 46fdf96.

The xschem netlist was compared with the former direct SPICE writer on one bench, `benches/prim_tgate_ron.sp` at
`ss_hot`, run by `benches/try_schematic.py` on each netlist in turn:

| kit | xschem netlist | former direct writer | extracted cell (`.ci/run` at commit 4c27a1b) |
| --- | --- | --- | --- |
| SKY130 | 1691.3 ohm (`W=7 m=3`, `W=7 m=6`) | 1685.8 ohm | 1683.4 ohm |
| SG13G2 | 1572.6 ohm (`w=4u m=3`, `w=4u m=4`) | 1572.6 ohm (`w=12u ng=3`, `w=16u ng=4`) | 1572.6 ohm |

On SG13G2, fingers written as `m` and as `ng` read the same. On SKY130 the xschem netlist reads 0.3 % higher,
because the kit's symbol gives every device its template's junction and series-resistance expressions (`ad`,
`as`, `pd`, `ps` for a 0.29 um diffusion, `nrd`, `nrs`), which the direct writer left out.

## Limits and what is not done

- The SKY130 netlist's junction areas are the kit symbol's defaults, not the drawing's, so a simulation of the
  schematic netlist (`try_schematic.py` without `--netlist`) differs slightly from one of the drawn cell. The
  `signoff` benches simulate the extracted cell and are not affected. The sizing study writes its own decks
  (`devices.mos_line`, with junctions from `devices.drawn`), not these netlists. On SG13G2 it still writes
  fingers as `ng`, which read the same as `m` in the comparison above.
- The 8T bitcell and the register file are not built, so they have no schematics or symbols.
