kit = "sg13g2"

[bias]
tail_current_ua = 760
reference_current_ua = 25
vcm_rf = 0.75
vcm_lo = 0.9

[group.bias_diode]
gm_id = 16
l = 0.5
nf = 2

[group.input]
gm_id = 16
l = 0.13
nf = 10

[group.quad]
gm_id = 14
l = 0.18
nf = 4

[group.load_diode]
gm_id = 14
l = 0.5
nf = 18

# k is the cross pair's gm over the diode pair's at the balanced point, both at the diode's length
[group.load_cross]
k = 1.137
nf = 18

[group.reset]
on_conductance_us = 600
l = 0.13
nf = 2
