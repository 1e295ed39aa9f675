# Storage cell datasheet, SKY130

The storage cell of the analogue pipeline holds one sample on a MIM capacitor. A transmission gate writes it
from the channel's write bus while `wen` is high, and a second one puts it on the read bus while `ren` is high.
The write switch is a transmission gate with storage-side dummies, its nmos in an isolated p-well, and the n-wells (the `vdd` pin) must be held at VDD - 0.2 V and that p-well (`vpw`) at 0.3 V. With the n-wells on the supply, or the p-well on vss, the settling_cold row fails. Every figure holds for `wen` and `wen_b` driven as exact complements with 1 ns (10 to 90 %) linear edges, as in the testbenches. With standard-cell inverters as drivers the transfer row fails at every corner, and the droop row at ff_hot and 70 C. Ideal edges a little faster or slower than these, or a small skew between `wen` and `wen_b`, also make the transfer row fail. The supply is 1.8 V (1.62 V to 1.98 V). The CACE datasheet is `cace/sky130/pipeline_cell.yaml`, and
[`datasheets.md`](datasheets.md) explains how it is written and run.

## Pins

| pin | direction | type | description |
| --- | --- | --- | --- |
| `wbus` | input | signal | the channel's write bus, from the shaper through 2 kOhm |
| `rbus` | output | signal | the channel's read bus, to the read amplifier |
| `wen`, `wen_b` | input | digital | write enable, active high and active low |
| `ren`, `ren_b` | input | digital | read enable, active high and active low |
| `vdd` | inout | power | n-well bias, held at VDD - 0.2 V |
| `vss` | inout | ground | ground and substrate |
| `vpw` | inout | power | bias of the write nmos's isolated p-well, held at 0.3 V |

## Specification and results

Each row holds at every corner point that `signoff` runs it at: the five locked corners, and 27 C and 70 C at
each for droop and read (see [`datasheets.md`](datasheets.md)). The figures are the worst over those points.
The CACE columns come from `make datasheets` on commit ba227af, and the last column from
`signoff run signoff/pipeline_sky130.toml` on the same commit, which simulates the same extracted netlist.
The transfer_cold row entered the locked specification after that run. CACE has not run it yet, and its
figure comes from `signoff run signoff/pipeline_sky130.toml` in `.ci/run` on commit 72d93bb.

| row | limit | CACE, schematic | CACE, extracted (worst point) | signoff, extracted |
| --- | --- | --- | --- | --- |
| settling | 0.5 mV | 0.053 mV | 0.060 mV (ss_hot) | 0.0596 mV |
| settling_cold | 0.5 mV | 0.375 mV | 0.417 mV (ss_hot at 27 C) | 0.41722 mV |
| droop | 2 mV | 1.167 mV | 1.432 mV (ff_hot at 70 C) | 1.4315 mV |
| noise | 150 uV | 120.0 uV | 117.8 uV (ff_hot) | 117.82 uV |
| noise_ktc | 150 uV | 120.8 uV | 119.1 uV (ff_hot) | 119.08 uV |
| pedestal (sigma of 30) | 1 mV | 0.239 mV | 0.225 mV (tt) | 0.22546 mV |
| transfer | 2 mV | 1.749 mV | 1.583 mV (ff_hot) | 1.5829 mV |
| transfer_cold | 2 mV | not run | not run | 1.9598 mV |
| area | 300 um2 | not measured | 231.727 um2 | 231.73 um2 |
| read (project row) | 0.5 mV | 0.052 mV | 0.067 mV (ss_hot at 27 C) | 0.066942 mV |

Every row passes on each source that ran it. The binding rows are transfer_cold, at 98 % of its limit, settling_cold at 83 % on the extracted cell, and noise_ktc and transfer at about 80 %. CACE measures no area on the schematic.

## Plots

These come from the extracted run of the same `make datasheets`, copied by
`python -m elmpac.datasheets --figures`.

The transfer curve is the held value minus the written level over the signal range, at each corner. The
transfer row takes its deviation from a straight line, so the curve's slope and offset do not count.

![transfer curve](datasheets/sky130_transfer_curve.png)

The settling waveform is the storage node during the 12.5 ns write of the worst step of each corner, run once
more after the settling bench has found that step.

![settling waveform](datasheets/sky130_settling_waveform.png)

The droop plot follows a held VDD - 0.3 V over 3.2 us while both buses swing to the opposite level.

![droop of a held VDD - 0.3 V](datasheets/sky130_droop_high.png)

The noise spectrum is the output noise density at the storage node with the write switch on, at mid-supply.

![noise spectrum](datasheets/sky130_noise_spectrum.png)
