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
`tests/fixtures/device_check_KIT.toml`, both marked as generated in their first line. Every corner runs five
short decks (six at `tt`) one after another, each in a fresh folder from `tempfile`, with one ngspice thread,
and two corners run at a time; the fifth holds the threshold copies of the body-effect fit. The command took
328 s for SKY130 on a machine shared with other runs (125 to 158 s before the fifth deck was added), because
the SKY130 models load slowly.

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
`python -m elmpac.sizing figures sg13g2` with the first-cut sizes tables (commit 0c796a5). The on-resistance is that of a gate of 1 um nmos and 1 um pmos at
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
`python -m elmpac.sizing estimate sky130` and `python -m elmpac.sizing estimate sg13g2` with the first-cut
sizes tables (commit 0c796a5). SKY130 has a write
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
  156.4 uV that DR-18 measured on the extracted first cut. With the 2 kOhm source in series the source's factor
  of 1 dilutes the pmos's 1.89 and the reading stays within 10 % of kT/C of the held node. The review's figures
  are those of an ideal source: `benches/noise.sp` with its 2 kOhm resistors set to 1 mOhm reads 159.3 uV and
  156.4 uV on the extracted first cut, and with them in place 142.2 uV and 143.1 uV (`benches/README.md`),
  which the hand figures match. The noise bench keeps the 2 kOhm source, as the settling bench does.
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

## The SKY130 dead zone

At ss process, 1.62 V and 27 C the first-cut SKY130 write gate (nfet 12/0.15 um and pfet 12/0.16 um, four 3 um
fingers each) has its resistance peak near 0.88 V (DR-15). There both devices are close to off. With the source
at VDD/2 the nfet's threshold with its body on VSS is 0.737 V and the pfet's with its body on VDD is 0.877 V, so
the two add up to 1.614 V against a 1.62 V supply, and the gate drives of the pair sum to 6 mV. As the level
rises the nfet loses gate drive and its threshold grows with its source-to-body voltage, and the pfet does the
same as the level falls, so near the middle neither conducts well. Biasing a well inwards (the n-wells below VDD,
the write nfet's isolated p-well above VSS) lowers its device's body effect, and this is the lever that the
formulas below follow.

### Threshold against source-to-body voltage

`python -m elmpac.sizing devices KIT` runs a thresholds deck at every corner, which holds a copy of every device
for each source-to-body voltage, every 0.1 V from 0 to the top of the table's levels (1.32 V at 1.62 V). Each
copy has its source on its rail, its drain 1 mV inside it and its body moved away from the rail, and one dc sweep
of the gates in 5 mV steps finds the gate-source voltage at which the drain current reaches 0.5 uS per square
(W/L) times 1 mV. That is 10 nA for a 3/0.15 um finger, and close to the 3.3 uS/um that the devices of the first
cut conduct on average at its peak, so the body effect is measured where the dead zone needs it. The table keeps
the thresholds (`threshold_v`, at the corner's `source_body_levels`) and a least-squares fit of them:

    Vt(Vsb) = vt0 + gamma (sqrt(phi + Vsb) - sqrt(phi))

with `vt0_v`, `body_gamma` and `body_phi_v` per device, length and corner. The pfet's Vsb and Vt are magnitudes.
The fitted phi is no surface potential: it is 0.03 to 0.25 V on SKY130 and 0.56 to 0.97 V on SG13G2. The fit
misses a measured threshold by at most 2.8 mV at `ss_cold` and by 9.3 mV anywhere (the SKY130 pfet at L = 0.15 um
at `ff_hot`, at Vsb = 1.68 V), and the command fails when a fit misses by more than 10 mV. With this deck the
command took 328 s for SKY130, with other simulations sharing the machine, and 9 s for SG13G2. The SKY130 devices
at `ss_cold`, from `python -m elmpac.sizing deadzone sky130`:

| device | vt0 (V) | gamma (V^0.5) | phi (V) | Vt at Vsb = 0.81 V (V) | drop for a well 0.3 V in, at 0.81 V (mV) |
| --- | --- | --- | --- | --- | --- |
| nfet, L = 0.15 um | 0.605 | 0.239 | 0.215 | 0.737 | 38.5 |
| pfet, L = 0.15 um | 0.705 | 0.238 | 0.110 | 0.855 | 40.9 |
| pfet, L = 0.16 um | 0.722 | 0.265 | 0.160 | 0.877 | 44.0 |

A well biased inwards by b moves the body towards the source, so a device whose source-to-body voltage is x with
its body on the rail sees x - b. It is taken to conduct as the device on its rail does at the level of equal gate
overdrive, the x' with x' + Vt(x') = x + Vt(x - b), so `sizing.conductance(..., bias)` reads the table's
`gds_us_per_um` at x' instead of x. x' lies up to b beyond the table's levels, where the device is in strong
inversion and its conductance is extended on a straight line. A `Candidate` carries `nwell_below_vdd` (every
pmos, the read pfet too) and `pwell_above_vss` (the write nfet only, as the cell draws it), both 0 by default and
read from the sizes table by `Candidate.from_sizes`, and the on-resistance, the settling steps and the noise
weighting take them through `switch_resistance`. The junctions, the leakage, the channel charge and the noise
factors are still those with the body on its rail.

The check table of the devices command measures the same thing another way, on the write switch of the sizes
table as the schematic writes it: each device's threshold drop at VDD/2 for a well 0.3 V in, and the switch's
resistance with a 1 uA test current with both wells 0.3 V in (the n-well only on SG13G2, which has no deep
n-well). `python -m elmpac.sizing checks KIT` prints the hand figures beside them, and the tests hold each pair
within a factor of 1.5.

| figure at `ss_cold` | SKY130 hand | simulated | SG13G2 hand | simulated |
| --- | --- | --- | --- | --- |
| nfet threshold drop at VDD/2, well 0.3 V in | 38.5 mV | 39.5 mV | 31.3 mV | 30.9 mV |
| pfet threshold drop at VDD/2, well 0.3 V in | 44.0 mV | 45.4 mV | 41.7 mV | 41.6 mV |
| write switch with its wells biased, at the simulated peak | 5684 Ohm at 0.9 V | 5985 Ohm | 1768 Ohm at 0.55 V | 1720 Ohm |

### Peaks of the candidate gates

`python -m elmpac.sizing deadzone sky130 --simulate` gives the peak of each gate by hand and from one ngspice run
(`devices.gate_resistance`), in which every gate is written as the schematic writes it (fingers as `m`, the
drawing's junctions) with its wells on rails of their own and a 1 uA test current forced through it at every 10
mV from 0.3 V to 1.32 V. Both peaks are placed by a parabola through the least conductance and its neighbours.
The last column holds the figures that earlier schematic runs gave for the same gates (the issue "The SKY130
write switch: the slow corner's dead zone against charge injection").

| gate at `ss_cold` | by hand | simulated | hand over simulated | seen before |
| --- | --- | --- | --- | --- |
| first cut, 12/0.15 and 12/0.16 um | 12531 Ohm at 0.890 V | 12599 Ohm at 0.881 V | 0.995 | 12.7 kOhm |
| pfet doubled to 24/0.16 um, eight 3 um fingers | 8513 Ohm at 0.871 V | 8223 Ohm at 0.866 V | 1.035 | 9.9 kOhm |
| pfet doubled, four 6 um fingers | 8513 Ohm at 0.871 V | 9275 Ohm at 0.870 V | 0.918 | |
| pfet at L = 0.15 um | 9978 Ohm at 0.881 V | 10082 Ohm at 0.874 V | 0.990 | 10.9 kOhm |
| n-well 0.3 V below VDD, p-well 0.3 V above VSS | 5687 Ohm at 0.898 V | 6068 Ohm at 0.891 V | 0.937 | 6.4 kOhm |

The hand peaks lie within 4 % of the simulated ones for the gates on their rails, and 6 % low with both wells
biased, where the rule of equal overdrive is only approximate (it leaves out how the subthreshold slope and the
mobility change with the body voltage). The doubled pfet in 6 um fingers reads 8 % above the hand figure, which
holds the table's 3 um fingers, because the SKY130 models bin a device by its finger width. Our simulated peaks
lie 1 to 8 % below the earlier figures. The doubled pfet is the exception: the earlier 9.9 kOhm is 20 % above our
8223 Ohm in 3 um fingers and 7 % above 9275 Ohm in 6 um fingers, which suggests that the earlier run drew 6 um
fingers. How the other earlier runs were set up is not known. Both wells biased by 0.3 V halve the peak, a
doubled pfet takes a third off and the shorter pfet a fifth.

### Settling of each step

The same command gives the hand settling error of every step of the settling bench (end levels every 50 mV and
VDD/2, each from below and from above, no step longer than 0.6 V, 2 kOhm source, 12.5 ns against 100 ns) with
each gate in the first-cut cell alone (1 um read gate, 265 fF, no coupling or wire on `st`). The rows below are
the end levels near the peak. Every other step stays below 0.04 mV, and the command prints them all. The doubled
pfet in 6 um fingers reads within 4 % of the one in 3 um fingers and is left out.

| end level (V) | first cut, from below | from above | pfet doubled, from below | from above | pfet at L = 0.15 um, from below | from above | both wells biased, from below | from above |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.75 | 0.0037 | 0.283 | 0.0048 | 0.108 | 0.0036 | 0.159 | 0.0005 | 0.0084 |
| 0.8 | 0.108 | 3.66 | 0.115 | 1.29 | 0.102 | 2.06 | 0.0080 | 0.101 |
| 0.81 | 0.222 | 4.91 | 0.223 | 1.71 | 0.205 | 2.78 | 0.0146 | 0.168 |
| 0.85 | 1.69 | **8.20** | 1.30 | **2.72** | 1.42 | **4.78** | 0.198 | 0.837 |
| 0.9 | 5.83 | 4.56 | 2.66 | 1.11 | 4.02 | 2.54 | **0.903** | 0.862 |
| 0.95 | 6.89 | 1.19 | 1.20 | 0.151 | 3.20 | 0.551 | 0.705 | 0.212 |
| 1.0 | 2.65 | 0.175 | 0.216 | 0.0148 | 0.947 | 0.076 | 0.201 | 0.032 |
| 1.05 | 0.600 | 0.024 | 0.038 | 0.0021 | 0.207 | 0.011 | 0.049 | 0.0056 |
| 1.1 | 0.137 | 0.0044 | 0.0097 | 0.0005 | 0.051 | 0.0024 | 0.015 | 0.0014 |

Errors are in mV, and the binding step of each gate is in bold. On its rails every gate binds on the step from
1.32 V down to 0.85 V, and with both wells biased the step from 0.3 V up to 0.9 V binds. A step binds when its
final approach runs through the peak, which is the case for a falling step that ends some 40 mV below the peak
and for a rising one that ends at it or some 50 mV above it. A step that ends on the near side of the peak
settles far better, for example the first cut's rising step to 0.8 V (0.108 mV against 6.89 mV to 0.95 V). By
hand, only the biased gate comes within a factor of 2 of the 0.5 mV `settling_cold` row (0.903 mV), and the
formula reads low here: for the first cut's 0.3 V to 0.9 V step it gives 5.83 mV where DR-15 measured 12.8 mV on
the extracted cell. Well biases alone therefore do not close `settling_cold` with a 12 um gate, and the widths,
dummies and MIM are left to the SKY130 study. The settling figures above are hand estimates, and none of these
steps was simulated here.

## The study

`python -m elmpac.sizing study KIT` (`elmpac/study.py`) decides the sizes on simulation. It takes a grid of
candidates (write switch widths in whole fingers and MIM values, with a plate as near square as the grid
allows), estimates each by hand, and turns away only a candidate that a formula puts beyond twice a limit or
whose cell is larger than 300 um2, because the formulas are good to a factor of about 1.5 to 2. Every other
candidate is simulated alone with the sign-off benches (`benches/settling.sp`, `droop.sp`, `noise.sp`,
`transfer.sp`, `read.sp`) at the five corners, settling also at `ss_hot` and 27 C, droop and read at 27 and
70 C. The decks are assembled as `signoff` assembles them, around a schematic netlist that carries the
drawing's junctions (`devices.drawn`). The two candidates with the most room alone (the area counting as a row)
are simulated again on a channel row: 15 idle cells and two edge dummies on both buses, the buses as a ladder
of 300 Ohm and 40 fF in all, and the cell under test at the far end from the source, written out flat so that
the benches still find its `st`. The chosen size is the one that meets every row alone and on the row with
the most room. Where none meets the row, it is the one that meets every row alone with the most room, the
priority of the plan's known hazards, and candidates within one point of room of each other alone are told
apart by the row. The pedestal sigma is left to `signoff`, which runs it with the kit's mismatch on the
extracted cell. The study writes `elmpac/kits/sizes_KIT.toml`, marked as generated, and prints the tables
below.

### SG13G2

The grid held six write switches in 3 um and 4 um fingers, 290, 305 and 320 fF, and read switches of one and
two fingers of 2 um per device. The table gives the hand estimate and, after the slash, the worst figure of the
lone cell simulated at schematic level (settling, droop and transfer in mV, noise in uV, area in um2), from
`python -m elmpac.sizing study sg13g2`. The 6/6 um switches were turned away by the formulas, because they
leave 1.4 to 2.1 mV at `ss_cold`. The run took 15.5 minutes with seven ngspice runs at a time.

| candidate | settling | settling_cold | droop | noise | noise_ktc | transfer | area | least room alone |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 6/6 um, 290 fF, read 2 um | 0.273 | 1.41 | 1.57 | 140 | 130 | 0.346 | 265 | not simulated |
| 6/6 um, 290 fF, read 4 um | 0.29 | 1.48 | 1.75 | 139 | 130 | 0.342 | 265 | not simulated |
| 6/6 um, 305 fF, read 2 um | 0.366 | 1.76 | 1.49 | 137 | 127 | 0.33 | 277 | not simulated |
| 6/6 um, 305 fF, read 4 um | 0.387 | 1.83 | 1.67 | 136 | 127 | 0.327 | 277 | not simulated |
| 6/6 um, 320 fF, read 2 um | 0.479 | 2.14 | 1.43 | 134 | 124 | 0.315 | 288 | not simulated |
| 6/6 um, 320 fF, read 4 um | 0.504 | 2.22 | 1.59 | 133 | 124 | 0.312 | 288 | not simulated |
| 9/12 um, 290 fF, read 2 um | 0.0343 / 0.0596 | 0.223 / 0.389 | 2 / 0.864 | 132 / 135 | 129 / 131 | 0.444 / 0.97 | 265 | 10% |
| 9/12 um, 290 fF, read 4 um | 0.037 / 0.0635 | 0.236 / 0.408 | 2.18 / 0.979 | 132 / 135 | 128 / 130 | 0.439 / 0.956 | 265 | 10% |
| 9/12 um, 305 fF, read 2 um | 0.0497 / 0.0859 | 0.297 / 0.514 | 1.91 / 0.824 | 129 / 132 | 126 / 128 | 0.424 / 0.898 | 277 | -3% |
| 9/12 um, 305 fF, read 4 um | 0.0533 / 0.0911 | 0.313 / 0.537 | 2.08 / 0.934 | 129 / 132 | 125 / 127 | 0.419 / 0.885 | 277 | -7% |
| 9/12 um, 320 fF, read 2 um | 0.07 / 0.12 | 0.386 / 0.665 | 1.83 / 0.787 | 127 / 129 | 123 / 125 | 0.405 / 0.833 | 288 | -33% |
| 9/12 um, 320 fF, read 4 um | 0.0748 / 0.127 | 0.406 / 0.693 | 1.99 / 0.892 | 126 / 129 | 123 / 124 | 0.401 / 0.822 | 288 | -39% |
| 12/12 um, 290 fF, read 2 um | 0.0235 / 0.0394 | 0.141 / 0.257 | 2.1 / 0.89 | 132 / 135 | 128 / 130 | 0.673 / 1.2 | 265 | 10% |
| 12/12 um, 290 fF, read 4 um | 0.0255 / 0.0421 | 0.15 / 0.271 | 2.27 / 1.01 | 131 / 135 | 128 / 130 | 0.666 / 1.19 | 265 | 10% |
| 12/12 um, 305 fF, read 2 um | 0.0349 / 0.0583 | 0.19 / 0.346 | 2.01 / 0.847 | 129 / 132 | 126 / 127 | 0.643 / 1.15 | 277 | 8% |
| 12/12 um, 305 fF, read 4 um | 0.0376 / 0.0621 | 0.201 / 0.363 | 2.17 / 0.959 | 128 / 131 | 125 / 127 | 0.637 / 1.14 | 277 | 8% |
| 12/12 um, 320 fF, read 2 um | 0.0501 / 0.0835 | 0.25 / 0.454 | 1.92 / 0.809 | 126 / 129 | 123 / 124 | 0.615 / 1.11 | 288 | 4% |
| 12/12 um, 320 fF, read 4 um | 0.0536 / 0.0884 | 0.264 / 0.474 | 2.08 / 0.916 | 126 / 129 | 122 / 124 | 0.61 / 1.1 | 288 | 4% |
| 12/15 um, 290 fF, read 2 um | 0.0153 / 0.0252 | 0.0946 / 0.166 | 2.26 / 1.05 | 130 / 134 | 128 / 130 | 0.564 / 1.3 | 265 | 11% |
| 12/15 um, 290 fF, read 4 um | 0.0166 / 0.027 | 0.101 / 0.175 | 2.43 / 1.16 | 130 / 133 | 127 / 129 | 0.559 / 1.28 | 265 | 11% |
| 12/15 um, 305 fF, read 2 um | 0.0228 / 0.0375 | 0.131 / 0.226 | 2.16 / 1 | 127 / 131 | 125 / 127 | 0.539 / 1.21 | 277 | 8% |
| 12/15 um, 305 fF, read 4 um | 0.0246 / 0.04 | 0.139 / 0.238 | 2.32 / 1.11 | 127 / 130 | 125 / 126 | 0.534 / 1.2 | 277 | 8% |
| 12/15 um, 320 fF, read 2 um | 0.0329 / 0.0542 | 0.176 / 0.3 | 2.07 / 0.955 | 125 / 128 | 123 / 124 | 0.515 / 1.13 | 288 | 4% |
| 12/15 um, 320 fF, read 4 um | 0.0353 / 0.0575 | 0.186 / 0.314 | 2.22 / 1.06 | 124 / 127 | 122 / 124 | 0.511 / 1.12 | 288 | 4% |
| 12/16 um, 290 fF, read 2 um | 0.0139 / 0.0183 | 0.0868 / 0.114 | 2.32 / 1.1 | 130 / 133 | 128 / 130 | 0.58 / 1.31 | 265 | 11% |
| 12/16 um, 290 fF, read 4 um | 0.0151 / 0.0196 | 0.0927 / 0.12 | 2.48 / 1.21 | 129 / 133 | 127 / 129 | 0.574 / 1.29 | 265 | 11% |
| 12/16 um, 305 fF, read 2 um | 0.0208 / 0.0276 | 0.12 / 0.158 | 2.21 / 1.05 | 127 / 130 | 125 / 127 | 0.555 / 1.21 | 277 | 8% |
| 12/16 um, 305 fF, read 4 um | 0.0225 / 0.0295 | 0.127 / 0.166 | 2.37 / 1.16 | 126 / 130 | 124 / 126 | 0.549 / 1.2 | 277 | 8% |
| 12/16 um, 320 fF, read 2 um | 0.0301 / 0.0404 | 0.161 / 0.213 | 2.12 / 1 | 124 / 127 | 122 / 124 | 0.531 / 1.13 | 288 | 4% |
| 12/16 um, 320 fF, read 4 um | 0.0322 / 0.0429 | 0.17 / 0.223 | 2.27 / 1.11 | 124 / 127 | 122 / 123 | 0.526 / 1.11 | 288 | 4% |
| 16/16 um, 290 fF, read 2 um | 0.0106 / 0.0143 | 0.0577 / 0.0724 | 2.44 / 1.15 | 129 / 133 | 127 / 129 | 0.881 / 1.55 | 265 | 11% |
| 16/16 um, 290 fF, read 4 um | 0.0115 / 0.0153 | 0.0617 / 0.077 | 2.6 / 1.26 | 128 / 132 | 127 / 129 | 0.872 / 1.54 | 265 | 12% |
| 16/16 um, 305 fF, read 2 um | 0.0161 / 0.0218 | 0.0803 / 0.103 | 2.33 / 1.09 | 126 / 130 | 124 / 126 | 0.842 / 1.49 | 277 | 8% |
| 16/16 um, 305 fF, read 4 um | 0.0174 / 0.0234 | 0.0855 / 0.109 | 2.49 / 1.2 | 126 / 129 | 124 / 126 | 0.833 / 1.48 | 277 | 8% |
| 16/16 um, 320 fF, read 2 um | 0.0236 / 0.0323 | 0.109 / 0.142 | 2.23 / 1.04 | 124 / 127 | 122 / 123 | 0.806 / 1.43 | 288 | 4% |
| 16/16 um, 320 fF, read 4 um | 0.0254 / 0.0344 | 0.115 / 0.149 | 2.38 / 1.15 | 123 / 127 | 121 / 123 | 0.799 / 1.42 | 288 | 4% |

Noise at `ff_hot` binds every candidate alone, and the area binds the 305 fF and 320 fF ones, so 290 fF with the
strongest switches comes first, at 11 % of room. The two finalists, 12/16 um and 16/16 um with 4 um read
switches, tie alone, and the row chose 12/16 um, whose smaller bus junctions settle it better there. The chosen
cell has a write switch of 12/0.13 um nmos in three fingers and 16/0.13 um pmos in four, a read switch of
4/0.13 um per device in two fingers and a 290 fF MIM (`elmpac/kits/sizes_sg13g2.toml`). Alone, at schematic
level:

| row | tt | ss_hot | ff_hot | sf_hot | fs_hot | ss_hot 27 C | tt 27 C | tt 70 C | ss_hot 70 C | ff_hot 27 C | ff_hot 70 C | sf_hot 27 C | sf_hot 70 C | fs_hot 27 C | fs_hot 70 C | worst | room |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| settling | 0.00076 | 0.0196 | 0.000656 | 0.0011 | 0.000717 |  |  |  |  |  |  |  |  |  |  | 0.0196 at ss_hot | 96% |
| settling_cold |  |  |  |  |  | 0.12 |  |  |  |  |  |  |  |  |  | 0.12 at ss_hot 27 C | 76% |
| droop |  |  |  |  |  | 0.0209 | 0.102 | 0.425 | 0.23 | 0.52 | 1.21 | 0.148 | 0.468 | 0.0617 | 0.294 | 1.21 at ff_hot 70 C | 39% |
| noise | 121 | 127 | 133 | 130 | 132 |  |  |  |  |  |  |  |  |  |  | 133 at ff_hot | 11% |
| noise_ktc | 115 | 118 | 129 | 123 | 123 |  |  |  |  |  |  |  |  |  |  | 129 at ff_hot | 14% |
| transfer | 0.718 | 0.373 | 1.29 | 0.383 | 0.464 |  |  |  |  |  |  |  |  |  |  | 1.29 at ff_hot | 36% |
| read |  |  |  |  |  | 2.16e-05 | 1.39e-05 | 1.31e-05 | 1.41e-05 | 2.26e-05 | 2.05e-05 | 3.91e-05 | 1.37e-05 | 4.45e-06 | 6.38e-06 | 3.91e-05 at sf_hot 27 C | 100% |

On the channel row:

| row | tt | ss_hot | ff_hot | sf_hot | fs_hot | ss_hot 27 C | tt 27 C | tt 70 C | ss_hot 70 C | ff_hot 27 C | ff_hot 70 C | sf_hot 27 C | sf_hot 70 C | fs_hot 27 C | fs_hot 70 C | worst | room |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| settling | 0.185 | 0.462 | 0.104 | 0.206 | 0.229 |  |  |  |  |  |  |  |  |  |  | 0.462 at ss_hot | 8% |
| settling_cold |  |  |  |  |  | 0.806 |  |  |  |  |  |  |  |  |  | 0.806 at ss_hot 27 C | -61% |
| droop |  |  |  |  |  | 0.017 | 0.0956 | 0.417 | 0.224 | 0.511 | 1.2 | 0.142 | 0.461 | 0.0771 | 0.287 | 1.2 at ff_hot 70 C | 40% |
| noise | 133 | 139 | 146 | 143 | 145 |  |  |  |  |  |  |  |  |  |  | 146 at ff_hot | 2% |
| noise_ktc | 115 | 118 | 129 | 123 | 123 |  |  |  |  |  |  |  |  |  |  | 129 at ff_hot | 14% |
| transfer | 0.433 | 0.144 | 1.01 | 0.214 | 0.321 |  |  |  |  |  |  |  |  |  |  | 1.01 at ff_hot | 49% |
| read |  |  |  |  |  | 0.0134 | 4.57e-05 | 6.04e-05 | 7.16e-05 | 2.4e-05 | 3.24e-05 | 6.56e-06 | 8.39e-05 | 0.000207 | 0.000229 | 0.0134 at ss_hot 27 C | 97% |

### The sized SG13G2 cell after extraction

`signoff run signoff/pipeline_sg13g2.toml -v` measures the same benches on the cell as Magic extracts it, with
its wiring (21.7 fF in all), and the pedestal with 30 mismatch samples at `tt`.

| row | worst | where | limit | room |
| --- | --- | --- | --- | --- |
| settling | 0.0211 mV | `ss_hot` | 0.5 mV | 96 % |
| settling_cold | 0.129 mV | `ss_hot`, 27 C | 0.5 mV | 74 % |
| droop | 1.62 mV | `ff_hot`, 70 C | 2 mV | 19 % |
| noise | 132.0 uV | `ff_hot` | 150 uV | 12 % |
| noise_ktc | 128.0 uV | `ff_hot` | 150 uV | 15 % |
| pedestal | 0.075 mV sigma | `tt`, 30 samples | 1 mV | 92 % |
| transfer | 0.81 mV | `ff_hot` | 2 mV | 59 % |
| read | 0.00006 mV | `ff_hot`, 27 C | 0.5 mV | 100 % |
| area | 264.9 um2 | | 300 um2 | 12 % |

The binding row is noise at `ff_hot`, where the MIM is at its low corner and the temperature at 70 C. Droop
comes next, and reads 0.4 mV more than at schematic level, which is the leakage of the extracted junctions and
the kick that is left: `signoff extract signoff/pipeline_sg13g2.toml pipeline_cell` puts 0.143 fF between `st`
and `wbus` and 0.126 fF between `st` and `rbus`, which at `ff_hot` (both buses swinging 0.72 V onto some
265 fF) is a kick of about 0.73 mV. The 4 um read switch costs 0.15 mV of droop against the 2 um one (1.47 mV
in `signoff run signoff/pipeline_sg13g2.toml` with the 2 um read switch) and buys the read on the channel row.

### The channel row

On the row the sized SG13G2 cell meets every row but `slice_settling_cold` and noise comes within 2 % of its
limit. `slice_read` is met (0.013 mV), because the 4 um read switch settles the charge shared with the
row's `rbus`. The attempts on `slice_settling_cold`, each from a run of the study's channel row:

| attempt | settling at `ss_hot`, 27 C on the row | read on the row | command |
| --- | --- | --- | --- |
| 16/16 um, 290 fF, 2 um read | 0.820 mV | 0.614 mV | `python -m elmpac.sizing study sg13g2` (first grid) |
| 12/16 um, 290 fF, 2 um read | 0.779 mV | 0.595 mV | the same |
| 9/12 um, 290 fF, 2 um read | 1.11 mV | 0.587 mV | `study.measure(..., row=True)` on that entry |
| 16/16 um, 290 fF, 4 um read | 0.846 mV | 0.015 mV | `python -m elmpac.sizing study sg13g2` |
| 12/16 um, 290 fF, 4 um read (chosen) | 0.806 mV | 0.013 mV | the same |

Settling on the row is set by the 2 kOhm source charging the bus as much as by the switch. By hand
(`python -m elmpac.sizing estimate sg13g2 --row --corner ss_cold`) the chosen cell leaves 0.907 mV, against
0.806 mV simulated. The 15 idle cells and two dummies put their write switches' bus-side junctions on `wbus`,
some 250 fF with the 40 fF of wire, beside the 300 fF of the written node, so 2 kOhm alone gives a time constant
near 1.1 ns where 12.5 ns at 0.5 mV allows 1.76 ns in all. A wider switch lowers its own share but adds as much
junction on the bus (16/16 um is worse than 12/16 um), and a narrower one (9/12 um) is worse again. The lever
not yet drawn is less junction on `wbus` per idle cell: the bus-side drain shared with the mirrored neighbour,
which the hand formulas take (`Candidate.shared_drain`) but the layout does not draw yet. So
`slice_settling_cold` stands in `signoff/pending` with 0.806 mV as its best figure at schematic level, until
the slice is laid out; the channel row here is no extracted slice.

### SKY130, the first cut

Before its own study (DR-15, DR-16), `python -m elmpac.sizing study sky130 --report` simulated the first-cut
sizes alone and on the row, wrote nothing and exited 1, because that cell did not meet every row alone. The write switch is nfet 12/0.15 um and pfet 12/0.16 um in four fingers, the read
switch 1 um per device, the MIM 265 fF, with the drawing's junctions. It took 3.5 minutes. Alone:

| row | tt | ss_hot | ff_hot | sf_hot | fs_hot | ss_hot 27 C | tt 27 C | tt 70 C | ss_hot 70 C | ff_hot 27 C | ff_hot 70 C | sf_hot 27 C | sf_hot 70 C | fs_hot 27 C | fs_hot 70 C | worst | room |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| settling | 0.0098 | 1.1 | 0.00522 | 0.0982 | 0.0194 |  |  |  |  |  |  |  |  |  |  | 1.1 at ss_hot | -121% |
| settling_cold |  |  |  |  |  | 15.7 |  |  |  |  |  |  |  |  |  | 15.7 at ss_hot 27 C | -3040% |
| droop |  |  |  |  |  | 0.0552 | 0.0814 | 0.0851 | 0.0556 | 0.148 | 0.555 | 0.0638 | 0.0607 | 0.0616 | 0.118 | 0.555 at ff_hot 70 C | 72% |
| noise | 118 | 119 | 135 | 126 | 126 |  |  |  |  |  |  |  |  |  |  | 135 at ff_hot | 10% |
| noise_ktc | 122 | 123 | 139 | 131 | 130 |  |  |  |  |  |  |  |  |  |  | 139 at ff_hot | 7% |
| transfer | 2.82 | 0.685 | 5.81 | 1.8 | 1.05 |  |  |  |  |  |  |  |  |  |  | 5.81 at ff_hot | -190% |
| read |  |  |  |  |  | 19.3 | 0.0114 | 0.000285 | 2.31 | 1.98e-05 | 1.56e-05 | 15 | 0.806 | 0.376 | 0.0115 | 19.3 at ss_hot 27 C | -3755% |

On the channel row:

| row | tt | ss_hot | ff_hot | sf_hot | fs_hot | ss_hot 27 C | tt 27 C | tt 70 C | ss_hot 70 C | ff_hot 27 C | ff_hot 70 C | sf_hot 27 C | sf_hot 70 C | fs_hot 27 C | fs_hot 70 C | worst | room |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| settling | 0.165 | 2.57 | 0.0143 | 0.506 | 0.24 |  |  |  |  |  |  |  |  |  |  | 2.57 at ss_hot | -413% |
| settling_cold |  |  |  |  |  | 19.3 |  |  |  |  |  |  |  |  |  | 19.3 at ss_hot 27 C | -3750% |
| droop |  |  |  |  |  | 0.0546 | 0.0801 | 0.0836 | 0.0553 | 0.145 | 0.613 | 0.063 | 0.0603 | 0.0611 | 0.114 | 0.613 at ff_hot 70 C | 69% |
| noise | 116 | 117 | 132 | 124 | 124 |  |  |  |  |  |  |  |  |  |  | 132 at ff_hot | 12% |
| noise_ktc | 122 | 123 | 139 | 131 | 130 |  |  |  |  |  |  |  |  |  |  | 139 at ff_hot | 7% |
| transfer | 2.62 | 1.08 | 4.84 | 1.78 | 1.54 |  |  |  |  |  |  |  |  |  |  | 4.84 at ff_hot | -142% |
| read |  |  |  |  |  | 33 | 0.242 | 0.0158 | 6.65 | 3.87e-05 | 3.69e-05 | 26.8 | 3.47 | 1.52 | 0.163 | 33 at ss_hot 27 C | -6494% |

Today's switch misses settling at `ss_hot` already alone (1.10 mV on the step from 1.32 V to 0.85 V), misses
it at 27 C by a factor of 31 (15.7 mV), and deviates 5.81 mV from the best line at `ff_hot`, which are DR-15
and DR-16. Its 1 um read switch leaves 19.3 mV at `ss_hot` and 27 C and 15 mV at `sf_hot` and 27 C, so the
read row binds the read switch on SKY130 too. On the row, settling at `ss_hot` grows to 2.57 mV and at 27 C to
19.3 mV, and the read to 33 mV. Droop holds with room (0.56 mV alone at `ff_hot` and 70 C, 0.61 mV on the row),
because the columns' single contacts left the coupling of `st` at 0.10 and 0.13 fF (`docs/kits.md`). Noise and
kT/C hold with 10 % and 7 % of room at `ff_hot`.

### SKY130, the write-switch study

The SKY130 write gate has a dead zone at ss 27 C (above), and a gate wide enough to close it injects too much
charge for the transfer row. So the study sizes the switch together with storage-side dummies and well biases.
Every try is an `Attempt` in `elmpac/study.py`, with what changed and why it was kept or left; 44 were run, alone
at every corner and at ss 27 C, and the leading ones on the channel row as well. The figures of each run are kept
under `build/study/sky130/`. `python -m elmpac.sizing study sky130 --workers 6` runs the final four (A27, A34, A43
and A44), picks one and writes `elmpac/kits/sizes_sky130.toml`; it took 36 min on this machine while other runs
shared it. The formulas know the body effect now, but the study still simulates every final attempt.

The attempts that decided the design:

| attempt | change | verdict |
| --- | --- | --- |
| A1 | the planning run's cell (18/42 um, dummies 0.7 and 0.55, 245 fF, n-well VDD - 0.25 V, p-well 0.3 V), 6/6 um read switch | left: droop 2.18 and transfer 2.21 mV at `ff_hot` |
| A2 | A1 with both wells on the rails | left: settling_cold 1.90 mV, so the wells must be biased |
| A3 | A1 with the nmos on the substrate | left: settling_cold 0.668 mV, so the p-well bias is needed too |
| A5 | A1 with the write pfet and its dummy at L = 0.15 um | left: droop 20.7 mV at `ff_hot`, 70 C from the pfet's leakage |
| A6 | A1 without dummies | left: transfer 17.8 mV |
| A27 | n-well at VDD - 0.2 V, 255 fF, 18/42 um in 6 um fingers, dummies 0.9 and 0.5625 | kept: 8 % alone (transfer 1.85 mV) |
| A34 | A27 with a 21/42 um switch in 7 um fingers | 9 % alone on the schematic; left after extraction, settling_cold 0.530 mV |
| A35 | A27 with the bus-side drains shared on the row | row: settling_cold 4.63 mV against 5.38 mV, no row closed |
| A36 | A27 with a group switch (18/42 um) on `wbus` per four columns | row: settling_cold 12.5 mV, worse |
| A37 | A27 narrowed to 12/30 um | row: settling_cold 3.76 mV, the best there, but 0.84 mV alone |
| A38 | A27 with the read nmos in the isolated p-well | row: read 0.234 mV, met; the cell's device list keeps the read nmos on the substrate |
| A43 | A34 with dummies 1.0 and 0.575 | kept: 8 % alone (transfer 1.83 mV at `tt`) |
| A44 | A34 with a 240 fF MIM | chosen: 17 % after extraction |

The study's schematic netlist carries the drawn junctions that `devices.drawn` estimates. After extraction
A34 read 0.530 mV at ss 27 C where the schematic gave 0.327 mV, mostly because Magic's netlist writes the whole
diffusion of `st` a second time on one terminal of each dummy (whose two ends are both on `st`): about 10 um2 of
n and 15 um2 of p diffusion that the drawing does not have. Removing that extra from a copy of the netlist by
hand gave 0.369 mV (a `signoff sim` run of the layout work, not repeated here). Sign-off judges the netlist as
Magic writes it, so the MIM was cut to 240 fF (A44), and an attempt that has been extracted is judged by the
figures of `signoff run signoff/pipeline_sky130.toml` on its built cell (`Attempt.extracted`), because
extraction only adds to what the schematic shows. Extraction lowered the transfer figure (1.56 against 1.82 mV on
A34), so A44, which misses transfer on the schematic (2.06 mV), meets it on the extracted cell.

#### The chosen cell

Write nmos 21/0.15 um in three 7 um fingers in an isolated p-well at 0.3 V above VSS, write pmos 42/0.16 um in six
fingers with the n-wells at VDD - 0.2 V, storage-side dummies of 18.9/0.15 um (gate on `wen_b`) and 23.64/0.16 um
(gate on `wen`), a 6/6 um read switch in two fingers per device (L = 0.15 and 0.16 um), and a 240 fF MIM 15.855 um
wide. Both bias levels keep every junction reverse biased over the 0.3 V to VDD - 0.3 V signal range, and no
terminal pair sees more than the supply. The cell has the port `vpw` after `vss` (DR-25). Its area is 231.73 um2.

The extracted cell in CI (`signoff run signoff/pipeline_sky130.toml`), every row at every corner:

| row | tt | ss_hot | ff_hot | sf_hot | fs_hot | worst | room |
| --- | --- | --- | --- | --- | --- | --- | --- |
| settling (mV) | 0.00502 | 0.0596 | 0.00397 | 0.0113 | 0.0101 | 0.0596 at `ss_hot` | 88 % |
| settling_cold (mV) | | 0.417 at 27 C | | | | 0.417 | 17 % |
| droop 27 C (mV) | 0.448 | 0.346 | 0.579 | 0.388 | 0.370 | | |
| droop 70 C (mV) | 0.472 | 0.375 | 1.43 | 0.416 | 0.419 | 1.43 at `ff_hot`, 70 C | 28 % |
| noise (uV) | 106 | 107 | 118 | 114 | 112 | 118 at `ff_hot` | 21 % |
| noise_ktc (uV) | 106 | 107 | 119 | 113 | 111 | 119 at `ff_hot` | 21 % |
| transfer (mV) | 1.50 | 1.48 | 1.58 | 1.25 | 1.02 | 1.58 at `ff_hot` | 21 % |
| read 27 C (mV) | 5.0e-5 | 0.0669 | 4.5e-5 | 3.5e-4 | 3.0e-5 | 0.0669 at `ss_hot`, 27 C | 87 % |
| read 70 C (mV) | 4.3e-5 | 2.4e-5 | 3.1e-5 | 5.5e-5 | 2.6e-5 | | |
| pedestal sigma (mV) | 0.225 (30 samples) | | | | | 0.225 | 77 % |
| area (um2) | | | | | | 231.73 | 23 % |

The binding row is `settling_cold` (17 %), then transfer and noise at `ff_hot` (21 %). The pedestal sigma is
about sqrt(fingers) too high, because the SKY130 model draws one threshold for all `m` fingers of a device.

#### The channel row

On the channel row (15 idle cells, 2 edge dummies, a bus wire scaled to the cell's width, schematic level) the
chosen cell gives:

| row | tt | ss_hot | ff_hot | sf_hot | fs_hot | ss_hot 27 C | worst | room |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| settling (mV) | 1.6 | 3.22 | 0.954 | 1.73 | 1.96 | | 3.22 at `ss_hot` | -544 % |
| settling_cold (mV) | | | | | | 4.68 | 4.68 | -837 % |
| droop 70 C (mV) | 0.263 | 0.188 | 0.753 | 0.214 | 0.27 | | 0.753 at `ff_hot` | 62 % |
| noise (uV) | 107 | 108 | 120 | 115 | 113 | | 120 at `ff_hot` | 20 % |
| noise_ktc (uV) | 110 | 111 | 124 | 118 | 116 | | 124 at `ff_hot` | 17 % |
| transfer (mV) | 3.35 | 2.11 | 6.62 | 2.73 | 2.14 | | 6.62 at `ff_hot` | -231 % |
| read 27 C (mV) | 1.2e-4 | 1.68 | 6.9e-5 | 0.163 | 3.9e-4 | | 1.68 at `ss_hot`, 27 C | -236 % |

So `slice_settling`, `slice_settling_cold`, `slice_transfer` and `slice_read` are out of reach on the row with
this cell, and stay pending with these figures. The attempts against them were: shared bus-side drains (A35,
4.63 mV at ss 27 C), a group switch per four columns (A36, 12.5 mV), a narrower switch (A37, 3.76 mV, which misses
alone), and the read nmos in the isolated p-well for `slice_read` (A38, 0.234 mV, met, but not drawn). The cause is
the one of DR-26: each idle cell loads `wbus` with its switch junctions (DR-26 measured about 38 fF a cell for the
planning cell), and with an ideal switch a 2 kOhm source settles a 0.6 V step to 0.5 mV in 12.5 ns only into less
than about 0.88 pF, while a wider switch for the lone cell adds more. Transfer on the row is likely worse because
the bus capacitance changes how the switch's channel charge divides between `wbus` and `st`, which the dummies,
sized for the lone cell, then no longer cancel; no run separated that cause. The largest source resistance at
which the row settles was not run for the chosen cell.
