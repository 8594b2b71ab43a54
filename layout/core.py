#----------------------------------------------------------------------
# core.py  layout of the extractor core's leaf cells
#----------------------------------------------------------------------
import os
import sys
from collections import namedtuple

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [TECH, os.path.join(TECH, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

#------------------------------------------------------------------ device sizes, um
UNIT_W,   UNIT_L   = 18.6, 3.4     # array and phit unit
PAIR_W,   PAIR_L   = 16.0, 10.0    # pair device, drawn as two halves
SWITCH_W, SWITCH_L = 4.0,  0.5     # phit supply switch
GROUND_W, GROUND_L = 1.0,  0.5     # phit grounding switches

#------------------------------------------------------------------ unit counts and order
# Taps sit between blocks because LU.a and LU.b allow 20 um from any
# Activ to its well or substrate tie.
SENSOR_UNITS = 4
ARRAY_STACKS = [                   # prefix, units, source, gate, drain, series
    ("a", 8, "VDDA", "GC", "X",   True),
    ("b", 4, "X",    "GC", "GC",  True),
    ("c", 4, "X",    "GC", "GC",  True),
    ("d", 4, "VDDA", "GP", "GP",  True),
    ("e", 4, "X",    "GP", "DP",  False),
    ("r", 4, "VDDA", "GP", "DR",  True),
]
ARRAY_DUMMIES = 4
ARRAY_ORDER   = "f a | b c | d e | r"   # edge to sensor and mirrored, with | for a tap
PHIT_LINEAR   = 3
PHIT_DIODE    = 5
PHIT_ORDER    = "S L S S | L S L S"     # near-centroid for 3 and 5 units

#------------------------------------------------------------------ spacing, um
GAP       = 1.0                    # active to active inside a group
WELL_GAP  = 2.5                    # between groups, above NW.b1 (1.8) and NBL.c (2.2)
ENCLOSURE = 0.62                   # group box around its actives
TAP_W     = 1.0
PITCH     = 0.8                    # Metal2 track pitch
TRACK_W   = 0.3
STUB_W    = 0.16
GATE_VIA  = 0.45                   # gate contact row above Activ (Cnt.e needs 0.14)

Unit = namedtuple("Unit", "name nets gate kind w l ng", defaults=("pmosHV", UNIT_W, UNIT_L, 1))
Tap = namedtuple("Tap", "net kind height", defaults=("ntap1", UNIT_W))
Group = namedtuple("Group", "items well")

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal1.text": (8, 25),
         "Metal2": (10, 0), "NWell": (31, 0), "ThickGateOx": (44, 0)}


#------------------------------------------------------------------ unit lists
def stack(prefix, count, source, gate, drain, series):
    if series:
        nets = [source] + [f"{prefix}{k}" for k in range(1, count)] + [drain]
        return [Unit(f"x{prefix}{k + 1}", (nets[k], nets[k + 1]), gate) for k in range(count)]
    flips = [(source, drain), (drain, source)]
    return [Unit(f"x{prefix}{k + 1}", flips[k % 2], gate) for k in range(count)]


def dummies(prefix, count, net, **size):
    return [Unit(f"x{prefix}{k + 1}", (net, net), net, **size) for k in range(count)]


#------------------------------------------------------------------ drawing
class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.net_m1 = {}

    def box(self, layer, x1, y1, x2, y2, net=None):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*LAYER[layer])).insert(shape)
        if layer == "Metal1" and net:
            self.net_m1.setdefault(net, shape)

    def place(self, pcell, params, x, y=0.0):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def shapes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYER[layer])))
        return sorted((p.bbox().to_dtype(self.layout.dbu) for p in region.merged().each()),
                      key=lambda b: b.left)

    def via(self, x, y, bottom="Metal1", top="Metal2", columns=1):
        self.place("via_stack", {"b_layer": bottom, "t_layer": top,
                                 "vn_columns": columns, "vn_rows": 1}, x, y)

    def write(self):
        with open(f"cells/{self.name}.spice") as spice:
            ports = next(line.split()[2:] for line in spice if line.lower().startswith(".subckt"))
        for net in ports:
            self.top.shapes(self.layout.layer(*LAYER["Metal1.text"])).insert(
                db.DText(net, db.DTrans(self.net_m1[net].center() - db.DPoint())))
        os.makedirs("build/layout", exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(f"build/layout/{self.name}.gds", options)


def draw_row(cell, groups, bottom_tracks, top_tracks):
    """Place the groups left to right and strap their terminals to Metal2 tracks."""
    height = max(item.w / item.ng if isinstance(item, Unit) else item.height
                 for group in groups for item in group.items)
    track_y = {(net, "bottom"): -1.2 - k * PITCH for k, net in enumerate(bottom_tracks)}
    track_y.update({(net, "top"): height + 1.4 + k * PITCH for k, net in enumerate(top_tracks)})
    stubs = {key: [] for key in track_y}
    x = 0.0

    for group in groups:
        start, previous = x, None
        for item in group.items:
            if isinstance(item, Tap):
                tap = cell.place(item.kind, {"w": f"{TAP_W}u", "l": f"{item.height}u"}, x)
                metal = cell.shapes(tap, "Metal1")[0].moved(x, 0)
                cell.box("Metal1", metal.left, metal.bottom, metal.right, metal.top, item.net)
                columns = [(metal, item.net)]
                right = x + TAP_W
            else:
                params = {"w": f"{item.w}u", "l": f"{item.l}u", "ng": str(item.ng)}
                device = cell.place(item.kind, params, x)
                metals = [b.moved(x, 0) for b in cell.shapes(device, "Metal1")]
                nets = item.nets if len(item.nets) == len(metals) else item.nets[:1] * len(metals)
                columns = list(zip(metals, nets))
                right = x + cell.shapes(device, "Activ")[0].width()
                for gx, gy in draw_gates(cell, device, x, item, columns):
                    if item.gate in top_tracks:
                        stubs[item.gate, "top"].append((gx, gy + 0.08))

            # bridge to the neighbour on the same net
            if previous and previous[1] == columns[0][1]:
                left, here = previous[0], columns[0][0]
                low, high = max(left.bottom, here.bottom), min(left.top, here.top)
                cell.box("Metal1", left.left, low + 0.3, here.right, high - 0.3)
            previous = columns[-1]

            for metal, net in columns:
                if net in bottom_tracks:
                    stubs[net, "bottom"].append((metal.center().x, metal.bottom))
            x = right + GAP

        x -= GAP
        for layer in ("NWell", "ThickGateOx") if group.well else ("ThickGateOx",):
            cell.box(layer, start - ENCLOSURE, -ENCLOSURE, x + ENCLOSURE, height + 1.0)
        x += 2 * ENCLOSURE + WELL_GAP

    # stubs, vias and tracks
    for (net, side), points in stubs.items():
        y = track_y[net, side]
        for px, py in points:
            cell.box("Metal1", px - STUB_W / 2, py, px + STUB_W / 2, y, net)
            cell.via(px, y)
        xs = [px for px, _ in points]
        cell.box("Metal2", min(xs) - 0.3, y - TRACK_W / 2, max(xs) + 0.3, y + TRACK_W / 2)


def draw_gates(cell, device, x, item, columns):
    """Extend each finger's GatPoly past Activ, contact it and tie it to its own columns."""
    active = cell.shapes(device, "Activ")[0].height()
    y = active + GATE_VIA
    contacts = []
    for finger in cell.shapes(device, "GatPoly"):
        finger = finger.moved(x, 0)
        cx = finger.center().x
        cell.box("GatPoly", finger.left, active, finger.right, y + 0.25)
        cell.via(cx, y, "GatPoly", "Metal1", 1 if item.l < 1 else 2)
        contacts.append((cx, y))
    for metal, net in columns:
        if net == item.gate:
            cx = min(contacts, key=lambda c: abs(c[0] - metal.center().x))[0]
            cell.box("Metal1", metal.left, metal.top - 0.3, metal.right, y + 0.08)
            cell.box("Metal1", metal.left, y - 0.08, cx, y + 0.08)
    return contacts


#------------------------------------------------------------------ mvx_array
def array():
    cell = Cell("mvx_array")
    blocks = {spec[0]: stack(*spec) for spec in ARRAY_STACKS}
    blocks["f"] = dummies("f", ARRAY_DUMMIES, "VDDA")
    left, right = [Tap("VDDA")], [Tap("VDDA")]
    for name in ARRAY_ORDER.split():
        if name == "|":
            left, right = left + [Tap("VDDA")], [Tap("VDDA")] + right
        else:
            half = len(blocks[name]) // 2
            left, right = left + blocks[name][:half], blocks[name][half:] + right
    sensor = stack("s", SENSOR_UNITS, "SW", "SG", "SD", False)
    groups = [
        Group([Tap("VSS", "ptap1", 4.0)], False),
        Group(left, True),
        Group([Tap("SW")] + sensor + [Tap("SW")], True),
        Group(right, True),
    ]
    draw_row(cell, groups,
             ["SW", "SD", "VDDA", "X", "DP", "DR", "GC", "GP", "a4", "b2", "c2", "d2", "r2"],
             ["SG", "GC", "GP"])
    cell.write()


#------------------------------------------------------------------ mvx_pair
def pair():
    cell = Cell("mvx_pair")
    half = {"kind": "nmosHV", "w": PAIR_W / 2, "l": PAIR_L}
    edge = {"kind": "nmosHV", "w": PAIR_W, "l": PAIR_L, "ng": 2}
    tap = Tap("VSS", "ptap1", PAIR_W / 2)
    units = [
        tap, Unit("xdl", ("VSS",), "VSS", **edge),
        tap, Unit("xp1", ("DP", "TAIL"), "INP", **half), Unit("xn1", ("TAIL", "DN"), "INN", **half),
        tap, Unit("xn2", ("DN", "TAIL"), "INN", **half), Unit("xp2", ("TAIL", "DP"), "INP", **half),
        tap, Unit("xdr", ("VSS",), "VSS", **edge), tap,
    ]
    draw_row(cell, [Group(units, False)], ["DP", "TAIL", "DN", "VSS"], ["INP", "INN"])
    cell.write()


#------------------------------------------------------------------ mvx_phit
def phit():
    cell = Cell("mvx_phit")
    units = {"L": stack("l", PHIT_LINEAR, "top", "IB", "VREF", False),
             "S": stack("s", PHIT_DIODE, "VREF", "IB", "IB", False)}
    matched = [Tap("VDDA") if kind == "|" else units[kind].pop(0) for kind in PHIT_ORDER.split()]
    edge = dummies("d", 2, "VDDA")
    switch = Unit("xsw", ("VDDA", "top"), "RELB_H", w=SWITCH_W, l=SWITCH_L)
    ground = {"kind": "nmosHV", "w": GROUND_W, "l": GROUND_L}
    groups = [
        Group([Tap("VDDA"), edge[0]] + matched + [edge[1], switch, Tap("VDDA")], True),
        Group([Unit("xg1", ("VREF", "VSS"), "RELB_H", **ground),
               Unit("xg2", ("VSS", "IB"), "RELB_H", **ground),
               Tap("VSS", "ptap1", 2.0)], False),
    ]
    draw_row(cell, groups, ["VDDA", "top", "VREF", "IB", "VSS"], ["IB", "RELB_H"])
    cell.write()


if __name__ == "__main__":
    for build in (array, pair, phit):
        build()
