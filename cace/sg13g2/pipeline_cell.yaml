# CACE datasheet of the sg13g2 storage cell. Written by python -m elmpac.cace sg13g2; run make cace rather than editing.
name: pipeline_cell
description: "Storage cell of the analogue pipeline on sg13g2: a MIM capacitor written through a transmission gate from the channel's write bus and read onto its read bus."
PDK: ihp-sg13g2
cace_format: 5.2
paths:
  root: "../.."
  schematic: xschem/sg13g2
  layout: build/sg13g2/gds
  netlist: build/cace/sg13g2/netlist
  templates: cace/sg13g2/templates
  scripts: cace/scripts
  runs: build/cace/sg13g2/runs
  documentation: build/cace/sg13g2/report
pins:
  wbus:
    description: "the channel's write bus, from the shaper through 2 kOhm"
    direction: input
    type: signal
  rbus:
    description: "the channel's read bus, to the read amplifier"
    direction: output
    type: signal
  wen:
    description: "write enable, active high"
    direction: input
    type: digital
  wen_b:
    description: "write enable, active low"
    direction: input
    type: digital
  ren:
    description: "read enable, active high"
    direction: input
    type: digital
  ren_b:
    description: "read enable, active low"
    direction: input
    type: digital
  vdd:
    description: "supply and n-well bias"
    direction: inout
    type: power
  vss:
    description: "ground and substrate"
    direction: inout
    type: ground
default_conditions:
  corner:
    display: Corner
    description: "corner point: process, supply and temperature (cace/sg13g2/corners.spice)"
parameters:
  settling:
    display: Settling
    description: "worst held error after a 12.5 ns write of a 0.6 V step from a 2 kOhm source"
    spec:
      error:
        display: settling
        description: "worst held error after a 12.5 ns write of a 0.6 V step from a 2 kOhm source"
        unit: mV
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: settling.sch
        format: ascii
        suffix: ".data"
        variables: [time, st, source, error]
        spiceinit_path: cace/sg13g2/spiceinit
    conditions:
      corner:
        enumerate: [tt, ss_hot, ff_hot, sf_hot, fs_hot]
    plot:
      settling_waveform:
        xaxis: time
        yaxis: st
    variables:
      time:
        display: Time
        unit: s
      st:
        display: "Storage node"
        unit: V
  settling_cold:
    display: "Settling cold"
    description: "worst held error after a 12.5 ns write at ss process and supply, 27 C"
    spec:
      error:
        display: settling_cold
        description: "worst held error after a 12.5 ns write at ss process and supply, 27 C"
        unit: mV
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: settling_cold.sch
        format: ascii
        suffix: ".data"
        variables: [time, st, source, error]
        spiceinit_path: cace/sg13g2/spiceinit
    conditions:
      corner:
        enumerate: [ss_hot_temp_27]
  droop:
    display: Droop
    description: "worst change of the held value over 3.2 us"
    spec:
      droop:
        display: droop
        description: "worst change of the held value over 3.2 us"
        unit: mV
        maximum:
          value: 2
    tool:
      ngspice:
        template: droop.sch
        format: ascii
        suffix: ".data"
        variables: [time, change_lo, change_hi, droop]
        spiceinit_path: cace/sg13g2/spiceinit
    conditions:
      corner:
        enumerate: [tt_temp_27, tt_temp_70, ss_hot_temp_27, ss_hot_temp_70, ff_hot_temp_27, ff_hot_temp_70, sf_hot_temp_27, sf_hot_temp_70, fs_hot_temp_27, fs_hot_temp_70]
    plot:
      droop_low:
        xaxis: time
        yaxis: change_lo
      droop_high:
        xaxis: time
        yaxis: change_hi
    variables:
      time:
        display: Time
        unit: s
      change_lo:
        display: "Change of a held 0.3 V"
        unit: V
      change_hi:
        display: "Change of a held VDD - 0.3 V"
        unit: V
  noise:
    display: Noise
    description: "sampled noise, rms"
    spec:
      noise:
        display: noise
        description: "sampled noise, rms"
        unit: uV
        maximum:
          value: 150
      ktc:
        display: noise_ktc
        description: "kT/C of the held storage node, its capacitance measured in the same run"
        unit: uV
        maximum:
          value: 150
    tool:
      ngspice:
        template: noise.sch
        format: ascii
        suffix: ".data"
        variables: [frequency, density, noise, ktc]
        spiceinit_path: cace/sg13g2/spiceinit
    conditions:
      corner:
        enumerate: [tt, ss_hot, ff_hot, sf_hot, fs_hot]
    plot:
      noise_spectrum:
        type: loglog
        xaxis: frequency
        yaxis: density
    variables:
      frequency:
        display: Frequency
        unit: Hz
      density:
        display: "Noise density at st"
        unit: "V/sqrt(Hz)"
  pedestal:
    display: Pedestal
    description: "cell-to-cell pedestal spread"
    spec:
      pedestal_sigma:
        display: pedestal
        description: "cell-to-cell pedestal spread"
        unit: mV
        maximum:
          value: 1
    tool:
      ngspice:
        template: pedestal.sch
        format: ascii
        suffix: ".data"
        variables: [pedestal]
        spiceinit_path: cace/sg13g2/spiceinit
        collate: seed
        script: sigma.py
        script_variables: [pedestal_sigma]
    conditions:
      corner:
        enumerate: [tt_mismatch]
      seed:
        display: Seed
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]
    plot:
      pedestal_histogram:
        type: histogram
        xaxis: pedestal
    variables:
      pedestal:
        display: Pedestal
        unit: V
  transfer:
    display: Transfer
    description: "deviation from a best line over 0.3 V to VDD - 0.3 V"
    spec:
      deviation:
        display: transfer
        description: "deviation from a best line over 0.3 V to VDD - 0.3 V"
        unit: mV
        maximum:
          value: 2
    tool:
      ngspice:
        template: transfer.sch
        format: ascii
        suffix: ".data"
        variables: [level, held, deviation]
        spiceinit_path: cace/sg13g2/spiceinit
    conditions:
      corner:
        enumerate: [tt, ss_hot, ff_hot, sf_hot, fs_hot]
    plot:
      transfer_curve:
        xaxis: level
        yaxis: held
    variables:
      level:
        display: "Written level"
        unit: V
      held:
        display: "Held minus written"
        unit: V
  transfer_cold:
    display: "Transfer cold"
    description: "deviation from a best line at ss process and supply, 27 C"
    spec:
      deviation:
        display: transfer_cold
        description: "deviation from a best line at ss process and supply, 27 C"
        unit: mV
        maximum:
          value: 2
    tool:
      ngspice:
        template: transfer_cold.sch
        format: ascii
        suffix: ".data"
        variables: [level, held, deviation]
        spiceinit_path: cace/sg13g2/spiceinit
    conditions:
      corner:
        enumerate: [ss_hot_temp_27]
  area:
    display: Area
    description: "layout area"
    spec:
      area:
        display: area
        unit: "µm²"
        maximum:
          value: 300
    tool: magic_area
  read:
    display: Read
    description: "worst abs difference of rbus and st 12.5 ns after ren rises, rbus precharged and loaded by the read amplifier's input"
    spec:
      error:
        display: read
        description: "worst abs difference of rbus and st 12.5 ns after ren rises, rbus precharged and loaded by the read amplifier's input"
        unit: mV
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: read.sch
        format: ascii
        suffix: ".data"
        variables: [error]
        spiceinit_path: cace/sg13g2/spiceinit
    conditions:
      corner:
        enumerate: [tt_temp_27, tt_temp_70, ss_hot_temp_27, ss_hot_temp_70, ff_hot_temp_27, ff_hot_temp_70, sf_hot_temp_27, sf_hot_temp_70, fs_hot_temp_27, fs_hot_temp_70]
    plot:
      read_error:
        xaxis: corner
        yaxis: error
    variables:
      error:
        display: "Read error"
        unit: V
