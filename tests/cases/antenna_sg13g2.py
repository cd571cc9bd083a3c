import os

import pya

ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("correlator")


def draw(layer, left, bottom, right, top_edge):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(left, bottom, right, top_edge))


# minimum nmos gate, left out with GATE=0
if os.environ.get("GATE", "1") != "0":
    draw(ACTIV, 0.0, 0.0, 1.0, 0.15)
    draw(GATPOLY, 0.435, -0.18, 0.565, 0.5)

# poly pad and contact
draw(GATPOLY, 0.35, 0.5, 0.65, 0.8)
draw(CONT, 0.42, 0.57, 0.58, 0.73)

# metal 1 wire without a diode
draw(METAL1, 0.42, 0.57, 0.42 + float(os.environ["WIRE"]), 0.73)

layout.write(os.environ["GDS"])
