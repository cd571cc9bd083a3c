name: correlator
description: coherent pulse correlator
PDK: sky130A
paths:
  root: ..
  schematic: build/sky130
parameters:
  detect:
    spec: [aligned
