# ELMPAC

ELMPAC is a Python library of layout primitives and of the analog and memory blocks built from them. One
generator draws both SKY130 and IHP SG13G2 from a rule and layer table per kit (`elmpac/kits/KIT.toml`), so
the same switches, MIM capacitors and guard rings serve every chip. The first block is the storage cell of an
analogue pipeline, after "A 128 Channel Analogue Pipeline Chip for MSGC Read-out at LHC" (section 4), tiled
into a slice of 8 channels by 16 columns.

## Building and testing

    make          # sets up .venv, builds every layout, xschem schematic and netlist into build/
    make test     # the unit tests, every sign-off run, one configuration at a time, and our comparisons
    make datasheets  # the storage cell's CACE datasheets on both kits, schematic and extracted (not in CI)
    make help     # the other targets, such as a one-cell build: make cell KIT=sky130 CELL=prim_tgate

`make` needs xschem, which netlists the schematics, and `PDK_ROOT`, under which it finds the kits' symbols and
xschemrc. `make test` needs `signoff`, the project's sign-off tool, on PATH, together with Magic, Netgen, ngspice
and KLayout, which it calls. The venv gets CACE 2.13.0 from PyPI. CACE imports Tk when it starts, so the venv's Python needs tkinter. Debian 13 has
none for python3.11, so there `.ci/run` unpacks Debian 12's `python3-tk` 3.11.2-3 into `.venv` and installs the Tk
libraries that it needs. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, which CI prints. CI (`.ci/run`) installs the Debian
packages it uses and runs `make test` with an empty `HOME`.

## Layout

| path | contents |
| --- | --- |
| `elmpac/kits/` | technology tables, and the sizes and generated devices tables of each kit |
| `elmpac/tech.py` | loads a kit table and its sizes table, checks both against the kit, and snaps to its grid |
| `elmpac/primitives/` | MOS device, transmission gate, MIM unit and dummy ring, guard rings, dummies, tiler, via stacks |
| `elmpac/blocks/` | the pipeline storage cell, the 8 x 16 slice and the primitives' test cells |
| `elmpac/checks/` | our own checks: ring closure (each ring judged in the frame that the generator lists), and the storage cell's settling against its extracted RC and its noise against kT/C (`make proofs`, after the sign-off runs) |
| `benches/` | the storage cell's six lone-cell benches (one source each, `NAME.sp`, written for each kit as an xschem testbench `benches/KIT/NAME.sch` by `make benches`, which the build netlists into the decks that `signoff` runs), the primitives' two ngspice benches, and the short runs of the second review |
| `cace/KIT/` | the storage cell's CACE datasheet (`pipeline_cell.yaml`), its testbench templates, corner library and ngspice set-up, written by `make cace` from the locked limits and the bench sources; `cace/scripts/` holds the datasheets' post-processing. `make datasheets` (`elmpac/datasheets.py`) runs them, and `make cace-check` holds CACE's transfer at tt against `signoff sim` (see `docs/datasheets.md`) |
| `elmpac/schematic.py` | xschem schematics and the storage cell's and the slice's symbols from the sizes tables, apart from the layout code, and their netlists, which xschem writes (`make schematics KIT=...` rewrites `xschem/KIT/`; see `docs/schematics.md`) |
| `xschem/KIT/` | the generated schematics, the storage cell's and the slice's symbols and an xschemrc, committed; CI fails when they differ from what the build writes |
| `elmpac/views/`, `lef/KIT/` | the slice's pin list as its LEF abstract will give it (`python -m elmpac.views.pins`), committed; CI fails when it differs from what the build writes |
| `elmpac/sizing.py`, `elmpac/devices.py`, `elmpac/study.py` | hand sizing of the storage cell's switches, the device figures per um that it reads (`python -m elmpac.sizing devices KIT`), and the study that simulates candidates alone and on a channel row and writes the sizes table (`python -m elmpac.sizing study KIT`, about 15 minutes for SG13G2 and 36 for SKY130, not run in CI); `estimate`, `figures`, `checks` and `deadzone KIT [--simulate]` print hand estimates, the device figures, the check table beside them and the slow corner's dead zone |
| `elmpac/ci.py` | CI's sign-off step and its verdict |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests; `tests/faults/` holds the planted faults |
| `docs/` | the review table, the kits, the primitives, the schematics (with each kit's storage cell drawn by xschem), the sizing study, the settling runs at crossed corners, the storage cell's datasheets (`pipeline_cell_KIT.md`, with `datasheets.md` on how CACE makes them), and the slice (`pipeline_slice.md`) |

The locked limits under `signoff/*.limits.toml` are copies and are never edited. They are refreshed with
`rsync -rl --exclude pending ../shared/lock/ .` from a checkout that has the shared folder beside it.
