# Review table

Each finding of the design review of the plan is listed here with what covers it in the project today. Where
the part that a finding concerns is not built yet, the entry names the part of the work that will cover it, and
its row stands in `signoff/pending`.

## Design review of the plan

| finding | subject | covered by |
| --- | --- | --- |
| DR-1 | settling figure held the switch-off charge | not built yet: the settling bench (cell benches, with the sizing study) compares the 12.5 ns and 100 ns writes, and the RC comparison checks it at `tt`. `pipeline_sky130:spec:settling` is pending. |
| DR-2 | no size met settling, droop and transfer at all corners | not built yet: the sizing study's corner table. The cell now carries first-cut sizes only (`elmpac/kits/sizes_sky130.toml`), and its electrical rows are pending. |
| DR-3 | channel bus left out of the settling budget | not built yet: the sizing study's channel-row case and `slice_settling` after extraction. The cell keeps dummies off `wbus`, and `wbus` takes the inner (fewer) diffusion columns of the write switch. |
| DR-4 | the locked pending list would fail CI | `signoff/pending` holds only failing locked rows and `elmpac:` rows of unbuilt parts. `signoff run signoff/pipeline_sky130.toml` in CI and `signoff lock` (run in the lock check of every configuration) cover it. |
| DR-5 | CI could pass a run that died | `elmpac/ci.py` requires exit 0, a last line of `SIGNOFF PASS` or `SIGNOFF OPEN`, and a `report.json` of the same verdict written by that run. `tests/test_ci.py` feeds it a killed run, a `SIGNOFF PARTIAL` run, an empty log, a missing, garbled and stale report, each of which fails. |
| DR-6 | tiny figures taken for a missing unit prefix | not built yet: the cell benches list `error_mv`, `droop_mv`, `pedestal_mv`, `sigma_mv` and `deviation_mv` in `as_printed`. |
| DR-7 | the pattern test could not see a wrong read address | not built yet: the register file and its pattern bench, with a fault that ties one read address bit. |
| DR-8 | CACE could not run the sign-off benches | not built yet: CACE templates under `cace/` and the comparison with `signoff sim --schematic`. |
| DR-9 | the register file's Liberty was never held against the transistors | not built yet: the `regfile_liberty_KIT` configurations, or the `read_ns` stand-in. |
| DR-10 | slice area counted edge overhead | the cell's boundary layer is its abutment pitch, and `tests/test_pipeline.py` and `tests/test_kits.py` check on both kits that the drawn shapes' bounding box equals it. `tests/test_primitive_cells.py` checks that the tiler's pitch equals the cell's bounding box, and `prim_tiler` (two by two mirrored storage cells) passes DRC and LVS in both primitive configurations. `pipeline_cell.area_um2` is held by `signoff`. |
| DR-11 | CI could not end within 60 minutes on two cores | each issue with a heavy bench reports the CI time under `taskset -c 0,1`; with the four configurations of the primitives and the storage cell, `.ci/run` on a fresh clone of commit "Pipeline cell: one name per inset" took 67 s on eight cores and 78 s under `taskset -c 0,1`. Liberty characterisation never runs in CI. |
| DR-12 | parallel sign-off runs overloaded cores and memory | `make test` passes the configurations, longest first (`primitives_sg13g2`, `pipeline_sg13g2`, `primitives_sky130`, `pipeline_sky130`), to `elmpac/ci.py`, which runs them one after another, each with `-j $(nproc)`. The CI log shows one configuration at a time. The largest resident set of any one process in that two-core run was 409 MB (`/usr/bin/time -v`). |
| DR-13 | the pattern row with samples ran only at `tt` | not built yet: the locked `pattern` and `pattern_mismatch` rows, and `bitcell_write_weak` at `ss_hot`. |
| DR-14 | the noise row leaves little room | not built yet: the sizing study sizes C from noise at `ff_hot`. The first cut draws 265 fF on both kits, which is a 13.2 um plate and a 243 um2 cell on SG13G2 (`signoff run signoff/pipeline_sg13g2.toml`). |

## Second review of the plan

A second reading of the plan raised five cases. Each was checked with the shortest run that shows it, on the
schematic cell as built, with the decks in `benches/review/` (their README gives every figure with its deck).

| case | subject | outcome |
| --- | --- | --- |
| 1 | no bench reads a cell, so an nmos-only read switch passes | Held for the plan. The cell keeps a transmission gate for the read switch. At `ss_hot` after writing 1.32 V, `read_ss_hot.spice` shows rbus ending within 0.0001 mV of st through the gate and 487 mV short through the old 0.42/0.15 nmos, onto 100 fF of rbus. The read row for cell and slice at every corner comes with the cell benches and is named in the reason of `pipeline_sky130:spec:transfer`. |
| 2 | settling at ss only at 70 C | Held for the plan. At ss and 1.62 V, `settling_ss.spice` gives 0.0808 mV at 27 C against 0.0168 mV at 70 C for the lone cell. The sizing study must accept a size only when both temperatures pass, as the reason of `elmpac:sizing:switches` says. |
| 3 | noise bench counts channel capacitance gone at sampling | Wrong as put. With the enables at the closing point the switch adds only 5 to 10 fF and the noise falls (107.7 uV against 110.3 uV fully on at `tt`). The runs showed a larger fault instead. `.noise` reads 10 to 13 % below kT/C of the node's own capacitance, so the noise bench flatters its row. The kT/C comparison of the extracted node must stand beside the noise row, as the reason of `pipeline_sky130:spec:noise` says. |
| 4 | both pattern passes write in ascending order | Held for the plan by reasoning. The register file is not built yet; its pattern bench must write the inverse data in descending address order, as the reasons of `elmpac:layout:regfile_KIT` say. |
| 5 | no test shows that `we` low blocks a write | Held for the plan by reasoning. Not built yet; the final reads will hold `we` low while `wa` steps through unread words with inverse data, and `we` must be stable while `clk` is high. Both are in the reasons of `elmpac:layout:regfile_KIT`. |
