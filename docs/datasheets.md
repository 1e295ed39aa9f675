# CACE datasheets

Each kit's storage cell has a CACE datasheet, `cace/KIT/pipeline_cell.yaml`, which CACE 2.13.0 (the PyPI
package, pinned in `pyproject.toml`) runs in batch. The datasheets themselves are in
[`pipeline_cell_sky130.md`](pipeline_cell_sky130.md) and [`pipeline_cell_sg13g2.md`](pipeline_cell_sg13g2.md).
This page explains how they are made and how far CACE and `signoff` agree.

## What is written

`make cace` (`python -m elmpac.cace`) writes everything under `cace/KIT/` from three sources, so none of it is
edited by hand:

| file | written from |
| --- | --- |
| `pipeline_cell.yaml` | every row of `signoff/pipeline_KIT.limits.toml` whose cell is `pipeline_cell`, the area row, and the configuration's own `read` row, each at its limit and corner points |
| `templates/NAME.sch` | the xschem testbench of `elmpac.benches` for the parameter's bench, so its stimulus and measurement code is `benches/BENCH.sp` unchanged |
| `corners.spice` | a `.lib` section for each corner point of a row, holding the kit's model files as `signoff` loads them, the supply and the temperature |
| `spiceinit` | `signoff`'s own ngspice options, with the kit's model folder under `PDK_ROOT` on the sourcepath |

The build writes the same files into `build/KIT/cace/`, and the `[[rebuilt]]` entries of
`signoff/pipeline_KIT.toml` fail CI when the committed ones differ.

A template adds two things to the testbench. A third code block selects the corner point
(`.lib .../corners.spice CACE{corner}`), the seed and the cell netlist (`.include CACE{DUT_path}`). The
measurement block gets a few lines just before `.endc` that write the run's figures, in volts, into the result
file that CACE reads, together with the vectors of its plot. The settling template runs the worst step once more
for its waveform, and the noise template takes the spectrum of the second noise run (plot `noise3`).

## Corner points

A locked corner ties the process to one supply, one temperature and one res and cap corner, while CACE
enumerates each condition separately. So the datasheet has a single condition, `corner`, whose values are the
points at which `signoff` runs the row:

| point | used by | is |
| --- | --- | --- |
| `tt`, `ss_hot`, `ff_hot`, `sf_hot`, `fs_hot` | settling, noise and noise_ktc, transfer | the locked corner as it stands |
| `CORNER_temp_27`, `CORNER_temp_70` | droop, read (`at = {temp = [27, 70]}`), and `ss_hot_temp_27` for settling_cold and transfer_cold | the locked corner at that temperature |
| `tt_mismatch` | pedestal | `tt` with the kit's mismatch models (`MC_MM_SWITCH=1` on SKY130, the `_mismatch` sections on SG13G2) |

The pedestal parameter runs seeds 1 to 30 at `tt_mismatch` (the `seed` condition, collated), as `signoff`'s
samples do. CACE itself takes only the minimum, maximum, median or average of a figure, so
`cace/scripts/sigma.py` turns the 30 pedestals into their standard deviation, with n - 1 in the denominator as
`signoff`'s `statistic = "sigma"` takes it.

## Running them

`make datasheets` (`python -m elmpac.datasheets`) runs CACE on both kits and both netlist sources:

- `schematic`: CACE netlists `xschem/KIT/pipeline_cell.sch` itself.
- `pex`: the netlist of `signoff extract`, the one that the sign-off runs simulate, copied to where CACE looks
  for its pex netlist after the layout is written. CACE then skips its own extraction of the pex netlist. It
  still extracts a `layout` netlist with Magic, which no parameter uses.

CACE is run with `--nofail`, so that it writes the report with its plots even where a row fails, and with that
flag it always exits 0. It also exits 0 when it cannot read the datasheet. The verdict therefore comes from the
summary that CACE leaves in its run folder: every row must read `Pass`, and only the area row may read `Skip`
on the schematic, where CACE measures no layout. A run without a summary fails. The reports are in
`build/cace/KIT/report/` (`pipeline_cell_SOURCE.md` with the plots beside it, and `summary_SOURCE.md`).
A whole `make datasheets` took about 3 minutes on two cores (on commit ba227af).

`python -m elmpac.datasheets --figures` copies four plots of the last extracted run of each kit, shrunk, into
`docs/datasheets/`.

## CACE against signoff

`make cace-check`, part of `make test`, holds one typical figure of each datasheet against `signoff`. For each
kit, `elmpac.checks.cace_signoff` cuts the datasheet to the `transfer` parameter at `tt`, runs CACE on it with
`--source schematic`, and runs `signoff sim signoff/pipeline_KIT.toml transfer --schematic --corner tt`. The two
figures must agree within 5 % of `signoff`'s. Both commands simulate the same deck on the same schematic
netlist with the same model files, so they agree to CACE's rounding:

| kit | CACE | `signoff sim` | difference |
| --- | --- | --- | --- |
| SKY130 | 1.417 mV | 1.41713 mV | -0.01 % |
| SG13G2 | 0.658 mV | 0.657505 mV | +0.08 % |

These figures come from `make cace-check` on commit ba227af. The check takes about 7 s for SKY130 and 5 s for
SG13G2. Its tests (`tests/test_cace.py`) hold cases 10 % apart and just past 5 % in both orders, a missing,
garbled or unjudged figure on either side, and a run that leaves no summary.

The extracted figures were not compared row by row in a test. In the runs of the datasheets they equal the
sign-off figures to the digits that CACE prints, because CACE simulates the same netlist. The area differs:
CACE takes Magic's bounding box of the GDS (266.074 um2 for SG13G2) where `signoff` gives 264.88 um2, and
both give 231.73 um2 for SKY130. The difference is 0.45 %, and its cause was not looked into.

## Known limits of CACE here

- CACE's summary prints four significant digits, and values below 0.0005 mV as 0.000 mV (the SG13G2 read row).
- A result of exactly zero is never marked failing, since CACE tests the value's truth before its status. No row
  of this datasheet has a lower limit, so none is affected.
- CACE names its run folders by the second, so two runs into the same folder within a second collide. Each of
  our runs gets a folder of its own, emptied first.
