# CACE datasheet of the sky130 correlator, rendered by goorc benches from signoff/sky130.limits.toml
name: correlator
description: coherent pulse correlator of an impulse radar receiver, sky130 at 1.8 V
PDK: sky130A
cace_format: 5.2
paths:
  root: ..
  schematic: build/sky130
  layout: build/sky130
  netlist: build/cace/sky130/netlist
  templates: cace/sky130
  runs: build/cace/sky130/runs
  documentation: build/cace/sky130/documentation
  plots: build/cace/sky130/plots
pins:
  vdd:
    display: vdd
    description: supply
    type: power
    direction: inout
    Vmin: 1.62
    Vmax: 1.98
  vss:
    display: vss
    description: ground
    type: ground
    direction: inout
  rf_p:
    display: rf_p
    description: received echo, positive side
    type: signal
    direction: input
  rf_n:
    display: rf_n
    description: received echo, negative side
    type: signal
    direction: input
  lo_p:
    display: lo_p
    description: template pulse, positive side
    type: signal
    direction: input
  lo_n:
    display: lo_n
    description: template pulse, negative side
    type: signal
    direction: input
  rst:
    display: rst
    description: reset, high clears the outputs
    type: digital
    direction: input
  ibias:
    display: ibias
    description: reference current, into the block
    type: signal
    direction: input
  out_p:
    display: out_p
    description: integrated product, positive side
    type: signal
    direction: output
  out_n:
    display: out_n
    description: integrated product, negative side
    type: signal
    direction: output
default_conditions:
  corner:
    display: Corner
    description: process, supply and temperature of a corner of the limits file, from corners.lib
    enumerate:
    - tt
  models:
    display: Models
    description: nominal models, or the kit's mismatch models drawn from the seed
    enumerate:
    - nominal
  sample:
    display: Mismatch sample
    description: seed of the mismatch draw
    enumerate:
    - 1
  vcm_rf:
    display: Echo common mode
    description: common mode of the echo at rf_p and rf_n
    unit: V
    typical: '1'
  vcm_lo:
    display: Template common mode
    description: common mode of the template at lo_p and lo_n
    unit: V
    typical: '1.22'
  ibias:
    display: Reference current
    description: reference current into the ibias pin
    unit: A
    typical: 25u
parameters:
  detect:
    display: detect
    description: aligned 50 mVpp input, differential output at the sampling instant
    spec:
      aligned:
        unit: mV
        minimum:
          value: 200
    tool:
      ngspice:
        template: detect.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - aligned
        - null
        - null
        - null
        spiceinit_path: cace/sky130/spiceinit
    conditions:
      corner:
        enumerate:
        - tt
        - ss
        - ff
        - sf
        - fs
  offset:
    display: offset
    description: 50 mVpp input 2 ns early or late, differential output at the sampling instant
    spec:
      offset_early:
        unit: mV
        minimum:
          value: 200
      offset_late:
        unit: mV
        minimum:
          value: 200
    tool:
      ngspice:
        template: detect.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - null
        - offset_early
        - offset_late
        - null
        spiceinit_path: cace/sky130/spiceinit
    conditions:
      corner:
        enumerate:
        - tt
        - ss
        - ff
        - sf
        - fs
  reject_template:
    display: reject_template
    description: template alone, residue 100 ns after reset release
    spec:
      template:
        unit: mV
        maximum:
          value: 50
    tool:
      ngspice:
        template: reject.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - template
        - null
        spiceinit_path: cace/sky130/spiceinit
    conditions:
      corner:
        enumerate:
        - tt
        - ss
        - ff
        - sf
        - fs
  reject_input:
    display: reject_input
    description: input alone, residue 100 ns after reset release
    spec:
      input:
        unit: mV
        maximum:
          value: 50
    tool:
      ngspice:
        template: reject.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - null
        - input
        spiceinit_path: cace/sky130/spiceinit
    conditions:
      corner:
        enumerate:
        - tt
        - ss
        - ff
        - sf
        - fs
  reject_template_mc:
    display: reject_template_mc
    description: template alone under mismatch, residue after 100 ns
    spec:
      template:
        unit: mV
        maximum:
          value: 50
    tool:
      ngspice:
        template: reject.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - template
        - null
        spiceinit_path: cace/sky130/spiceinit
        collate: sample
    conditions:
      corner:
        enumerate:
        - tt
      models:
        enumerate:
        - mismatch
      sample:
        enumerate:
        - 1
        - 2
        - 3
        - 4
        - 5
        - 6
        - 7
        - 8
        - 9
        - 10
        - 11
        - 12
        - 13
        - 14
        - 15
        - 16
        - 17
        - 18
        - 19
        - 20
        - 21
        - 22
        - 23
        - 24
        - 25
        - 26
        - 27
        - 28
        - 29
        - 30
  reject_input_mc:
    display: reject_input_mc
    description: input alone under mismatch, residue after 100 ns
    spec:
      input:
        unit: mV
        maximum:
          value: 50
    tool:
      ngspice:
        template: reject.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - null
        - input
        spiceinit_path: cace/sky130/spiceinit
        collate: sample
    conditions:
      corner:
        enumerate:
        - tt
      models:
        enumerate:
        - mismatch
      sample:
        enumerate:
        - 1
        - 2
        - 3
        - 4
        - 5
        - 6
        - 7
        - 8
        - 9
        - 10
        - 11
        - 12
        - 13
        - 14
        - 15
        - 16
        - 17
        - 18
        - 19
        - 20
        - 21
        - 22
        - 23
        - 24
        - 25
        - 26
        - 27
        - 28
        - 29
        - 30
  reject_template_mc_extremes:
    display: reject_template_mc_extremes
    description: template alone under mismatch at ss and ff, residue after 100 ns
    spec:
      template:
        unit: mV
        maximum:
          value: 50
    tool:
      ngspice:
        template: reject.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - template
        - null
        spiceinit_path: cace/sky130/spiceinit
        collate: sample
    conditions:
      corner:
        enumerate:
        - ss
        - ff
      models:
        enumerate:
        - mismatch
      sample:
        enumerate:
        - 1
        - 2
        - 3
        - 4
        - 5
        - 6
        - 7
        - 8
        - 9
        - 10
        - 11
        - 12
        - 13
        - 14
        - 15
        - 16
        - 17
        - 18
        - 19
        - 20
  reject_input_mc_extremes:
    display: reject_input_mc_extremes
    description: input alone under mismatch at ss and ff, residue after 100 ns
    spec:
      input:
        unit: mV
        maximum:
          value: 50
    tool:
      ngspice:
        template: reject.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - null
        - input
        spiceinit_path: cace/sky130/spiceinit
        collate: sample
    conditions:
      corner:
        enumerate:
        - ss
        - ff
      models:
        enumerate:
        - mismatch
      sample:
        enumerate:
        - 1
        - 2
        - 3
        - 4
        - 5
        - 6
        - 7
        - 8
        - 9
        - 10
        - 11
        - 12
        - 13
        - 14
        - 15
        - 16
        - 17
        - 18
        - 19
        - 20
  reset:
    display: reset
    description: residue 20 ns after the reset edge, from a strong detection
    spec:
      after:
        unit: mV
        maximum:
          value: 20
      edge:
        unit: mV
        minimum:
          value: 400
    tool:
      ngspice:
        template: reset.sch
        format: ascii
        suffix: .data
        variables:
        - edge
        - after
        spiceinit_path: cace/sky130/spiceinit
    conditions:
      corner:
        enumerate:
        - tt
        - ss
        - ff
        - sf
        - fs
  current:
    display: current
    description: supply current while on, bias reference included
    spec:
      idd:
        unit: uA
        maximum:
          value: 900
    tool:
      ngspice:
        template: detect.sch
        format: ascii
        suffix: .data
        variables:
        - idd
        - null
        - null
        - null
        - null
        spiceinit_path: cace/sky130/spiceinit
    conditions:
      corner:
        enumerate:
        - tt
        - ss
        - ff
        - sf
        - fs
  area:
    display: area
    description: core bounding box
    spec:
      area:
        unit: µm²
        maximum:
          value: 5000
    tool: magic_area
  detect_20mv:
    display: detect_20mv
    description: aligned 20 mVpp input, differential output at the sampling instant
    spec:
      aligned20:
        unit: mV
        minimum:
          value: 200
          fail: false
    tool:
      ngspice:
        template: detect.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - null
        - null
        - null
        - aligned20
        spiceinit_path: cace/sky130/spiceinit
    conditions:
      corner:
        enumerate:
        - tt
        - ss
        - ff
        - sf
        - fs
  reject_template_sample:
    display: reject_template_sample
    description: template alone, residue at the sampling instant
    spec:
      template_sample:
        unit: mV
        maximum:
          value: 50
          fail: false
    tool:
      ngspice:
        template: reject.sch
        format: ascii
        suffix: .data
        variables:
        - template_sample
        - null
        - null
        spiceinit_path: cace/sky130/spiceinit
    conditions:
      corner:
        enumerate:
        - tt
        - ss
        - ff
        - sf
        - fs
  comparator_offset:
    display: comparator_offset
    description: dynamic latched comparator input offset
    spec:
      offset_mv:
        unit: mV
        maximum:
          value: 30
          fail: false
    tool:
      ngspice:
        template: comparator.sch
        format: ascii
        suffix: .data
        variables:
        - offset_mv
    conditions:
      corner:
        enumerate:
        - tt
        - ss
        - ff
        - sf
        - fs
  sensor_resolution:
    display: sensor_resolution
    description: process sensor corner resolution, NMOS-to-PMOS speed ratio per code step
    spec:
      resolution_pct:
        unit: '%'
        typical:
          value: any
    tool:
      ngspice:
        template: sensor.sch
        format: ascii
        suffix: .data
        variables:
        - resolution_pct
    conditions:
      corner:
        enumerate:
        - tt
        - ss
        - ff
        - sf
        - fs
