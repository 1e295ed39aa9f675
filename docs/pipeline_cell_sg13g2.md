# Storage cell datasheet, SG13G2

The storage cell of the analogue pipeline holds one sample on a MIM capacitor. A transmission gate writes it
from the channel's write bus while `wen` is high, and a second one puts it on the read bus while `ren` is high.
The write switch is a transmission gate without dummies, and the n-wells sit on `vdd`. The supply is 1.2 V (1.08 V to 1.32 V). The CACE datasheet is `cace/sg13g2/pipeline_cell.yaml`, and
[`datasheets.md`](datasheets.md) explains how it is written and run.

## Pins

| pin | direction | type | description |
| --- | --- | --- | --- |
| `wbus` | input | signal | the channel's write bus, from the shaper through 2 kOhm |
| `rbus` | output | signal | the channel's read bus, to the read amplifier |
| `wen`, `wen_b` | input | digital | write enable, active high and active low |
| `ren`, `ren_b` | input | digital | read enable, active high and active low |
| `vdd` | inout | power | supply and n-well bias |
| `vss` | inout | ground | ground and substrate |

## Specification and results

Each row holds at every corner point that `signoff` runs it at: the five locked corners, and 27 C and 70 C at
each for droop and read (see [`datasheets.md`](datasheets.md)). The figures are the worst over those points.
The CACE columns come from `make datasheets` on commit ba227af, and the last column from
`signoff run signoff/pipeline_sg13g2.toml` on the same commit, which simulates the same extracted netlist.
The transfer_cold row entered the locked specification after that run. CACE has not run it yet, and its
figure comes from `signoff run signoff/pipeline_sg13g2.toml` in `.ci/run` on commit 72d93bb.

| row | limit | CACE, schematic | CACE, extracted (worst point) | signoff, extracted |
| --- | --- | --- | --- | --- |
| settling | 0.5 mV | 0.024 mV | 0.021 mV (ss_hot) | 0.021084 mV |
| settling_cold | 0.5 mV | 0.139 mV | 0.129 mV (ss_hot at 27 C) | 0.12851 mV |
| droop | 2 mV | 1.196 mV | 1.624 mV (ff_hot at 70 C) | 1.6238 mV |
| noise | 150 uV | 132.3 uV | 132.0 uV (ff_hot) | 131.96 uV |
| noise_ktc | 150 uV | 128.0 uV | 128.0 uV (ff_hot) | 127.97 uV |
| pedestal (sigma of 30) | 1 mV | 0.103 mV | 0.075 mV (tt) | 0.075174 mV |
| transfer | 2 mV | 1.216 mV | 0.813 mV (ff_hot) | 0.81293 mV |
| transfer_cold | 2 mV | not run | not run | 0.20142 mV |
| area | 300 um2 | not measured | 266.074 um2 | 264.88 um2 |
| read (project row) | 0.5 mV | 0.000 mV | 0.000 mV (5.8e-5 mV at ff_hot, 27 C, in the run's files) | 5.8419e-05 mV |

Every row passes on each source that ran it. The binding rows are noise, at 88 % of its limit, and droop at 81 % on the extracted cell. CACE measures no area on the schematic.

## Plots

These come from the extracted run of the same `make datasheets`, copied by
`python -m elmpac.datasheets --figures`.

The transfer curve is the held value minus the written level over the signal range, at each corner. The
transfer row takes its deviation from a straight line, so the curve's slope and offset do not count.

![transfer curve](datasheets/sg13g2_transfer_curve.png)

The settling waveform is the storage node during the 12.5 ns write of the worst step of each corner, run once
more after the settling bench has found that step.

![settling waveform](datasheets/sg13g2_settling_waveform.png)

The droop plot follows a held VDD - 0.3 V over 3.2 us while both buses swing to the opposite level.

![droop of a held VDD - 0.3 V](datasheets/sg13g2_droop_high.png)

The noise spectrum is the output noise density at the storage node with the write switch on, at mid-supply.

![noise spectrum](datasheets/sg13g2_noise_spectrum.png)
