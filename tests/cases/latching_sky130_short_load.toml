kit = "sky130"

[bias]
tail_current_ua = 800
reference_current_ua = 25
vcm_rf = 1.0
vcm_lo = 1.2

[group.bias_diode]
gm_id = 16
l = 0.5
nf = 1

[group.input]
gm_id = 16
l = 0.15
nf = 10

[group.quad]
gm_id = 16
l = 0.25
nf = 4

[group.load_diode]
gm_id = 12
l = 0.2
nf = 18

# k is the cross pair's gm over the diode pair's at the balanced point, both at the diode's length
[group.load_cross]
k = 1.125
nf = 18

# one finger, because the kit scales its corner threshold shift by the total width while the tables
# hold one finger, and two narrow fingers read 13% off the table at fs
[group.reset]
on_conductance_us = 700
l = 0.15
nf = 1
