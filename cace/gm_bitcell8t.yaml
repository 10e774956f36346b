# CACE datasheet of gm_bitcell8t

name: gm_bitcell8t
description: Decoupled-read 8T cell, a 6T latch with the RA/RD read stack
PDK: sky130A
cace_format: 5.2

authorship: {}

# The cell has no .sch, so CACE accepts the netlist in build/spice as a verilog
# netlist. DUT_path always points into netlist/schematic, which
# cace/derive_templates.py links to build/spice.
paths:
  root: ..
  schematic: build/xschem
  verilog: build/spice
  netlist: build/cace/netlist
  templates: build/cace/templates
  runs: build/cace/runs/gm_bitcell8t

pins:
  WL:
    description: Write word line
    type: signal
    direction: input
  BL:
    description: Write bit line
    type: signal
    direction: inout
  BLB:
    description: Complementary write bit line
    type: signal
    direction: inout
  RWL:
    description: Read word line
    type: signal
    direction: input
  RBL:
    description: Read bit line
    type: signal
    direction: output
  VDD:
    description: Supply
    type: power
    direction: inout
    Vmin: 1.62
    Vmax: 1.98
  VSS:
    description: Ground
    type: ground
    direction: inout

default_conditions:
  corner:
    display: Corner
    enumerate: [tt]
  temperature:
    display: Temperature
    unit: °C
    typical: 27
  vdd:
    display: Supply
    unit: V
    typical: 1.8

# Give the spec entries no unit. CACE scales a limit by its unit (300 mV
# becomes 0.3) but reads the values as the measure prints them, in mV and
# percent, so every point would pass.
parameters:
  read_snm:
    display: Read static noise margin
    description: 8T read butterfly against hold, with the 6T read butterfly beside it
    spec:
      read8_change_pct:
        display: 8T read SNM change from hold (%)
        minimum:
          value: -1
        maximum:
          value: 1
      read6_snm_mv:
        display: 6T read SNM (mV)
        minimum:
          value: any
    tool:
      ngspice:
        template: tb_read_snm.sch
        format: ascii
        suffix: .data
        variables:
          - hold_lobe_q_high_mv
          - hold_lobe_q_low_mv
          - hold_snm_mv
          - read8_lobe_q_high_mv
          - read8_lobe_q_low_mv
          - read8_snm_mv
          - read6_lobe_q_high_mv
          - read6_lobe_q_low_mv
          - read6_snm_mv
          - read8_change_pct
          - read6_change_pct
        jobs: 1
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [1.62, 1.8, 1.98]
