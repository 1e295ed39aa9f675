# Review cases for the SKY130 pipeline cell

These decks test the storage cell as the build netlists it in `build/sky130/netlist/pipeline_cell.spice`, with a write gate of nfet 12/0.15 and pfet 12/0.16 as four fingers of 3 um (written as m=4, as drawn), a 1 um read gate and a 265 fF MIM. The decks carry no models, supply or temperature of their own. They run through `benches/try_schematic.py` (see `benches/README.md`), which puts in the corner's models, `{vdd}` and temperature, and print their figures as `name = value`. At `ss_hot` and `ff_hot` the script also loads the kit's high or low res and cap parameters, because the combined SKY130 library gives every process corner nominal caps, and the MIM becomes 300.4 fF or 232.0 fF.

Every figure below was printed by one of these commands:

```
.venv/bin/python benches/try_schematic.py benches/review/read_ss_hot.spice --corner ss_hot --netlist build/sky130/netlist/pipeline_cell.spice
.venv/bin/python benches/try_schematic.py benches/review/settling_ss.spice --corner ss_hot --netlist build/sky130/netlist/pipeline_cell.spice
.venv/bin/python benches/try_schematic.py benches/review/settling_ss.spice --corner ss_hot --temp 27 --netlist build/sky130/netlist/pipeline_cell.spice
.venv/bin/python benches/try_schematic.py benches/review/noise_closing.spice --corner tt --netlist build/sky130/netlist/pipeline_cell.spice
.venv/bin/python benches/try_schematic.py benches/review/noise_closing.spice --corner ff_hot --netlist build/sky130/netlist/pipeline_cell.spice
```

## Read through the read switch

`read_ss_hot.spice` (ss_hot) writes 1.32 V and 0.3 V from an ideal source and then reads for 12.5 ns onto 100 fF of rbus precharged to 0.81 V, with the cell as built beside a copy that has the old nmos-only 0.42/0.15 read switch. Through the transmission gate, st holds 1.3214 V and 0.2856 V before the read, and rbus ends at 1.1956 V and 0.4170 V, within 0.0001 mV of st. The nmos-only switch reads 0.3 V just as well (rbus 0.4154 V) but stops at 0.8289 V on the 1.32 V read, 487 mV short of st, so the case for the transmission gate holds. The levels read 0.2 to 0.3 mV apart from those first given here (1.3211 V, 0.2859 V, 1.1954 V, 0.4172 V and 0.4156 V), which came from the schematic with the write switch as nf=4, and the gaps did not change.

## Settling at 27 C against 70 C

`settling_ss.spice` runs the settling bench with ss models, 1.62 V and the high-cap MIM, stepping a 2 kOhm source between 0.51 V and 1.11 V both ways, with a 12.5 ns write beside a 100 ns write whose rising edge is identical. At `ss_hot` (70 C) it prints `error_mv = 0.0168`, and with `--temp 27`, which is the `settling_cold` row (the `ss_hot` process and supply at 27 C), it prints `error_mv = 0.0808`. Both are set by the step up to 1.11 V. The case holds, since 27 C settles worse than 70 C at ss, but for the lone cell both figures stay far inside the 0.5 mV row.

## Noise at the closing edge

`noise_closing.spice`, at `tt` (1.8 V, 27 C) and at `ff_hot` (ff, 1.98 V, 70 C, low-cap MIM), runs `.noise` of v(st) from 1 kHz to 100 GHz with wbus at VDD/2, once with the write switch fully on and once at the wen level where the RC of st reaches the 1 ns edge time (wen 1.693 V at tt and 1.706 V at ff_hot, wen_b at VDD minus wen). The supply and the temperature for kT come from the run. The noise is 110.3 uV on and 107.7 uV at closing at tt, and 127.0 uV and 123.1 uV at ff_hot, against kT/C of the MIM alone of 125.0 uV and 142.9 uV. The case does not hold as put, because the switch adds only 5 to 10 fF to st and the closing-point noise is lower, not higher, yet both `.noise` figures fall 9 to 13 % below kT/C of st's own capacitance, so the bench's figure flatters the row and kT/C of the MIM alone (142.9 uV at ff_hot, inside 150 uV) is the safer figure.

All these figures come from the schematic with m=4. With nf=4 the SKY130 models bin the write switch by its total width, and its on-resistance read 13 % low against the drawn fingers (see `benches/README.md`).

## Checks of the storage cell benches

`pedestal_split.spice` and `read_tau.spice` back the hand checks of the storage cell benches in `benches/README.md`, where their commands and figures are given. They run on the extracted cell of either kit (`--netlist build/extracted/pipeline_cell.spice` after `signoff extract`). The first runs the pedestal bench three times over, with both devices of the write gate, with the nmos alone and with the pmos alone. The second reads 0.6 V as the read bench does and compares the decay of the gap between `rbus` and st with the time constant of the read gate's small-signal resistance and the two capacitances.
