PORTS = ("vdd", "vss", "rf_p", "rf_n", "lo_p", "lo_n", "rst", "ibias", "out_p", "out_n")

GROUPS = {
    "input": "nmos",
    "quad": "nmos",
    "load_diode": "pmos",
    "load_cross": "pmos",
    "reset": "nmos",
    "bias_diode": "nmos",
    "tail": "nmos",
}

# name, group, drain, gate, source, body
DEVICES = (
    ("MB", "bias_diode", "ibias", "ibias", "vss", "vss"),
    ("MT", "tail", "tail", "ibias", "vss", "vss"),
    ("MIP", "input", "xp", "rf_p", "tail", "vss"),
    ("MIN", "input", "xn", "rf_n", "tail", "vss"),
    ("MQ1", "quad", "out_n", "lo_p", "xp", "vss"),
    ("MQ2", "quad", "out_p", "lo_n", "xp", "vss"),
    ("MQ3", "quad", "out_p", "lo_p", "xn", "vss"),
    ("MQ4", "quad", "out_n", "lo_n", "xn", "vss"),
    ("MLDP", "load_diode", "out_p", "out_p", "vdd", "vdd"),
    ("MLDN", "load_diode", "out_n", "out_n", "vdd", "vdd"),
    ("MLXP", "load_cross", "out_p", "out_n", "vdd", "vdd"),
    ("MLXN", "load_cross", "out_n", "out_p", "vdd", "vdd"),
    ("MR", "reset", "out_p", "rst", "out_n", "vss"),
)
