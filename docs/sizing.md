# Sizing of the storage cell

We size the write and read switches of the storage cell by hand first, from figures per um of width that
ngspice measures once per kit and corner. Each estimate is a short formula in `elmpac/sizing.py` that can be
redone on paper from the devices table, so a candidate can be judged at every corner in a fraction of a second
before any bench runs. The simulated rows of the specification still decide, and the hand figures only say
where to look.

## Device figures

`python -m elmpac.sizing devices KIT` simulates one nmos and one pmos of the kit (`tech.devices["nmos"]` and
`["pmos"]`) at every length that the storage cell uses in `elmpac/kits/sizes_KIT.toml` (0.15 and 0.16 um on
SKY130, 0.13 um on SG13G2). It runs at the five locked corners of `signoff/pipeline_KIT.limits.toml`, with
their process, supply, temperature and res and cap corners, and at `ss_cold`, which is the `ss_hot` process
and supply at 27 C. It writes `elmpac/kits/devices_KIT.toml` and the check table
`tests/fixtures/device_check_KIT.toml`, both marked as generated in their first line. Every corner runs four
short decks (five at `tt`) one after another, each in a fresh folder from `tempfile`, with one ngspice thread,
and two corners run at a time. On this machine the command takes 2 to 2.6 minutes for SKY130 (125 to 158 s
over four runs) and 6 s for SG13G2, because the SKY130 models load slowly.

Each device is one finger of 3 um, written through the kit table's `mos_parameters` exactly as the layout's
fingers are (`W=3 L=0.15 m=1` on SKY130, `w=3u l=0.13u ng=1` on SG13G2). Its drain and source are each one end
contact column of the drawing, passed through the kit table's `mos_junction_parameters`. A column's x
length comes from `primitives.mos.geometry`, which is 0.285 um for an end column and 0.28 um for an inner one
on SKY130, and 0.34 um and 0.38 um on SG13G2. A column of finger width W is passed as AD = W x and PD = 2 (W + x),
its whole outline, which is how the SG13G2 model computes its own columns (its `z1` and `z2` are the same
0.34 and 0.38 um). The levels are every 50 mV from 0.3 V to VDD - 0.3 V, plus VDD/2 and VDD - 0.3 V. Where
the range is narrower than 0.6 V (SG13G2 at 1.08 V) they reach from VDD - 0.9 V to 0.9 V, so that the six
full steps of the settling bench stay on the table.

| figure | unit | how it is measured |
| --- | --- | --- |
| `gds_us_per_um` | uS/um | real part of the drain admittance at 10 MHz, gate fully on, drain and source at the level, body at its rail |
| `leakage_pa_per_um` | pA/um | gate off, source (the storage side) at 0.3 V and drain at VDD - 0.3 V, then the reverse, the larger source current |
| `leakage_channel_pa_per_um` | pA/um | the same with the source junction left out, which leaves the channel's share |
| `cgg_on_ff_per_um` | fF/um | gate capacitance with the gate on and drain and source at the level |
| `cgd_off_ff_per_um` | fF/um | drain current for an ac gate with the gate at its off rail, which is one overlap |
| `charge_fc_per_um` | fC/um | the integral of Cdg + Csg as the gate sweeps from rail to rail in 20 mV steps, less both off overlaps times VDD, which is the channel charge that leaves when the device turns off |
| `junction_end_ff_per_um`, `junction_inner_ff_per_um` | fF per um of column width | the drain admittance of an off device with one end (or inner) column, less that of the same device without a drain junction |
| `noise_factor` | 1 | `.noise` of the device alone at 1 kHz, its drain floating on the channel and no resistor in the circuit. The factor is v2 x abs(Y)2 / (4kT gds), with Y the node's admittance from the small-signal run |
| `mim_scale` | 1 | the first-cut MIM at the corner over its nominal capacitance |
| `avt_mv_um` | mV um | the kit's threshold mismatch coefficient, times the model's own geometry factor at a 3 um finger |

The threshold mismatch figures are `sw_mm_vth0_sky130_fd_pr__nfet_01v8` (3.356 mV um) and
`sw_mm_vth0_sky130_fd_pr__pfet_01v8` (5.856 mV um) in SKY130's `continuous/models_global.spice`, and
`sg13g2_lv_nmos_delvto_mm` (3.9 mV um) and `sg13g2_lv_pmos_delvto_mm` (2.2 mV um) in SG13G2's
`sg13g2_moslv_mismatch.lib`. The SKY130 nfet scales its whole threshold shift, mismatch included, by a length
and width factor (1.67 at 3/0.15 um, 1.63 at 3/0.16 um), so its coefficient is 5.60 mV um in the table. The
pfet scales only the process part.

The check table holds the first-cut write switch as the schematic writes it (four fingers as `m=4` on SKY130,
`ng=2` on SG13G2), with the drawing's junctions, measured another way. Its on-resistance comes from a 1 uA
test current at every level and corner, its leakage from each device alone, and at `tt` the charge of a 1 ns
gate edge from a transient. The tests hold the hand estimates to these within a factor of 1.5.

The key figures below were printed by `python -m elmpac.sizing figures sky130` and
`python -m elmpac.sizing figures sg13g2`. The on-resistance is that of a gate of 1 um nmos and 1 um pmos at
the first cut's lengths, at its peak over the signal range. The leakage and charge are those of the first
cut's lengths.

| SKY130 corner | Ron of 1/1 um at peak (kOhm um) | at (V) | first-cut write switch (Ohm) | leakage nmos, pmos (pA/um) | channel charge at VDD/2, nmos, pmos (fC/um) |
| --- | --- | --- | --- | --- | --- |
| tt | 21.85 | 1.02 | 1821 | 0.00156, 0.0414 | 0.207, 0.156 |
| ss_hot | 57.12 | 0.88 | 4760 | 0.115, 0.086 | 0.148, 0.132 |
| ff_hot | 6.25 | 1.25 | 521 | 0.122, 0.84 | 0.345, 0.377 |
| sf_hot | 37.87 | 0.95 | 3156 | 0.117, 0.0862 | 0.209, 0.115 |
| fs_hot | 25.31 | 0.85 | 2110 | 0.115, 0.159 | 0.145, 0.239 |
| ss_cold | 150.37 | 0.89 | 12531 | 0.00148, 0.00763 | 0.119, 0.078 |

| SG13G2 corner | Ron of 1/1 um at peak (kOhm um) | at (V) | first-cut write switch (Ohm) | leakage nmos, pmos (pA/um) | channel charge at VDD/2, nmos, pmos (fC/um) |
| --- | --- | --- | --- | --- | --- |
| tt | 7.15 | 0.67 | 971 | 0.352, 0.504 | 0.134, 0.162 |
| ss_hot | 24.10 | 0.57 | 3360 | 0.0927, 1.24 | 0.077, 0.097 |
| ff_hot | 2.91 | 0.83 | 383 | 3.49, 5.16 | 0.226, 0.264 |
| sf_hot | 9.64 | 0.57 | 1321 | 0.175, 2.3 | 0.087, 0.145 |
| fs_hot | 10.39 | 0.62 | 1427 | 0.714, 1.41 | 0.114, 0.111 |
| ss_cold | 40.46 | 0.57 | 5662 | 0.0516, 0.114 | 0.075, 0.093 |

At `ff_hot` the SKY130 pfet at L = 0.15 um leaks 12.1 pA/um against 0.84 pA/um at L = 0.16 um, the model bin
boundary that the planning runs found. The first-cut switch's on-resistance lands within 1 to 3 % of the
`prim_tgate_ron` bench (`benches/README.md`), for example 4760 Ohm at 0.88 V against 4797 Ohm on SKY130 at
`ss_hot`, and 3360 Ohm at 0.57 V against 3338 Ohm on SG13G2.

The noise factors at zero drain bias, from the same commands, are these.

| corner | SKY130 nfet at 0.3 V | SKY130 pfet at VDD - 0.3 V | SKY130 nfet, pfet at VDD/2 | SG13G2 nmos at 0.3 V | SG13G2 pmos at VDD - 0.3 V | SG13G2 nmos, pmos at VDD/2 |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.835 | 0.848 | 0.833, 0.770 | 1.032 | 1.890 | 1.031, 1.889 |
| ss_hot | 0.863 | 0.849 | 0.810, 0.768 | 1.037 | 1.897 | 1.019, 1.876 |
| ff_hot | 0.826 | 0.849 | 0.865, 0.834 | 1.032 | 1.890 | 1.039, 1.898 |
| sf_hot | 0.856 | 0.847 | 0.837, 0.762 | 1.038 | 1.898 | 1.025, 1.895 |
| fs_hot | 0.864 | 0.849 | 0.804, 0.810 | 1.039 | 1.898 | 1.034, 1.884 |
| ss_cold | 0.857 | 0.846 | 0.785, 0.736 | 1.033 | 1.893 | 1.014, 1.866 |

The SG13G2 pmos reads 1.87 to 1.90, a little above the `fnto = 1.85` of its PSP parameters, and its nmos 1.01
to 1.04. The SKY130 devices read 0.74 to 0.87 of 4kT gds, with the nfet near 0.83 and the pfet near 0.77 at
VDD/2 at `tt`. The factor only means something where a device conducts, and the formulas weight it by the
conductance.

## Hand formulas

A candidate (`sizing.Candidate`) gives the write and read n and p devices (width over all fingers, length,
fingers), storage-side dummies as fractions of the write devices, the MIM in fF, whether the bus-side end
column is shared with the mirrored neighbour, the coupling of `st` to each bus and any wire on `st`.
`Candidate.from_sizes(KIT)` reads the sizes table. The layout puts `st` on the even contact columns of a switch
(the outer ones) and `wbus` on the odd ones, so a device of f fingers has f + 1 columns, and only a device with
an odd number of fingers has a bus-side end column to share. Figures between the table's levels are taken on a
straight line.

| estimate | formula |
| --- | --- |
| switch conductance | G(v) = Wn gds,n(v) + Wp gds,p(v), and the on-resistance peak over 0.3 V to VDD - 0.3 V is placed by a parabola through the least G and its two neighbours |
| node while written | MIM x `mim_scale`, the wire and both couplings, every switch's st-side junctions, the read devices' overlaps, half of each write device's Cgg on, and the dummies off (their junctions and two overlaps each) |
| node while held | the same with the write devices off (one overlap each) and the dummies on (their junctions and whole Cgg on) |
| bus | the cell's own bus-side junctions and half channels, and on a channel row also 15 idle cells and 2 edge dummies (each an off write switch's bus-side junctions and overlaps) and 40 fF of wire |
| settling | with tau(v) = 2 kOhm (Cbus + Cnode) + R(v) Cnode (the Elmore sum, R taken with `st` at v), the error is abs(step) exp(-(t - J) / tau(end)), where J is the integral of (tau(v) - tau(end)) / abs(end - v) along the step. The figure is the error after 12.5 ns less that after 100 ns, with C at the end level |
| steps | end levels every 50 mV from 0.3 V to VDD - 0.3 V and VDD/2, each from below and above from the far end of the range but no more than 0.6 V away, and where the range is narrower than 0.6 V also the six 0.6 V steps from 0.3 V, centred on VDD/2 and ending at VDD - 0.3 V |
| leakage | for each switch device, W x channel leakage plus, for every st-side column, its finger width times the node junction's share of the table's leakage, all counted as flowing one way |
| droop | leakage x 3.2 us / Cheld at 0.3 V and VDD - 0.3 V, the worse, and the kick 2 Ccoupling (VDD - 0.6 V) / Cheld |
| pedestal | for each write device W ((1/2 - k) q(v) + (1 - 2k) Cov VDD) / Cheld, negative for the nmos, with k its dummy fraction. Half the channel charge goes to `st`, the overlap couples the whole gate swing, and a dummy takes its whole channel and both overlaps the other way |
| pedestal spread | the largest distance of the pedestal at 13 levels from 0.3 V to VDD - 0.3 V from its least-squares line, which is what the pedestal adds to the `transfer` row |
| pedestal sigma | at `tt` and VDD/2, each write device gives half of Cch sigma(Vt) and each dummy all of it, with Cch = W (Cgg on - 2 Cov) and sigma(Vt) = Avt / sqrt(W L), summed in power |
| kT/C | sqrt(kT / Cheld) at the corner's temperature |
| noise reading | sqrt(kT / Cwritten) times the square root of (2 kOhm + gamma R) / (2 kOhm + R), where gamma is the devices' noise factors weighted by their conductance. The bus capacitance is left out, which only filters the source's share |

Every estimate is evaluated at 0.3 V, VDD/2 and VDD - 0.3 V for noise, at every level for the on-resistance
and the pedestal, and on every step for settling, and the worst is kept. `sizing.worst_corner` picks the
worst corner of any estimate. `sizing.against_simulation` gives the hand on-resistance, leakage and gate-edge
charge of the write switch beside the check table's figures, and `sizing.check_agreement` fails any pair
further apart than a factor of 1.5.

A SKY130 device written as `m` fingers draws one threshold for all of them, because the model divides its
mismatch by `sqrt(l*w*mult)` and the instance's `m` does not set `mult`. A simulated pedestal sigma then
comes out sqrt(f) times higher than with fingers that draw apart, so `pedestal_sigma(..., shared_draw=True)`
gives that figure too. The planning run's 0.91 mV for its 18/42 um switch with dummies is 0.97 mV by hand
with one draw a device, and 0.28 mV with the fingers drawn apart. SG13G2 scales its mismatch with the whole
device's area, so there the two agree with fingers drawn apart.

## Worked examples

The first-cut cells alone, with no coupling to the buses and no wire on `st`, as printed by
`python -m elmpac.sizing estimate sky130` and `python -m elmpac.sizing estimate sg13g2`. SKY130 has a write
gate of nfet 12/0.15 and pfet 12/0.16 um as four fingers each, a 1 um read gate and 265 fF. SG13G2 has nmos
6/0.13 and pmos 8/0.13 um as two fingers each, a 1 um read gate and 265 fF.

| figure | SKY130 ss_hot | SKY130 ss_cold | SG13G2 ss_hot | SG13G2 ss_cold |
| --- | --- | --- | --- | --- |
| switch on-resistance peak | 4760 Ohm at 0.88 V | 12531 Ohm at 0.89 V | 3360 Ohm at 0.56 V | 5662 Ohm at 0.56 V |
| worst settling step | 1.32 V to 0.85 V | 1.32 V to 0.85 V | 0.78 V to 0.55 V | 0.78 V to 0.54 V |
| settling error | 0.557 mV | 8.20 mV | 0.069 mV | 0.493 mV |
| node written, held at VDD/2 | 320.0, 310.8 fF | 319.0, 310.7 fF | 307.1, 304.2 fF | 306.7, 304.1 fF |
| droop from leakage | 0.021 mV | 0.0012 mV | 0.124 mV | 0.015 mV |
| pedestal at VDD/2 | -11.0 mV | -11.5 mV | 0.79 mV | 0.77 mV |
| pedestal spread | 0.78 mV | 0.67 mV | 0.10 mV | 0.13 mV |
| noise reading, kT/C | 121.3, 123.5 uV | 113.5, 115.5 uV | 139.4, 124.8 uV | 130.6, 116.7 uV |

Over every corner the worst droop from leakage is at `ff_hot`, 0.31 mV on SKY130 and 0.90 mV on SG13G2. The
worst pedestal spread is also at `ff_hot`, 2.90 mV on SKY130 (past the 2 mV `transfer` row) and 0.34 mV on
SG13G2. The worst noise reading is 137.3 uV on SKY130 and 144.1 uV on SG13G2 (at `fs_hot`, with 143.6 uV at
`ff_hot`). Each fF of coupling from `st` to each bus adds a kick of 6.5 mV at `ss_hot` and 11.3 mV at `ff_hot`
on SKY130, and 3.1 mV and 5.7 mV on SG13G2 (`python -m elmpac.sizing estimate KIT --coupling-ff 1`). Beside the leakage at `ff_hot` the 2 mV droop row then leaves
room for about 0.15 fF to each bus on SKY130 and 0.19 fF on SG13G2. The pedestal
sigma at `tt` is 0.113 mV on SKY130 with fingers drawn apart (0.227 mV with one draw a device) and 0.035 mV on
SG13G2. On a channel row (`--row`) the worst settling error grows to 1.44 mV (`ss_hot`) and 11.4 mV (`ss_cold`)
on SKY130, and 0.35 mV and 1.25 mV on SG13G2, with some 180 to 210 fF on `wbus`.

The SKY130 settling figure at `ss_hot` can be followed by hand. At the end level of 0.85 V the table gives the
switch 4276 Ohm, the node 320.0 fF (300.4 fF of MIM at the high-cap corner) and the bus 16.7 fF, so tau(end) is
2 kOhm x 336.7 fF + 4276 Ohm x 320.0 fF = 2.042 ns. A single time constant at the end level would leave
0.47 V x exp(-12.5 / 2.042) = 1.03 mV. The step starts at 1.32 V, where the pfet conducts well and tau is
shorter, so J is -1.26 ns and 0.47 V x exp(-(12.5 + 1.26) / 2.042) = 0.557 mV.

Some of these figures differ from those of the review.

- The transfer deviation by hand is about half of the measured one. The formula gives 1.59 mV at `tt` and
  2.90 mV at `ff_hot` for the SKY130 first cut, where DR-16 measured 2.64 mV and 5.50 mV on the extracted cell.
  The pedestal's range is close (-32 mV at 0.3 V to +6 mV at 1.5 V at `tt`, against -36 mV to +9 mV), but the
  equal charge split and the fixed overlap swing miss part of its curvature, so the transfer row must be judged
  by simulation.
- The SG13G2 noise reading by hand is 142.7 uV at `sf_hot` and 143.6 uV at `ff_hot`, against 159.3 uV and
  156.4 uV measured on the extracted first cut (DR-18). With the 2 kOhm source in series the source's factor
  of 1 dilutes the pmos's 1.89 and the reading stays within 10 % of kT/C of the held node. The review's 11 to 24 % above kT/C
  needs the switch's noise to dominate (sqrt(1.89) is 1.37 where only the pmos conducts), so the source of
  the bench that measured it should be checked against the architecture's noise bench.
- DR-18 gives the SKY130 devices 0.82 (nfet) and 0.77 (pfet) of 4kT gds. The table agrees at VDD/2, but the
  figures run from 0.74 to 0.87 over level and corner.
- The SKY130 gate measures 57 kOhm um at 0.88 V at `ss_hot` in 3 um fingers, against the hazard note's
  39 kOhm for a 1 um gate. The first cut's bench figure (4797 Ohm for 12 um) agrees with the table.
- The SG13G2 model gives a two-finger device 16 % less gate-edge charge per um than a single finger
  (7.51 fC against 8.94 fC by hand for the 6 um nmos at `tt`), so the hand charge reads 11 to 19 % high there.
- The hand pedestal sigma of the SG13G2 first cut (0.035 mV) is below the planning run's 0.055 mV for its
  similar cell, because the hand figure leaves out the kit's length and width mismatch
  (`sg13g2_lv_nmos_dl_mm` is 2 nm against a 130 nm channel).
- The settling figures are schematic-level estimates. DR-15 measured the 0.3 V to 0.9 V step of the extracted
  SKY130 cell 1.17 mV short at 70 C and 12.8 mV at 27 C, where the formula gives 0.53 mV and 5.8 mV for that
  step. On the review's schematic deck (`benches/review/settling_ss.spice`, 0.51 V to 1.11 V) the formula gives
  0.010 mV and 0.105 mV against the measured 0.017 mV and 0.081 mV.
