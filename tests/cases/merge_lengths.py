# Generates build/tests/cases/merge_lengths.gds and merge_same.gds for tests/merge.test; tests/conftest.py
# and make's build/tests/cases/drawn run it with klayout -zz -r tests/cases/merge_lengths.py.
# Two NMOS in parallel (drains, gates and sources joined) on the kit's GDS layers, with a p+ tap for VSS.
# In merge_lengths.gds the second has L 0.26 um against 0.13 um, in merge_same.gds both have 0.13 um.
import os

import pya

folder = globals().get("cases", "build/tests/cases")
os.makedirs(folder, exist_ok=True)

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL1_PIN = (8, 2)
PSD = (14, 0)

options = pya.SaveLayoutOptions()
options.write_context_info = False
options.gds2_write_timestamps = False


def draw(name, second_length):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))

    def label(layer, text, x, y):
        cell.shapes(layout.layer(*layer)).insert(pya.DText(text, x, y))

    for y, length in ((0.0, 0.13), (4.0, second_length)):
        # source contact, gate, drain contact along x; the device is 1.2 um wide along y
        gate_left = 0.46
        gate_right = gate_left + length
        drain_left = gate_right + 0.14
        box(ACTIV, 0.0, y, drain_left + 0.3, y + 1.2)
        box(GATPOLY, gate_left, y - 0.18, gate_right, y + 1.38)
        box(CONT, 0.14, y + 0.52, 0.30, y + 0.68)
        box(CONT, drain_left, y + 0.52, drain_left + 0.16, y + 0.68)
    # gates joined in poly between the two devices, sources and drains each in one Metal1 strip
    box(GATPOLY, 0.46, 1.38, 0.46 + max(0.13, second_length), 3.82)
    box(METAL1, 0.09, 0.47, 0.35, 4.73)
    # the gate's contact, left of the source strip
    box(GATPOLY, -0.95, 2.3, 0.46, 2.7)
    box(CONT, -0.78, 2.42, -0.62, 2.58)
    box(METAL1, -0.83, 2.37, -0.57, 2.63)
    far = 0.46 + max(0.13, second_length) + 0.14 + 0.21
    box(METAL1, 0.68, 0.47, far, 4.73)
    # substrate tap
    box(ACTIV, -2.0, 0.0, -1.5, 1.2)
    box(PSD, -2.1, -0.1, -1.4, 1.3)
    box(CONT, -1.83, 0.52, -1.67, 0.68)
    box(METAL1, -1.88, 0.47, -1.62, 0.73)
    # a text on the pin shape of its layer makes a port
    for layer, pin, text, x, y in ((METAL1_TEXT, METAL1_PIN, "S", 0.22, 2.5),
                                   (METAL1_TEXT, METAL1_PIN, "D", far - 0.1, 2.5),
                                   (METAL1_TEXT, METAL1_PIN, "G", -0.7, 2.5),
                                   (METAL1_TEXT, METAL1_PIN, "VSS", -1.75, 0.6)):
        box(pin, x - 0.05, y - 0.05, x + 0.05, y + 0.05)
        label(layer, text, x, y)
    layout.write(os.path.join(folder, f"{name}.gds"), options)


draw("merge_lengths", 0.26)
draw("merge_same", 0.13)
