kit = "nokit"

[bias]
tail_current_ua = 400
reference_current_ua = 50
vcm_rf = 0.9
vcm_lo = 1.3

[group.input]
w = 2.5
l = 0.15
nf = 8

[group.quad]
w = 2.5
l = 0.15
nf = 4

[group.load_diode]
w = 2.0
l = 0.3
nf = 4

[group.load_cross]
w = 2.0
l = 0.3
nf = 5

[group.reset]
w = 1.0
l = 0.15
nf = 2

[group.bias_diode]
w = 2.0
l = 0.5
nf = 2

[group.tail]
w = 2.0
l = 0.5
nf = 16
