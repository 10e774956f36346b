# CACE datasheet of gm_tcam_cell

name: gm_tcam_cell
description: NOR TCAM cell, two 6T latches on one word line and two compare stacks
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
  runs: build/cace/runs/gm_tcam_cell

pins:
  WL:
    description: Write word line of both latches
    type: signal
    direction: input
  BLX:
    description: Bit line of latch X (D1)
    type: signal
    direction: inout
  BLBX:
    description: Complementary bit line of latch X
    type: signal
    direction: inout
  BLY:
    description: Bit line of latch Y (D0)
    type: signal
    direction: inout
  BLBY:
    description: Complementary bit line of latch Y
    type: signal
    direction: inout
  SL:
    description: Search line
    type: signal
    direction: input
  SLB:
    description: Complementary search line
    type: signal
    direction: input
  ML:
    description: Match line
    type: signal
    direction: inout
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
  hold_snm:
    display: Hold static noise margin (mV)
    description: Smallest lobe of the hold butterflies of both latches
    spec:
      hold_snm_mv:
        display: Hold SNM (mV)
        minimum:
          value: 300
    tool:
      ngspice:
        template: tb_snm.sch
        format: ascii
        suffix: .data
        variables:
          - hold_x_lobe_q_high_mv
          - hold_x_lobe_q_low_mv
          - hold_x_snm_mv
          - hold_y_lobe_q_high_mv
          - hold_y_lobe_q_low_mv
          - hold_y_snm_mv
          - hold_snm_mv
        jobs: 1
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [1.62, 1.8, 1.98]

  write_margin:
    display: Write margin (mV)
    description: Lowest of the four write trip points, two latches written through either bit line
    spec:
      write_margin_mv:
        display: Write margin (mV)
        minimum:
          value: 150
    tool:
      ngspice:
        template: tb_write.sch
        format: ascii
        suffix: .data
        variables:
          - write_x_bl_trip_mv
          - write_x_blb_trip_mv
          - write_y_bl_trip_mv
          - write_y_blb_trip_mv
          - write_margin_mv
        jobs: 1
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [1.62, 1.8, 1.98]
