# the locked benches/stimulus.spice, in SI units, held to that file by tests/test_window.py
CARRIER_HZ = 4e9
HALFWIDTH_S = 2e-9
TEMPLATE_VPP = 0.8
INPUT_VPP = 0.05
TEMPLATE_CENTER_S = 15e-9
SHIFT_S = 2e-9
SAMPLE_S = 25e-9
RELEASE_S = 5e-9
REJECT_S = 105e-9
LOAD_CAPACITANCE = 5e-15

TEMPLATE_PEAK_V = TEMPLATE_VPP / 2
