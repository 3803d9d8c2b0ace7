import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("rx_term")

layers = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
pin_text = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
# vias at the spacing of arrays larger than three by three
cut_rules = {"Cont": (0.16, 0.18), "Via1": (0.19, 0.29), "Via2": (0.19, 0.29), "Via3": (0.19, 0.29),
             "Via4": (0.19, 0.29), "TopVia1": (0.42, 0.42)}
grid = 0.005

# switch rows, two mirrored halves of ng=11 each
finger = 10.0
comb = 1.0
pitch = 0.63
half = 7.58
row_n = 51.0
rows_p = (72.0, 83.5)
edge = 20.6


def snap(value):
    return round(value / grid) * grid


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layers[layer])).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def cuts(layer, x1, y1, x2, y2):
    size, space = cut_rules[layer]
    step = size + space
    columns = max(1, int((x2 - x1 + space) / step + 1e-6))
    rows = max(1, int((y2 - y1 + space) / step + 1e-6))
    x0 = snap((x1 + x2 - columns * step + space) / 2)
    y0 = snap((y1 + y2 - rows * step + space) / 2)
    for i in range(columns):
        for j in range(rows):
            box(layer, x0 + i * step, y0 + j * step, x0 + i * step + size, y0 + j * step + size)


def stack(lowest, highest, x1, y1, x2, y2):
    order = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
    for name in order[order.index(lowest):order.index(highest) + 1]:
        if name.startswith("Via"):
            cuts(name, x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
        else:
            box(name, x1, y1, x2, y2)


def device(name, params, x, y, mirror=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    orientation = pya.DTrans.M90 if mirror else pya.DTrans.R0
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(orientation, pya.DVector(x, y))))


def label(text, layer, x, y):
    top.shapes(layout.layer(*pin_text[layer])).insert(pya.DText(text, x, y))


# centre-tap capacitor, top plate on ctap
device("cmim", {"w": "40u", "l": "40u"}, -20.0, 0.0)
box("Metal5", -edge, -3.0, edge, -0.6)
box("TopMetal1", -2.0, 39.0, 2.0, 44.0)
box("Metal5", -2.0, 41.3, 2.0, 44.0)
cuts("TopVia1", -1.58, 41.4, 1.58, 43.58)
stack("Metal2", "Metal4", -2.0, 41.3, 2.0, 44.0)
cuts("Via4", -1.94, 41.36, 1.94, 43.94)

# vss rail under the capacitor
device("ptap1", {"w": "40u", "l": "1u"}, -20.0, -2.8)
stack("Metal1", "Metal5", -edge, -3.0, edge, -1.6)
label("vss", "Metal2", 0.0, -2.3)

# termination arms, bottom heads on the ctap bus, top heads on the pad side
for x, net in ((-13.0, "inp"), (3.0, "inn")):
    device("rppd", {"w": "10u", "l": "1.65u"}, x, 45.0)
    box("Metal1", x + 0.02, 44.07, x + 9.98, 44.87)
    cuts("Via1", x + 0.1, 44.07, x + 9.9, 44.87)
    box("Metal1", x + 0.02, 46.78, x + 9.98, 47.58)
    cuts("Via1", x + 0.1, 46.78, x + 9.9, 47.58)
    box("Metal2", x, 46.73, x + 10.0, 48.6)
    cuts("Via2", x + 0.1, 46.8, x + 9.9, 48.5)
    box("Metal3", x, 46.73, x + 10.0, 48.6)
    label(net, "Metal3", x + 5.0, 47.7)
box("Metal2", -13.0, 41.3, 13.0, 44.87)

# pad-side trunks to the switch buses
box("Metal3", -13.0, 48.6, -9.0, rows_p[1] + finger)
box("Metal3", 9.0, 48.6, 13.0, rows_p[1] + finger)


def switch_row(kind, y, gate_below):
    params = {"w": "110u", "l": "0.25u", "ng": "11"}
    device(kind, params, -half, y)
    device(kind, params, half, y, mirror=True)
    # inp leaves its stripes at the top and inn at the bottom, on combs, because full-height straps
    # tripled the capacitance between them. The right half takes inn on its outer stripe, so that
    # each net has one outer edge.
    for side in (-1, 1):
        for j in range(12):
            xc = side * (half - 0.15 - pitch * j)
            end = y + finger - comb if (j % 2 == 0) == (side < 0) else y
            box("Metal1", xc - 0.13, end, xc + 0.13, end + comb)
            cuts("Via1", xc - 0.13, end, xc + 0.13, end + comb)
    for x1, x2, end in ((-13.0, half + 0.02, y + finger - comb), (-half - 0.02, 13.0, y)):
        box("Metal2", x1, end, x2, end + comb)
        cuts("Via2", x1 + 0.1, end + 0.05, x2 - 0.1, end + comb - 0.05)
        box("Metal3", x1, end, x2, end + comb)

    # gate strap, poly bar with a contact over every gate
    bar = y - 0.64 if gate_below else y + finger + 0.18
    box("GatPoly", -half + 0.31, bar, half - 0.31, bar + 0.46)
    for side in (-1, 1):
        for k in range(11):
            xc = side * (half - 0.465 - pitch * k)
            box("Cont", xc - 0.08, bar + 0.15, xc + 0.08, bar + 0.31)
    box("Metal1", -half + 0.28, bar + 0.1, half - 0.28, bar + 0.36)
    return bar + 0.1


# short switch, nmos between two ptap rows
gate_n_bar = switch_row("nmos", row_n, gate_below=False)
for x1, x2, y in ((-7.6, 7.6, 49.4), (-7.6, -0.35, 62.2), (0.35, 7.6, 62.2)):
    device("ptap1", {"w": f"{x2 - x1:.2f}u", "l": "1u"}, x1, y)
    box("Metal1", x1, y, x2, y + 1.0)
    cuts("Via1", x1 + 0.1, y + 0.1, x2 - 0.1, y + 0.9)
for y in (49.4, 62.2):
    box("Metal2", -edge, y, edge, y + 1.0)
box("Metal2", -edge, -3.0, -edge + 1.0, 63.2)
box("Metal2", edge - 1.0, -3.0, edge, 63.2)

# short switch, pmos rows in one nwell
gate_p_bars = [switch_row("pmos", y, gate_below=True) for y in rows_p]
box("Metal1", -8.5, gate_p_bars[0], -half + 0.28, gate_p_bars[0] + 0.26)
box("Metal1", -8.5, gate_p_bars[1], -half + 0.28, gate_p_bars[1] + 0.26)
box("Metal1", -8.5, gate_p_bars[0], -8.2, gate_p_bars[1] + 0.26)
box("NWell", -8.9, 66.6, 8.9, 95.6)
for y in (70.2, 94.2):
    device("ntap1", {"w": "15.20u", "l": "1u"}, -7.6, y)
    box("Metal1", -7.6, y, 7.6, y + 1.0)

# gate_p crosses the lower ntap row on metal2. ntap1 draws nBuLay, which may not be split this close.
for x1, x2, y in ((-edge, -2.9, 70.2), (-1.8, edge, 70.2), (-edge, edge, 94.2)):
    box("Metal2", x1, y, x2, y + 1.0)
    cuts("Via1", max(x1, -7.5), y + 0.1, min(x2, 7.5), y + 0.9)
box("Metal2", -edge, 70.2, -edge + 1.0, 95.2)
box("Metal2", edge - 1.0, 70.2, edge, 95.2)
label("vdd", "Metal2", 0.0, 94.7)

# switch drive
device("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}, -3.0, 63.8)
device("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}, -3.0, 67.4)
device("nmos", {"w": "4u", "l": "0.13u", "ng": "2"}, -0.66, 63.8)
device("pmos", {"w": "8u", "l": "0.13u", "ng": "4"}, -0.66, 67.4)

# sources to the taps
for x in (-2.93, -0.59, 0.43):
    box("Metal1", x, 63.2, x + 0.16, 63.8)
box("Metal1", -2.93, 69.4, -2.77, 70.2)
for x in (-0.59, 0.43, 1.45):
    box("Metal1", x, 69.4, x + 0.16, 70.2)

# first inverter, input contact left of the gate
box("GatPoly", -2.66, 64.98, -2.53, 67.22)
box("GatPoly", -3.42, 65.9, -2.53, 66.2)
box("Cont", -3.35, 65.97, -3.19, 66.13)
box("Metal1", -4.3, 65.92, -3.14, 66.18)
cuts("Via1", -4.25, 65.92, -3.95, 66.18)
box("Metal2", -edge, 65.88, -3.9, 66.22)
label("cal_short", "Metal2", -edge + 0.3, 66.05)

# gate_p up to both pmos straps and over to the second inverter
box("Metal1", -2.42, 64.8, -2.26, 69.4)
box("Metal1", -2.47, 69.4, -2.21, 69.75)
cuts("Via1", -2.47, 69.45, -2.21, 69.7)
box("Metal2", -2.47, 69.4, -2.21, gate_p_bars[0] + 0.28)
cuts("Via1", -2.47, gate_p_bars[0], -2.21, gate_p_bars[0] + 0.26)
box("Metal1", -2.42, 66.42, -0.77, 66.68)

# second inverter, gates joined by a poly bar under the drains
for x in (-0.32, 0.19):
    box("GatPoly", x, 65.98, x + 0.13, 66.4)
for x in (-0.32, 0.19, 0.70, 1.21):
    box("GatPoly", x, 66.7, x + 0.13, 67.22)
box("GatPoly", -1.05, 66.4, 1.34, 66.7)
box("Cont", -0.98, 66.47, -0.82, 66.63)
box("Metal1", -1.03, 66.42, -0.77, 66.68)

# gate_n from both drains down to the nmos strap
box("Metal1", -0.08, gate_n_bar, 0.08, 67.4)
box("Metal1", 0.94, 66.9, 1.10, 67.4)
box("Metal1", -0.08, 66.9, 1.10, 67.16)

layout.write(output)
