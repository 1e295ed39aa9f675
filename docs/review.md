# Review table

Each finding of the design review of the plan is listed here with what covers it in the project today. Where
the part that a finding concerns is not built yet, the entry names the part of the work that will cover it, and
its row stands in `signoff/pending`.

## Design review of the plan

| finding | subject | covered by |
| --- | --- | --- |
| DR-1 | settling figure held the switch-off charge | `benches/settling.sp` holds each step once after a 12.5 ns and once after a 100 ns write with the same rising edge and prints the difference of the two held values, each read 5 ns after its own window. It runs in `signoff run signoff/pipeline_sg13g2.toml` (0.021 mV at `ss_hot`, 0.129 mV at `ss_hot` and 27 C on the sized cell). Not built yet: the RC comparison at `tt` (`elmpac:proof:settling_rc`). SKY130 gets the bench with its write-switch study. |
| DR-2 | no size met settling, droop and transfer at all corners | for SG13G2, `python -m elmpac.sizing study sg13g2` accepts a size only when every row holds at every corner, and its corner tables are in `docs/sizing.md`. The chosen cell meets every lone-cell row on the extracted cell in `signoff run signoff/pipeline_sg13g2.toml`. For SKY130, `python -m elmpac.sizing study sky130 --report` shows where today's switch misses (settling, settling at 27 C, transfer and read); its own study is the next issue. |
| DR-3 | channel bus left out of the settling budget | the study simulates each finalist on a channel row (15 idle cells, two edge dummies, 300 Ohm and 40 fF of bus wire) with the sign-off benches (`docs/sizing.md`). The sized SG13G2 cell settles to 0.462 mV at `ss_hot` there and misses at 27 C (0.806 mV). `slice_settling` after extraction waits for the slice. |
| DR-4 | the locked pending list would fail CI | `signoff/pending` holds only failing locked rows and `elmpac:` rows of unbuilt parts. `signoff run signoff/pipeline_sky130.toml` in CI and `signoff lock` (run in the lock check of every configuration) cover it. |
| DR-5 | CI could pass a run that died | `elmpac/ci.py` requires exit 0, a last line of `SIGNOFF PASS` or `SIGNOFF OPEN`, and a `report.json` of the same verdict written by that run. `tests/test_ci.py` feeds it a killed run, a `SIGNOFF PARTIAL` run, an empty log, a missing, garbled and stale report, each of which fails. |
| DR-6 | tiny figures taken for a missing unit prefix | the `[[bench]]` entries of `signoff/pipeline_sg13g2.toml` list `error_mv`, `droop_mv`, `pedestal_mv` and `deviation_mv` in `as_printed`, and `signoff run` accepts figures down to 1e-5 mV (read at `tt`). `sigma_mv` comes with the slice. |
| DR-7 | the pattern test could not see a wrong read address | not built yet: the register file and its pattern bench, with a fault that ties one read address bit. |
| DR-8 | CACE could not run the sign-off benches | not built yet: CACE templates under `cace/` and the comparison with `signoff sim --schematic`. |
| DR-9 | the register file's Liberty was never held against the transistors | not built yet: the `regfile_liberty_KIT` configurations, or the `read_ns` stand-in. |
| DR-10 | slice area counted edge overhead | the cell's boundary layer is its abutment pitch, and `tests/test_pipeline.py` checks on both kits that the drawn shapes' bounding box equals it, with a broken copy that sticks out by one grid step and must fail. `tests/test_primitive_cells.py` checks that the tiler's pitch equals the cell's bounding box, and `prim_tiler` (three by three mirrored storage cells, so that cells meet edge to edge on both sides in x and in y) passes DRC and LVS in both primitive configurations. `pipeline_cell.area_um2` is held by `signoff`. The slice's edge overhead is given in `docs/pipeline_slice.md` (about 15 % of the 8 x 16 array on both kits). |
| DR-11 | CI could not end within 60 minutes on two cores | each issue with a heavy bench reports the CI time under `taskset -c 0,1`. With the six lone-cell benches of `pipeline_sg13g2` in CI (five corners, 30 pedestal samples), `.ci/run` on a fresh clone took 2 min 13 s under `taskset -c 0,1`, of which `pipeline_sg13g2` took 91 s. The sizing study (`python -m elmpac.sizing study KIT`, 15 minutes on eight cores for SG13G2) and the device figures never run in CI. Liberty characterisation never runs in CI. |
| DR-12 | parallel sign-off runs overloaded cores and memory | `make test` passes the configurations, longest first (`pipeline_sg13g2`, `primitives_sg13g2`, `primitives_sky130`, `pipeline_sky130`), to `elmpac/ci.py`, which runs them one after another, each with `-j $(nproc)`. The CI log shows one configuration at a time. The largest resident set of any one process in the two-core run above was 419 MB (`/usr/bin/time -v`). |
| DR-13 | the pattern row with samples ran only at `tt` | not built yet: the locked `pattern` and `pattern_mismatch` rows, and `bitcell_write_weak` at `ss_hot`. |
| DR-14 | the noise row leaves little room | the study grew the SG13G2 MIM to 290 fF, where noise at `ff_hot` binds with 11 % of room (132.0 uV on the extracted cell in `signoff run signoff/pipeline_sg13g2.toml`), and the cell is 264.9 um2. A larger MIM gives more room on noise but less on area (305 fF: 130 uV and 277 um2 at schematic level). |

## Second review of the plan

A second reading of the plan raised five cases. Each was checked with the shortest run that shows it, on the
schematic cell as built, with the decks in `benches/review/` (their README gives every figure with its deck).

| case | subject | outcome |
| --- | --- | --- |
| 1 | no bench reads a cell, so an nmos-only read switch passes | Held for the plan. The cell keeps a transmission gate for the read switch. At `ss_hot` after writing 1.32 V, `read_ss_hot.spice` shows rbus ending within 0.0001 mV of st through the gate and 487 mV short through the old 0.42/0.15 nmos, onto 100 fF of rbus. The project rows `read` and `slice_read` of both pipeline configurations hold the read at 27 and 70 C, and stand in `signoff/pending` until the read bench lands. |
| 2 | settling at ss only at 70 C | Held for the plan. At ss and 1.62 V, `settling_ss.spice` gives 0.0808 mV at 27 C against 0.0168 mV at 70 C for the lone cell, on steps centred on mid-supply (DR-15 later showed that a step ending near 0.9 V reads far worse). The locked `settling_cold` rows now hold the slow corner at 27 C, and the sizing study must accept a size only when both temperatures pass, as the reason of `elmpac:sizing:switches` says. |
| 3 | noise bench counts channel capacitance gone at sampling | Wrong as put. With the enables at the closing point the switch adds only 5 to 10 fF and the noise falls (107.7 uV against 110.3 uV fully on at `tt`). The runs showed a larger fault instead. `.noise` reads 10 to 13 % below kT/C of the node's own capacitance, so the noise bench flatters its row. The locked `noise_ktc` rows now hold kT/C of the held node beside the noise row (DR-18), and the kT/C comparison of the extracted node comes with the noise bench. |
| 4 | both pattern passes write in ascending order | Held for the plan by reasoning. The register file is not built yet; its pattern bench must write the inverse data in descending address order, as the reasons of `elmpac:layout:regfile_KIT` say. |
| 5 | no test shows that `we` low blocks a write | Held for the plan by reasoning. Not built yet; the final reads will hold `we` low while `wa` steps through unread words with inverse data, and `we` must be stable while `clk` is high. Both are in the reasons of `elmpac:layout:regfile_KIT`. |

## Review of the first landed cells

The findings below came from measurements of the extracted cells and from probes of the generator and the ring
check. DR-19 and DR-20 are mended in the project. The electrical findings belong to the sizing issues, and their
rows stand in `signoff/pending` until those land.

| finding | subject | covered by |
| --- | --- | --- |
| DR-15 | the SKY130 write switch has a dead zone at the slow corner | the SKY130 write-switch study (`docs/sizing.md`, The SKY130 dead zone and the SKY130 write-switch study): the formulas carry the body effect (`python -m elmpac.sizing deadzone sky130 --simulate`), and the chosen cell biases both wells (n-well at VDD - 0.2 V, write nmos in an isolated p-well at 0.3 V). The extracted cell settles to 0.417 mV at ss and 27 C and 0.0596 mV at `ss_hot` (`signoff run signoff/pipeline_sky130.toml`), and `tgate_ron` reads 1683 ohm at `ss_hot` (`signoff run signoff/primitives_sky130.toml`) |
| DR-16 | charge injection breaks the SKY130 transfer row | storage-side dummies of 0.9 and 0.5625 of the switch, sized with it in the study; the extracted cell deviates 1.58 mV at worst (`ff_hot`) from its best line, and `settling_cold` holds with it (`signoff run signoff/pipeline_sky130.toml`) |
| DR-17 | the droop bench left out the buses' coupling kick | `benches/droop.sp` takes the held value 5 ns after the window with both buses still at the written level, then swings both to the opposite level, and runs in CI on SG13G2 (1.62 mV at `ff_hot` and 70 C on the sized cell, `signoff run signoff/pipeline_sg13g2.toml`). The cell shields `st` from both buses on both kits with a vss line on the bus conductor on each side, and the switches contact each column once, at its own line, so the strips of the two terminals no longer face each other. `tests/test_pipeline.py` checks the shields on both kits, with broken copies that must fail. The coupling of `st` to each bus at each step is in `docs/kits.md` (Storage line shields), and for the sized SG13G2 cell 0.143 fF to `wbus` and 0.126 fF to `rbus` (`docs/sizing.md`). SKY130's droop row waits for its write-switch study. |
| DR-18 | the kits' noise models do not agree with kT/C | `benches/noise.sp` prints `noise_uv` and `ktc_uv`, and on the sized SG13G2 cell both hold (132.0 uV and 128.0 uV at `ff_hot`, `signoff run signoff/pipeline_sg13g2.toml`). The device table gives the noise factors (SG13G2 pmos 1.87 to 1.90, SKY130 0.74 to 0.87, `python -m elmpac.sizing figures KIT`). The 2 kOhm source dilutes the pmos's factor; with an ideal source the bench reads DR-18's 159.3 uV (`benches/README.md`). Not built yet: the kT/C comparison with the expected ratio (`elmpac:proof:noise_ktc`). SKY130 noise rows wait for its study. |
| DR-19 | the ring check passed an open ring inside a closed one | mended. The generator lists each ring's frame (`inner` and `outer`) beside its inside point, and the check judges each ring by its layer's shapes clipped to that frame, so nested rings each get a verdict. `tests/test_ring_closure.py` holds an open ring inside a closed one (fails), two closed nested rings (pass), two unequal gaps in both orders (the larger is reported), garbled `layer`, `inside`, `inner` and `outer` values (cannot be judged, exit 2), and a ring whose frame holds nothing while a closed ring is drawn elsewhere (missing). The slice's substrate ring inside its n-well ring is judged this way in CI (`make check-rings`) on both kits, and `guard_ring_open` opens the inner one in both pipeline configurations. |
| DR-20 | the generator drew what the kit forbids | mended. The sizes table is checked on load against the kit (`elmpac.tech.check_sizes`): widths per finger and lengths at or above the kit's minimums and on its grid, fingers a positive whole number, a MIM that the kit can draw, and no unknown or missing entry. A rule or layer that a kit lacks is written `"none"` in its table, and a key left out is an error. Every table error is one line naming the entry, `elmpac.build` exits 2, and a failed build leaves `build/KIT/` as it was. `tests/test_tech.py` and `tests/test_pipeline.py` hold a case one grid step past each minimum, a missing key, zero, negative and fractional fingers, a string where a number belongs, and `nokit`. |
| SKY130 datasheet | the datasheet named neither the enable drive nor the well biases that its rows need | `docs/pipeline_cell_sky130.md` and `docs/pipeline_slice.md` state both, because standard-cell drivers fail transfer and `vdd` on the supply fails settling_cold |

## Review of the updated plan and the channel-row check

| finding | subject | covered by |
| --- | --- | --- |
| DR-21 | the settling steps never ended in SG13G2's weak zone | `benches/settling.sp` ends steps every 50 mV across the range plus VDD/2 from both sides, and adds the six 0.6 V steps where the range is narrower. On the first-cut SG13G2 cell its worst step was 0.78 V to 0.54 V at 27 C, the weak zone. |
| DR-22 | a locked row cannot be marked out of reach by the project | a process rule: attempts are recorded in the docs and the closing note, the row stays pending, and the SKY130 cell benches enter CI with the study's switch. |
| DR-23 | the read row was never run cool | `benches/read.sp` reads levels every 100 mV onto `rbus` precharged to VDD/2 and loaded with 100 fF, and the project rows `read` and `slice_read` run it at 27 and 70 C at every corner. The sized SG13G2 cell's 4 um read switch reads to 0.00006 mV at worst in CI, where the first cut's 1 um switch left 1.74 mV at `ss_hot` and 27 C, and meets the read on the study's channel row too (0.013 mV). |
| DR-24 | the noise bench ran only at mid-supply | `benches/noise.sp` runs `.noise` and the kT/C probe at 0.3 V, VDD/2 and VDD - 0.3 V and prints the worst. |
| DR-25 | bias ports on both kits would short on SG13G2 | `vpw` exists on SKY130 only, as the port after `vss` when the sizes table has `isolated_pwell`; the benches of each kit are written from one source with that kit's port list (`python -m elmpac.benches`), `tests/test_wells.py` checks that every well is tied to its named port on both kits, and the `pwell_taps_on_vss` fault of `pipeline_sky130` puts the p-well's taps on `vss` and is caught by LVS. Each kit has its own storage-cell symbol (`xschem/KIT/pipeline_cell.sym`), written by `elmpac.schematic` from the same port list, and `tests/test_schematic.py` checks its pins and their order |
| DR-26 | a 2 kOhm source cannot charge the channel bus in time | the studies' channel-row tables (`docs/sizing.md`). SG13G2: the sized cell misses `slice_settling_cold` on the row (0.806 mV). SKY130: the chosen cell misses `slice_settling` (3.22 mV), `slice_settling_cold` (4.68 mV), `slice_transfer` (6.62 mV) and `slice_read` (1.68 mV) on the row, after shared drains, a group switch, a narrower switch and the read nmos in the p-well were tried. The largest source resistance at which the row settles is not yet given for either kit's chosen cell. `slice_` rows after extraction wait for the slice |
