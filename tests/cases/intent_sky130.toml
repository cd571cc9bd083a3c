kit = "sky130"

[bias]
tail_current_ua = 400
reference_current_ua = 50
vcm_rf = 1.05
vcm_lo = 1.25

[group.bias_diode]
gm_id = 14
l = 0.5
nf = 1

[group.input]
gm_id = 15
l = 0.15
nf = 8

[group.quad]
gm_id = 15
l = 0.25
nf = 4

[group.load_diode]
gm_id = 12
l = 0.35
nf = 4

[group.load_cross]
k = 1.05
nf = 4

[group.reset]
on_conductance_us = 400
l = 0.15
nf = 1
