import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("rx_instage")

# transistors of cir/rx_instage.sp: type, finger width, length, fingers in all (ng times m), drain gate source body
DEVICES = {
    "xmb": ("nmos", 5.0, 0.25, 1, "ib ib vss vss"),
    "xmpbn": ("nmos", 5.0, 0.25, 1, "pb ib vss vss"),
    "xmpb": ("pmos", 5.0, 0.25, 2, "pb pb vdd vdd"),
    "xmcbn": ("nmos", 5.0, 0.25, 1, "pcas ib vss vss"),
    "xmcb": ("pmos", 1.6, 0.25, 1, "pcas pcas vdd vdd"),
    "xmgbp": ("pmos", 5.0, 0.25, 2, "ncas pb vdd vdd"),
    "xmgb": ("nmos", 0.6, 0.5, 1, "ncas ncas vss vss"),
    "xmn1": ("nmos", 5.0, 0.25, 6, "fold_n inp sn1 sn1"),
    "xmn2": ("nmos", 5.0, 0.25, 6, "fold_p inn sn2 sn2"),
    "xmtn1": ("nmos", 5.0, 0.25, 8, "sn1 ib vss vss"),
    "xmtn2": ("nmos", 5.0, 0.25, 8, "sn2 ib vss vss"),
    "xmf1": ("pmos", 5.0, 0.25, 34, "fold_n pb vdd vdd"),
    "xmf2": ("pmos", 5.0, 0.25, 34, "fold_p pb vdd vdd"),
    "xmc1": ("pmos", 5.0, 0.13, 8, "outn pcas fold_n vdd"),
    "xmc2": ("pmos", 5.0, 0.13, 8, "outp pcas fold_p vdd"),
    "xmp1": ("pmos", 5.0, 0.13, 12, "sum_n inp sp1 sp1"),
    "xmp2": ("pmos", 5.0, 0.13, 12, "sum_p inn sp2 sp2"),
    "xmtp1": ("pmos", 5.0, 0.25, 14, "sp1 pb vdd vdd"),
    "xmtp2": ("pmos", 5.0, 0.25, 14, "sp2 pb vdd vdd"),
    "xmk1": ("nmos", 5.0, 0.25, 15, "sum_n ib vss vss"),
    "xmk2": ("nmos", 5.0, 0.25, 15, "sum_p ib vss vss"),
    "xmg1": ("nmos", 4.0, 0.13, 3, "outn ncas sum_n vss"),
    "xmg2": ("nmos", 4.0, 0.13, 3, "outp ncas sum_p vss"),
    "xms1": ("pmos", 5.0, 0.13, 12, "sum_n vsw sp1 sp1"),
    "xms2": ("pmos", 5.0, 0.13, 12, "sum_p vsw sp2 sp2"),
    "xmswb": ("pmos", 0.45, 0.25, 1, "vsw pb vdd vdd"),
    "xmswr": ("nmos", 5.0, 0.25, 1, "vsw vsw swt vss"),
    "xmswt": ("nmos", 5.0, 0.25, 1, "swt ib vss vss"),
    "xmx1": ("nmos", 4.0, 0.5, 1, "outp outn sx vss"),
    "xmx2": ("nmos", 4.0, 0.5, 1, "outn outp sx vss"),
    "xmxt": ("nmos", 5.0, 0.25, 1, "sx ib vss vss"),
    "xmm1": ("nmos", 3.0, 0.25, 3, "cmsp vctl vss vss"),
    "xmm2": ("nmos", 3.0, 0.25, 3, "cmsn vctl vss vss"),
    "xmmc1": ("nmos", 4.0, 0.13, 2, "outp ncas cmsp vss"),
    "xmmc2": ("nmos", 4.0, 0.13, 2, "outn ncas cmsn vss"),
    "xmq1": ("pmos", 4.0, 0.25, 1, "cq cq vdd vdd"),
    "xmq2": ("pmos", 4.0, 0.25, 1, "vctl cq vdd vdd"),
    "xmo1": ("nmos", 4.0, 0.25, 1, "cq cmx ct vss"),
    "xmo2": ("nmos", 4.0, 0.25, 1, "vctl vref ct vss"),
    "xmot": ("nmos", 5.0, 0.25, 2, "ct ib vss vss"),
}

# rppd of width 1 um: lengths of the drawn pieces in series, ends
RESISTORS = {
    "xrn": ([2.2], "sn1 sn2"),
    "xrp": ([1.2], "sp1 sp2"),
    "xrl1": ([2.75], "outp cmx"),
    "xrl2": ([2.75], "cmx outn"),
    "xrr1": ([21.25, 21.25], "vdd vref"),
    "xrr2": ([24.0, 24.0, 24.0], "vref vss"),
}
# cap_cmim xcc: side, top plate, bottom plate
CAPACITOR = (26.0, "vctl vss")

layers = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
pin_text = {"Metal3": (30, 25)}
cut_rules = {"Via1": (0.19, 0.29), "Via2": (0.19, 0.29), "Via3": (0.19, 0.29), "Via4": (0.19, 0.29),
             "TopVia1": (0.42, 0.42)}
grid = 0.005

# routing channel in the middle, one metal3 column a net; the p side sits left of the centre and the n side
# mirrored to the right, so that no two halves of a differential pair are neighbours
COLUMNS = ["vdd", "outp", "pcas", "sp1", "sn1", "pb", "fold_n", "sum_n", "inp", "cmsp", "ib", "vctl", "vref",
           "cmx", "cq", "ct", "sx", "cmsn", "inn", "sum_p", "fold_p", "vsw", "sn2", "sp2", "ncas", "outn", "vss"]
column_pitch = 0.46
channel = len(COLUMNS) * column_pitch
island_gap = 0.7
group_gap = {"isolbox": 0.8, "nwell": 2.2}
group_margin = {"isolbox": 0.75 + 1.05, "nwell": 0.9}

tracks = {}
reach = {}


def snap(value):
    return round(value / grid) * grid


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    top.shapes(layout.layer(*layers[layer])).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def label(text, layer, x, y):
    top.shapes(layout.layer(*pin_text[layer])).insert(pya.DText(text, snap(x), snap(y)))


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, pya.DVector(snap(x), snap(y)))))


def column_x(net):
    return -channel / 2 + column_pitch / 2 + COLUMNS.index(net) * column_pitch


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def contact(x, y):
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def cuts(layer, x1, y1, x2, y2):
    size, space = cut_rules[layer]
    step = size + space
    columns = max(1, int((x2 - x1 + space) / step + 1e-6))
    rows = max(1, int((y2 - y1 + space) / step + 1e-6))
    cx = (x1 + x2 - columns * step + space) / 2
    cy = (y1 + y2 - rows * step + space) / 2
    for i in range(columns):
        for j in range(rows):
            box(layer, cx + i * step, cy + j * step, cx + i * step + size, cy + j * step + size)


def stack(bottom, top_layer, x1, y1, x2, y2):
    order = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
    for name in order[order.index(bottom):order.index(top_layer) + 1]:
        if name.startswith("Via"):
            cuts(name, x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
        else:
            box(name, x1, y1, x2, y2)


def track(net, y, x):
    """a point on the metal2 track of net at height y; each track later runs from its first point to its last
    and on to its column"""
    tracks.setdefault((net, round(y, 3)), []).append(x)


def drop(net, y, bottom="Metal1"):
    """the column of net down to metal1 or metal2 at height y"""
    x = column_x(net)
    if bottom == "Metal1":
        box("Metal1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)
        via1(x, y)
    box("Metal2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    reach.setdefault(net, []).append(y)


# islands: one PCell each, its stripes and fingers listed from the channel outward
def island(stripes, devices, bars=None, dummy_side="bottom", heads=None, like=None):
    """fingers of one size in one PCell, which takes its size and body from the device table"""
    stripes = stripes.split()
    devices = devices.split()
    assert len(stripes) == len(devices) + 1
    kind, w, l, _, pins = DEVICES[like or devices[0]]
    body = stripes[0] if like else pins.split()[3]
    return {"kind": kind, "w": w, "l": l, "stripes": stripes, "devices": devices, "body": body,
            "bars": bars or {}, "dummy_side": dummy_side, "heads": heads or {}}


def dummy(like, rail, side="bottom"):
    return island(f"{rail} {rail}", "-", dummy_side=side, like=like)


def unit_island(rail, order, drains, bars=None):
    """fingers in pairs around their drains, sources on the rail"""
    stripes = [rail]
    devices = []
    for net in order.split():
        stripes += [net, rail]
        devices += [drains[net]] * 2
    return island(" ".join(stripes), " ".join(devices), bars=bars)


def group(kind, rail, islands):
    return {"group": kind, "rail": rail, "islands": islands}


def mirrored(entry):
    if "group" in entry:
        return dict(entry, islands=[mirrored(spec) for spec in entry["islands"][::-1]])
    return dict(entry, stripes=entry["stripes"][::-1], devices=entry["devices"][::-1])


def width(entry):
    if "group" in entry:
        inner = sum(width(spec) for spec in entry["islands"]) + island_gap * (len(entry["islands"]) - 1)
        return inner + 2 * group_margin[entry["group"]]
    return len(entry["devices"]) * (entry["l"] + 0.38) + 0.30


def islands_of(entries):
    for entry in entries:
        yield from entry["islands"] if "group" in entry else [entry]


def check_devices(islands):
    count = {}
    for spec in islands:
        for finger, name in enumerate(spec["devices"]):
            if name == "-":
                continue
            kind, finger_width, length, _, pins = DEVICES[name]
            drain, gate, source, body = pins.split()
            assert (kind, finger_width, length) == (spec["kind"], spec["w"], spec["l"]), name
            assert {spec["stripes"][finger], spec["stripes"][finger + 1]} == {drain, source}, name
            assert body == spec["body"], name
            count[name] = count.get(name, 0) + 1
    for name, device in DEVICES.items():
        assert count.get(name) == device[3], (name, count.get(name), device[3])


def draw_island(spec, x, band):
    y0 = band["y0"]
    ng = len(spec["devices"])
    w, l = spec["w"], spec["l"]
    place(spec["kind"], {"w": f"{w * ng:.3f}u", "l": f"{l}u", "ng": str(ng)}, x, y0)
    # the kit's PCell puts its 0.16 um stripes at 0.07 um plus l + 0.38 um a finger, and ends its poly
    # 0.18 um past the active area; bars stay 0.29 um clear of the poly ends of the other gate net
    pitch = l + 0.38
    stripe_x = [x + 0.15 + k * pitch for k in range(ng + 1)]
    gate_x = [x + 0.34 + l / 2 + k * pitch for k in range(ng)]
    top_bar = y0 + band["W"] + 0.62
    bottom_bar = y0 - 0.62
    gate_nets = [DEVICES[name][4].split()[1] if name != "-" else None for name in spec["devices"]]

    # gate bars
    for net in sorted(set(n for n in gate_nets if n)):
        side = spec["bars"].get(net, "top")
        fingers = [k for k, n in enumerate(gate_nets) if n == net]
        yb = top_bar if side == "top" else bottom_bar
        for k in fingers:
            if side == "top":
                box("GatPoly", gate_x[k] - l / 2, y0 + w + 0.18, gate_x[k] + l / 2, yb)
            else:
                box("GatPoly", gate_x[k] - l / 2, yb, gate_x[k] + l / 2, y0 - 0.18)
            contact(gate_x[k], yb)
        x1 = min(gate_x[k] for k in fingers)
        x2 = max(gate_x[k] for k in fingers)
        box("GatPoly", x1 - max(l / 2, 0.15), yb - 0.15, x2 + max(l / 2, 0.15), yb + 0.15)
        metal = [x1 - 0.13, x2 + 0.13]
        for k, stripe in enumerate(spec["stripes"]):
            if stripe == net and (k in fingers or k - 1 in fingers):
                metal += [stripe_x[k] - 0.08, stripe_x[k] + 0.08]
                box("Metal1", stripe_x[k] - 0.08, y0 + w if side == "top" else y0, stripe_x[k] + 0.08, yb)
        if max(metal) - min(metal) < 0.5:
            metal += [(x1 + x2) / 2 - 0.25, (x1 + x2) / 2 + 0.25]
        box("Metal1", min(metal), yb - 0.1, max(metal), yb + 0.1)
        band["bars"].append((net, side, min(metal), max(metal)))

        head = spec["heads"].get(net)
        if head == "jog":
            # a lone gate goes straight down to its own track, clear of the wide-pitch stripes
            k = fingers[0]
            ty = band["tracks"][net]
            box("Metal1", gate_x[k] - 0.08, ty - 0.145, gate_x[k] + 0.08, yb)
            box("Metal1", gate_x[k] - 0.13, ty - 0.145, gate_x[k] + 0.13, ty + 0.145)
            via1(gate_x[k], ty)
            track(net, ty, gate_x[k])
        elif head == "lane":
            level = band["lanes"][(side, net)]
            lane_y = yb + (0.8 * level if side == "top" else -0.8 * level)
            xc = (x1 + x2) / 2
            box("Metal1", xc - 0.13, yb - 0.145, xc + 0.13, yb + 0.145)
            via1(xc, yb)
            box("Metal2", xc - 0.1, min(yb, lane_y) - 0.145, xc + 0.1, max(yb, lane_y) + 0.145)
            track(net, lane_y, xc)

    # dummy gate tied to its rail
    if spec["devices"] == ["-"]:
        yb = top_bar if spec["dummy_side"] == "top" else bottom_bar
        if spec["dummy_side"] == "top":
            box("GatPoly", gate_x[0] - l / 2, y0 + w + 0.18, gate_x[0] + l / 2, yb + 0.15)
            box("Metal1", stripe_x[0] - 0.11, y0 + w, stripe_x[1] + 0.11, yb + 0.1)
        else:
            box("GatPoly", gate_x[0] - l / 2, yb - 0.15, gate_x[0] + l / 2, y0 - 0.18)
            box("Metal1", stripe_x[0] - 0.11, yb - 0.1, stripe_x[1] + 0.11, y0)
        box("GatPoly", gate_x[0] - 0.15, yb - 0.15, gate_x[0] + 0.15, yb + 0.15)
        contact(gate_x[0], yb)

    # stripes onto their tracks
    for k, net in enumerate(spec["stripes"]):
        if net not in band["tracks"]:
            continue
        ty = band["tracks"][net]
        sx = stripe_x[k]
        if ty + 0.145 > y0 + w:
            box("Metal1", sx - 0.08, y0 + w - 0.1, sx + 0.08, ty + 0.145)
        box("Metal1", sx - 0.11, ty - 0.145, sx + 0.11, ty + 0.145)
        via1(sx, ty)
        track(net, ty, sx)
    return stripe_x


def draw_group(entry, x, band):
    """islands in one isolbox or one n-well, tapped to their own body net"""
    y0, w = band["y0"], band["W"]
    kind, rail = entry["group"], entry["rail"]
    x1 = x + group_margin[kind]
    x2 = x + width(entry) - group_margin[kind]
    body = []
    edge = x1
    for spec in entry["islands"]:
        stripe_x = draw_island(spec, edge, band)
        body += [sx for sx, net in zip(stripe_x, spec["stripes"]) if net == rail]
        edge += width(spec) + island_gap
    if kind == "isolbox":
        place("isolbox", {"l": f"{x2 - x1 + 3.6:.3f}u", "w": f"{w + 5.45:.3f}u", "cont_ring": "O"}, x1 - 0.75, y0 - 2.15)
        place("ptap1", {"w": f"{x2 - x1 + 0.2:.3f}u", "l": "0.5u"}, x1 - 0.1, y0 - 1.5)
        for sx in body:
            box("Metal1", sx - 0.08, y0 - 1.25, sx + 0.08, y0)
        ring_y = band["tracks"]["vdd"]
        for ring_x in (x1 - 1.29, x2 + 1.29):
            via1(ring_x, ring_y)
            track("vdd", ring_y, ring_x)
    else:
        place("ntap1", {"w": f"{x2 - x1 - 0.6:.3f}u", "l": "1u"}, x1 + 0.3, y0 - 2.2)
        box("NWell", x, y0 - 2.5, x + width(entry), y0 + w + 0.45)
        # the tap reaches the body track beside an inner body stripe, below every other track
        inside = [sx for sx in body if x1 + 0.6 < sx < x2 - 0.6]
        sx = inside[0] if x < 0 else inside[-1]
        via1(sx, y0 - 1.7)
        box("Metal2", sx - 0.1, y0 - 1.85, sx + 0.1, band["tracks"][rail])


def resistor_in_channel(name, y):
    """a short rppd lying across the channel between the columns of its two ends, both heads on tracks at y"""
    (length,), ends = RESISTORS[name]
    left, right = sorted(ends.split(), key=column_x)
    middle = (column_x(left) + column_x(right)) / 2
    heads = (middle - length / 2 - 0.28, middle + length / 2 + 0.28)
    assert column_x(left) <= heads[0] and column_x(right) >= heads[1], name
    place("rppd", {"w": "1u", "l": f"{length}u", "b": "0"}, middle + length / 2, y - 0.5, rotation=1)
    for net, hx in zip((left, right), heads):
        via1(hx, y)
        track(net, y, hx)


def draw_band(band):
    """both halves of a band, the left one mirrored, then its common gate bars and its channel resistors"""
    band["bars"] = []
    band["tracks"] = {}
    for k, net in enumerate(band["nets"]):
        if net:
            band["tracks"][net] = band["y0"] + 0.4 + k * band.get("pitch", 0.42)
    extent = {}
    for half, sign in (("left", -1), ("right", 1)):
        edge = sign * (channel / 2 + 0.8)
        for entry in band[half]:
            gap = group_gap[entry["group"]] if "group" in entry else island_gap
            if sign < 0:
                entry = mirrored(entry)
                x = edge - width(entry)
                edge = x - gap
            else:
                x = edge
                edge = x + width(entry) + gap
            if "group" in entry:
                draw_group(entry, x, band)
            else:
                draw_island(entry, x, band)
        extent[half] = edge - sign * gap
    band["x1"], band["x2"] = extent["left"], extent["right"]

    for net, side in band.get("common", []):
        yb = band["y0"] + band["W"] + 0.62 if side == "top" else band["y0"] - 0.62
        spans = [(x1, x2) for bar_net, bar_side, x1, x2 in band["bars"] if (bar_net, bar_side) == (net, side)]
        box("Metal1", min(x1 for x1, _ in spans), yb - 0.1, max(x2 for _, x2 in spans), yb + 0.1)
        drop(net, yb)
    for name, slot in band.get("resistors", []):
        resistor_in_channel(name, band["y0"] + 0.4 + slot * band.get("pitch", 0.42))

    if "rail" in band:
        kind, rail = band["rail"]
        height = 0.5 if kind == "ptap1" else 1.0
        place(kind, {"w": f"{band['x2'] - band['x1'] + 1.0:.3f}u", "l": f"{height}u"},
              band["x1"] - 0.5, band["y0"] - 1.2 - height)
        drop(rail, band["y0"] - 1.2 - height / 2)


# bands from the bottom up
TAILS_N = {"sn1": "xmtn1", "sn2": "xmtn2", "sum_n": "xmk1", "sum_p": "xmk2"}
band_a = {
    "y0": 33.5, "W": 5.0, "rail": ("ptap1", "vss"), "common": [("ib", "top")],
    "nets": ["sn1", "pb", "sn2", "ct", "sum_n", "vss", "sum_p", "sx", "pcas", "vsw"],
    "left": [
        island("sum_p vss ib", "xmk2 xmb"),
        island("pb vss ct", "xmpbn xmot"),
        unit_island("vss", "sn1 sn2 sum_n sum_p sum_n sum_p sum_n sum_p sum_n sn2 sn1", TAILS_N),
        dummy("xmk1", "vss"),
    ],
    "right": [
        island("sum_n vss sx", "xmk1 xmxt"),
        island("pcas vss ct", "xmcbn xmot"),
        island("vss swt vsw", "xmswt xmswr", bars={"vsw": "bottom"}),
        unit_island("vss", "sn1 sn2 sum_p sum_n sum_p sum_n sum_p sum_n sum_p sn2 sn1", TAILS_N),
        dummy("xmk1", "vss"),
    ],
}

band_g = {
    "y0": 42.5, "W": 4.0, "rail": ("ptap1", "vss"),
    "nets": ["vss", "cmsp", "vctl", "cmsn", "outp", "sx", "outn", "cq", "ct"],
    "lanes": {("top", "vctl"): 0, ("top", "cmx"): 0, ("bottom", "vref"): 0},
    "left": [
        dummy("xmx1", "vss", "top"),
        island("outn sx outp", "xmx2 xmx1", heads={"outn": "jog", "outp": "jog"}),
        dummy("xmx1", "vss", "top"),
        island("cmsn vss cmsp vss cmsn vss cmsp", "xmm2 xmm1 xmm1 xmm2 xmm2 xmm1",
               heads={"vctl": "lane"}),
    ],
    "right": [
        island("cq ct vctl", "xmo1 xmo2", bars={"cmx": "top", "vref": "bottom"},
               heads={"cmx": "lane", "vref": "lane"}),
    ],
}

band_b = {
    "y0": 50.5, "W": 4.0, "rail": ("ptap1", "vss"), "common": [("ncas", "top")],
    "nets": ["outp", None, "sum_n", "cmsp", "vss", "cmsn", "sum_p", None, "outn"],
    "resistors": [("xrl1", 1), ("xrl2", 1)],
    "left": [
        island("outp sum_p outp", "xmg2 xmg2"),
        island("sum_n outn cmsn", "xmg1 xmmc2"),
        island("cmsp outp", "xmmc1"),
        island("ncas vss", "xmgb"),
        dummy("xmg1", "vss"),
    ],
    "right": [
        island("outn sum_n outn", "xmg1 xmg1"),
        island("sum_p outp cmsp", "xmg2 xmmc1"),
        island("cmsn outn", "xmmc2"),
        dummy("xmg1", "vss"),
    ],
}

band_c = {
    "y0": 80.0, "W": 5.0,
    "nets": ["sn1", None, "fold_n", "vdd", "fold_p", None, "sn2", None, None],
    "resistors": [("xrn", 8)],
    "lanes": {("top", "inn"): 0, ("top", "inp"): 1},
    "left": [
        group("isolbox", "sn2", [island("sn2 fold_p sn2 fold_p", "xmn2 xmn2 xmn2", heads={"inn": "lane"})]),
        group("isolbox", "sn1", [island("fold_n sn1 fold_n sn1", "xmn1 xmn1 xmn1", heads={"inp": "lane"}),
                                 dummy("xmn1", "sn1")]),
    ],
    "right": [
        group("isolbox", "sn2", [island("sn2 fold_p sn2 fold_p", "xmn2 xmn2 xmn2", heads={"inn": "lane"})]),
        group("isolbox", "sn1", [island("fold_n sn1 fold_n sn1", "xmn1 xmn1 xmn1", heads={"inp": "lane"}),
                                 dummy("xmn1", "sn1")]),
    ],
}


def pair_island(body, drain, pair, steer, gate):
    stripes = " ".join([body, drain] * 6 + [body])
    return island(stripes, f"{pair} {steer} " * 6, bars={"vsw": "bottom"}, heads={gate: "lane"})


band_d = {
    "y0": 69.0, "W": 5.0, "common": [("vsw", "bottom")],
    "nets": ["sp2", None, "sp1", None, "sum_n", None, "sum_p", None, None],
    "resistors": [("xrp", 8)],
    "lanes": {("top", "inn"): 0, ("top", "inp"): 1},
    "left": [
        group("nwell", "sp2", [pair_island("sp2", "sum_p", "xmp2", "xms2", "inn")]),
        group("nwell", "sp1", [pair_island("sp1", "sum_n", "xmp1", "xms1", "inp"), dummy("xmp1", "sp1", "top")]),
    ],
    "right": [
        group("nwell", "sp2", [pair_island("sp2", "sum_p", "xmp2", "xms2", "inn")]),
        group("nwell", "sp1", [pair_island("sp1", "sum_n", "xmp1", "xms1", "inp"), dummy("xmp1", "sp1", "top")]),
    ],
}

TAILS_P = {"sp1": "xmtp1", "sp2": "xmtp2"}
band_e = {
    "y0": 58.5, "W": 5.0, "rail": ("ntap1", "vdd"), "common": [("pcas", "top"), ("pb", "bottom")],
    "nets": ["outp", None, "fold_n", "vdd", "fold_p", None, "sp1", None, "sp2", None, "outn"],
    "left": [
        island("fold_n outn fold_n outn fold_n", "xmc1 xmc1 xmc1 xmc1"),
        island("fold_p outp fold_p outp fold_p", "xmc2 xmc2 xmc2 xmc2"),
        island("pcas vdd", "xmcb"),
        unit_island("vdd", "sp1 sp2 sp1 sp2 sp1 sp2 sp1", TAILS_P, bars={"pb": "bottom"}),
        dummy("xmtp1", "vdd", "top"),
    ],
    "right": [
        island("fold_n outn fold_n outn fold_n", "xmc1 xmc1 xmc1 xmc1"),
        island("fold_p outp fold_p outp fold_p", "xmc2 xmc2 xmc2 xmc2"),
        unit_island("vdd", "sp2 sp1 sp2 sp1 sp2 sp1 sp2", TAILS_P, bars={"pb": "bottom"}),
        dummy("xmtp1", "vdd", "top"),
    ],
}

SOURCES = {"fold_n": "xmf1", "fold_p": "xmf2"}
band_f = {
    "y0": 91.5, "W": 5.0, "rail": ("ntap1", "vdd"), "common": [("pb", "top")], "pitch": 0.6,
    "nets": ["vdd", "fold_n", "ncas", "fold_p", "vsw", "cq", "vctl"],
    "left": [
        island("vdd pb vdd", "xmpb xmpb"),
        unit_island("vdd", "fold_n fold_p " * 8 + "fold_n", SOURCES),
        dummy("xmf1", "vdd"),
    ],
    "right": [
        island("vdd ncas vdd", "xmgbp xmgbp"),
        island("vdd vsw", "xmswb"),
        unit_island("vdd", "fold_p fold_n " * 8 + "fold_p", SOURCES),
        island("cq vdd vctl", "xmq1 xmq2", bars={"cq": "bottom"}),
        dummy("xmf1", "vdd", "top"),
    ],
}

bands = [band_a, band_g, band_b, band_e, band_d, band_c, band_f]
check_devices([spec for band in bands for half in ("left", "right") for spec in islands_of(band[half])])
assert sorted(RESISTORS) == sorted([name for band in bands for name, _ in band.get("resistors", [])] + ["xrr1", "xrr2"])

for band in bands:
    draw_band(band)

for band in (band_e, band_f):
    box("NWell", band["x1"] - 1.0, band["y0"] - 2.5, band["x2"] + 1.0, band["y0"] + band["W"] + 0.45)

# vref divider, pieces in a meander
y_r = 3.0
x = channel / 2 + 2.0
heads = []
nodes = []
for name in ("xrr1", "xrr2"):
    pieces, ends = RESISTORS[name]
    for length in pieces:
        place("rppd", {"w": "1u", "l": f"{length}u", "b": "0"}, x, y_r)
        heads.append(((x + 0.5, y_r - 0.28), (x + 0.5, y_r + length + 0.28)))
        x += 2.0
    nodes.append(ends.split())


def head_to(head, x_to, y):
    via1(*head)
    box("Metal1", head[0] - 0.3, head[1] - 0.145, head[0] + 0.3, head[1] + 0.145)
    box("Metal2", head[0] - 0.145, min(head[1], y) - 0.1, head[0] + 0.145, max(head[1], y) + 0.1)
    box("Metal2", min(head[0], x_to) - 0.145, y - 0.1, max(head[0], x_to) + 0.145, y + 0.1)


for k in range(len(heads) - 1):
    a, b = heads[k][k % 2], heads[k + 1][k % 2]
    if abs(a[1] - b[1]) < 1e-6:
        box("Metal1", a[0] - 0.48, a[1] - 0.15, b[0] + 0.48, b[1] + 0.15)
    else:
        head_to(a, b[0], max(a[1], b[1]))
        head_to(b, b[0], b[1])
    if k == len(RESISTORS["xrr1"][0]) - 1:
        middle_node = max((a, b), key=lambda head: head[1])
        head_to(middle_node, column_x(nodes[0][1]), middle_node[1])
        drop(nodes[0][1], middle_node[1], bottom="Metal2")
first = heads[0][1]
last = heads[-1][(len(heads) - 1) % 2]
for head, net in ((first, nodes[0][0]), (last, nodes[1][1])):
    head_to(head, column_x(net), head[1])
    drop(net, head[1], bottom="Metal2")

# common-mode capacitor
side, ends = CAPACITOR
top_plate, bottom_plate = ends.split()
cap_x = -channel / 2 - 7.0 - side
cap_y = y_r + 1.0
place("cmim", {"w": f"{side}u", "l": f"{side}u"}, cap_x, cap_y)
pad_x = cap_x + side + 1.3
pad_y = cap_y + side / 2
box("TopMetal1", cap_x + side - 1.0, pad_y - 2.0, pad_x + 2.7, pad_y + 2.0)
box("Metal5", pad_x, pad_y - 2.0, pad_x + 2.7, pad_y + 2.0)
cuts("TopVia1", pad_x + 0.1, pad_y - 1.58, pad_x + 2.28, pad_y + 1.58)
stack("Metal2", "Metal5", pad_x, pad_y - 2.0, pad_x + 2.7, pad_y + 2.0)
box("Metal2", pad_x + 1.35, pad_y - 0.1, column_x(top_plate) + 0.145, pad_y + 0.1)
drop(top_plate, pad_y, bottom="Metal2")
middle = cap_x + side / 2
box("Metal5", middle - 2.0, y_r - 2.0, middle + 2.0, cap_y)
stack("Metal2", "Metal5", middle - 2.0, y_r - 2.0, middle + 2.0, y_r - 0.7)
box("Metal2", middle, y_r - 1.45, column_x(bottom_plate) + 0.145, y_r - 1.25)
drop(bottom_plate, y_r - 1.35, bottom="Metal2")

# tracks and columns
for (net, y), xs in tracks.items():
    xs = xs + [column_x(net)]
    stretch = max(0.0, 0.45 - (max(xs) - min(xs))) / 2
    box("Metal2", min(xs) - 0.145 - stretch, y - 0.1, max(xs) + 0.145 + stretch, y + 0.1)
    box("Via2", column_x(net) - 0.095, y - 0.095, column_x(net) + 0.095, y + 0.095)
    reach.setdefault(net, []).append(y)

for net, ys in reach.items():
    x = column_x(net)
    middle = (min(ys) + max(ys)) / 2
    box("Metal3", x - 0.1, min(min(ys) - 0.145, middle - 0.4), x + 0.1, max(max(ys) + 0.145, middle + 0.4))

for net in ("inp", "inn", "outp", "outn", "ib", "vdd", "vss"):
    label(net, "Metal3", column_x(net), max(reach[net]))

layout.write(output)
