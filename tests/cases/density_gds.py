# Small layout for the current-density tests

import argparse

import klayout.db as db

parser = argparse.ArgumentParser()
parser.add_argument("out")
parser.add_argument("--strap", type=float, default=1.0)
parser.add_argument("--cuts", type=int, default=4)
parser.add_argument("--drop", default="")
parser.add_argument("--foot", type=float, default=0.0)
args = parser.parse_args()

layout = db.Layout()
layout.dbu = 0.001
layers = {name: layout.layer(number, datatype) for name, number, datatype in [
    ("Metal1", 8, 0), ("Metal1.pin", 8, 2), ("Metal1.text", 8, 25), ("Via1", 19, 0),
    ("Metal2", 10, 0), ("Metal2.pin", 10, 2), ("Metal2.text", 10, 25), ("Cont", 6, 0),
    ("PolyRes", 128, 0)]}


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(layers[layer]).insert(db.DBox(x0, y0, x1, y1))


def cuts(cell, x0, y0, count):
    # a row of 0.19 um Via1 cuts at a 0.41 um pitch
    for k in range(count):
        rect(cell, "Via1", x0 + 0.41 * k, y0, x0 + 0.41 * k + 0.19, y0 + 0.19)


def label(cell, layer, name, x, y):
    if name != args.drop:
        cell.shapes(layers[layer + ".text"]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


# transistor: collector above, base below, emitter in the centre
npn = layout.create_cell("npn13G2")
for layer, box in (("Metal1", (-1, 1.0, 1, 1.5)), ("Metal1", (-1, -1.5, 1, -1.0)),
                   ("Metal2", (-1, -0.5, 1, 0.5))):
    rect(npn, layer, *box)
    rect(npn, layer + ".pin", *box)

# resistor of 7 ohm/sq, 2 um wide and 4 um long, heads at both ends
resistor = layout.create_cell("rsil_test")
rect(resistor, "PolyRes", -1, -2, 1, 2)
for y in (2.0, -2.5):
    rect(resistor, "Metal1", -1, y, 1, y + 0.5)
    rect(resistor, "Metal2", -1, y, 1, y + 0.5)
    cuts(resistor, -0.9, y + 0.15, 4)
    for k in range(4):
        rect(resistor, "Cont", -0.9 + 0.45 * k, y + 0.17, -0.74 + 0.45 * k, y + 0.33)

top = layout.create_cell("density_case")
for x in (0, 40, 80):
    top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(db.DVector(x, 0))))
for x in (0, 40, 80):
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(db.DVector(x, -30))))

# COL: pin, strap of the given width, cut cluster, cascode collector
half = args.strap / 2
rect(top, "Metal1", -1, 1.0, 1, 3.0)
cuts(top, -0.8, 2.2, args.cuts)
rect(top, "Metal2", -1, 1.8, 1, 3.0)
rect(top, "Metal2", -half, 3.0, half, 23.0)
rect(top, "Metal2", -2, 23.0, 2, 25.0)
label(top, "Metal2", "COL", 0, 24)

# E: cascode emitter and both branch collectors on one Metal2 track
rect(top, "Metal2", 1, -0.5, 4.5, 0.5)
rect(top, "Metal2", 3.5, -0.5, 4.5, 31.0)
rect(top, "Metal2", 3.5, 30.0, 84.0, 31.0)
for x in (40, 80):
    rect(top, "Metal1", x - 0.5, 1.0, x + 0.5, 31.0)
    cuts(top, x - 0.5, 30.4, 2)
label(top, "Metal2", "E", 20, 30.5)

# VB: cascode base down to rt, rt to VCC
rect(top, "Metal1", -0.5, -28.0, 0.5, -1.0)
label(top, "Metal1", "VB", 0, -10)
rect(top, "Metal2", -0.5, -40.0, 0.5, -32.2)
rect(top, "Metal2", -2, -42.0, 2, -40.0)
label(top, "Metal2", "VCC", 0, -41)

# emitters down to their resistors, resistor feet to the ground bus
for x, name in ((40, "xbra_e1"), (80, "xbrb_eb")):
    rect(top, "Metal2", x - 0.5, -28.0, x + 0.5, -0.5)
    label(top, "Metal2", name, x, -10)
    rect(top, "Metal2", x - 0.5, -44.0, x + 0.5, -32.2)
rect(top, "Metal2", 35, -46.0, 85, -44.0)
label(top, "Metal2", "VSS", 60, -45)

# VB shunt unit and foot switch: the shunt's collector on VB, its emitter on
# the foot through a strap of the given width, the foot switch to VSS
if args.foot > 0:
    for x in (120, 160):
        top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(db.DVector(x, 0))))
    rect(top, "Metal1", 0.5, -20.5, 123, -19.5)
    rect(top, "Metal1", 122, -20.5, 123, 1.5)
    rect(top, "Metal1", 121, 1.0, 123, 1.5)
    half = args.foot / 2
    rect(top, "Metal2", 121, -half, 158.5, half)
    rect(top, "Metal2", 157.5, -half, 158.5, 2.5)
    rect(top, "Metal2", 157.5, 1.0, 161, 2.5)
    cuts(top, 159.1, 1.15, 4)
    rect(top, "Metal2", 159.5, -44.0, 160.5, -0.5)
    rect(top, "Metal2", 85, -46.0, 165, -44.0)

layout.write(args.out)
print("wrote %s" % args.out)
