# hq_otacm layout

import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "hq_otacm.gds")
CELLS = os.path.join(ROOT, "cells")

# Device sizes come from the schematic files, read at every run, so a changed size is drawn as it
# stands there. The table below only sets how each device is cut into units and where the units go.

# units: instance -> fingers per unit (default: the whole device as one unit)
UNIT_FINGERS = {
    "xinp": 4, "xinn": 4,
    "xsinkp": 3, "xsinkn": 3, "xcmp": 3, "xcmn": 3,
    "xsrcp": 1, "xsrcn": 1,
}


# the two halves of the differential nets
# In each channel the first half's tracks go below the shared nets and the second half's above them,
# so that no track of one half runs beside its twin.
HALVES = [
    ("INP", "INN"), ("OUTP", "OUTN"), ("SENP", "SENN"), ("FOLDP", "FOLDN"), ("SRCP", "SRCN"),
    ("GNP", "GNN"), ("GPP", "GPN"), ("BNPT", "BNNT"), ("BNPM", "BNNM"), ("BPPT", "BPNT"), ("BPPM", "BPNM"),
    ("TOPP", "TOPN"), ("BOTP", "BOTN"),
]


def common_centroid(a, b):
    """A B B A B A A B over eight units, one dummy finger at each end."""
    return ["dummy"] + [a, b, b, a, b, a, a, b] + ["dummy"]


# rows from bottom to top: name, side of the source and drain pins, groups
# A group is one well (PMOS, with its net) or one substrate area (NMOS), tapped at its ends. A group
# marked "flip" turns its pins the other way, so that a booster's output shares the channel of the
# cascode gate it drives, and its input the channel of the folding node it senses, with no trunk.
ROWS = [
    ("tail", "up", [("pmos", "VDD", ["xtail"])]),
    ("input", "up", [("pmos", "TAIL", "INPUT_PAIR")]),
    ("sink", "down", [("nmos", "VSS", "SINKS")]),
    ("ncasc", "up", [
        ("pmos", "VDD", ["xbnpt"]),
        ("pmos", "VDD", ["xbnpl"], "flip"),
        ("nmos", "VSS", ["xbnpd", "xbnpm"], "flip"),
        ("pmos", "BNPT", ["xbnpr", "xbnpf"], "flip"),
        ("nmos", "VSS", ["xncp"]),
        ("pmos", "VDD", ["xnrefd"]),
        ("nmos", "VSS", ["~xncn"]),
        ("pmos", "BNNT", ["~xbnnf", "~xbnnr"], "flip"),
        ("nmos", "VSS", ["~xbnnm", "~xbnnd"], "flip"),
        ("pmos", "VDD", ["~xbnnl"], "flip"),
        ("pmos", "VDD", ["~xbnnt"]),
    ]),
    ("pcasc", "down", [
        ("nmos", "VSS", ["xbppt", "xbppr", "xbppf"]),
        ("nmos", "VSS", ["xbppl"], "flip"),
        ("pmos", "VDD", ["xbppd", "xbppm"], "flip"),
        ("pmos", "VDD", ["xpcp"]),
        ("nmos", "VSS", ["xprefd"]),
        ("pmos", "VDD", ["~xpcn"]),
        ("pmos", "VDD", ["~xbpnm", "~xbpnd"], "flip"),
        ("nmos", "VSS", ["~xbpnl"], "flip"),
        ("nmos", "VSS", ["~xbpnf", "~xbpnr", "~xbpnt"]),
    ]),
    ("source", "up", [("pmos", "VDD", "SOURCES")]),
    ("caps", "up", [("cmim", None, ["xcsp", "xccp", "~xccn", "~xcsn"])]),
    ("switch", "down", [
        ("nmos", "VSS", ["xrtpn", "xrbpn", "xttpn", "xtbpn"]),
        ("pmos", "VDD", ["xrtpp", "xttpp", "~xttnp", "~xrtnp"]),
        ("nmos", "VSS", ["~xtbnn", "~xttnn", "~xrbnn", "~xrtnn"]),
    ]),
]


def arrays(units):
    """Unit sequences of the matched arrays, from the unit counts of the schematic's sizes."""
    pair = common_centroid("xinp", "xinn")
    if units["xinp"] != 4 or units["xinn"] != 4:
        pair = ["dummy"] + ["xinp", "xinn"] * units["xinp"] + ["dummy"]
    left = []
    for index in range(max(units["xsinkp"], units["xcmp"] * 2)):
        if index < units["xsinkp"] // 2:
            left += ["xsinkp", "xsinkn"]
        if index < units["xcmp"] // 2:
            left += ["xcmp", "xcmn"]
    left_n = [{"xsinkp": "xsinkn", "xsinkn": "xsinkp", "xcmp": "xcmn", "xcmn": "xcmp"}[t] for t in left]
    sinks = left + ["xnrefc", "xnrefs"] + list(reversed(left_n))
    if units["xsinkp"] % 2 or units["xcmp"] % 2:
        sinks = ["xsinkp", "xsinkn"] * units["xsinkp"] + ["xcmp", "xcmn"] * units["xcmp"] + ["xnrefc", "xnrefs"]
    count = units["xsrcp"]
    left = [("xsrcp" if index % 2 == 0 else "xsrcn") for index in range(count)]
    right = [("xsrcn" if index % 2 == 0 else "xsrcp") for index in range(count)]
    sources = left + ["xprefs", "xprefc"] + list(reversed(right))
    return {"INPUT_PAIR": pair, "SINKS": sinks, "SOURCES": sources}


# drawing rules, nm
GRID = 5
LINE = 300          # Metal2 to Metal4 routing width
PITCH = 600         # routing pitch
CUT = 190           # Via1 to Via4
UNIT_GAP = 700      # between units of one group, pSD.b between PMOS units
TAP_GAP = 800       # between a tap and a device
GROUP_GAP = 2600    # between groups: separate wells and the nBuLay of the taps
WELL_MARGIN = 400   # NWell around the PMOS active areas
TAP_EVERY = 24000   # longest run of devices between taps

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "Metal3.pin": (30, 2),
}


# read the schematic
def read_subckt(path):
    text = open(path).read()
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts = {}
    name = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            subckts[name] = {"ports": words[2:], "instances": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            subckts[name]["instances"].append(words)
    return subckts


def parse_value(text):
    scale = {"u": 1e3, "n": 1, "p": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e9)


def read_devices():
    subckts = {}
    for name in ("hq_otacm", "hq_ota", "hq_cmfb"):
        subckts.update(read_subckt(os.path.join(CELLS, name + ".spice")))
    top = subckts["hq_otacm"]
    devices = {}
    for words in top["instances"]:
        child = subckts[words[-1]]
        mapping = dict(zip(child["ports"], words[1:-1]))
        for inst in child["instances"]:
            params = dict(w.split("=", 1) for w in inst if "=" in w)
            nodes = [w for w in inst[1:] if "=" not in w]
            model = nodes.pop()
            nets = [mapping.get(n, n) for n in nodes]
            if inst[0] in devices:
                fail("duplicate instance name %s" % inst[0])
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                devices[inst[0]] = {
                    "kind": model[-4:], "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3],
                    "w": round(parse_value(params["w"])), "l": round(parse_value(params["l"])),
                    "ng": int(params.get("ng", "1")),
                }
            elif model == "cap_cmim":
                devices[inst[0]] = {
                    "kind": "cmim", "top": nets[0], "bottom": nets[1],
                    "w": round(parse_value(params["w"])), "l": round(parse_value(params["l"])),
                }
            else:
                fail("no layout for model %s of %s" % (model, inst[0]))
    return top["ports"], devices


def half(net):
    for first, second in HALVES:
        if net == first:
            return 0
        if net == second:
            return 2
    return 1


def fail(message):
    # KLayout swallows the text of SystemExit, so print it and leave with an error status
    print("error: " + message, flush=True)
    os._exit(1)


def snap(value):
    return int(round(value / GRID)) * GRID


def um(value):
    return "%gu" % (value / 1000.0)


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("hq_otacm")
        self.layers = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            pya.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                fail("PCell %s %s was not made" % (name, params))
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(snap(x), snap(y)))))

    def boxes(self, cell, layer):
        found = []
        for shape in cell.begin_shapes_rec(self.layers[layer]):
            if shape.shape().is_box():
                found.append(shape.shape().box.transformed(shape.trans()))
        return found


# units of a row
class Unit:
    def __init__(self, kind, width, height, pins, draw):
        self.kind = kind
        self.width = width
        self.height = height
        self.pins = pins          # (net, x, "sd" or "gate")
        self.draw = draw          # draw(x, y_active_bottom, sd_up)
        self.x = 0


def mos_unit(drawing, kind, finger_w, length, fingers, nets, reverse):
    cell = drawing.pcell(kind, {"w": um(finger_w * fingers), "l": um(length), "ng": str(fingers)})
    active = max(drawing.boxes(cell, "Activ"), key=lambda b: b.area())
    gates = sorted({(b.left, b.right) for b in drawing.boxes(cell, "GatPoly")})
    strips = sorted({(b.left + b.right) // 2 for b in drawing.boxes(cell, "Metal1")
                     if b.bottom <= active.bottom and b.top >= active.top})
    if len(gates) != fingers or len(strips) != fingers + 1:
        fail("unexpected %s PCell: %d gates, %d strips" % (kind, len(gates), len(strips)))
    order = ["s", "d"] * (fingers + 1)
    roles = order[:fingers + 1]
    if reverse:
        roles = list(reversed(roles))
    pins = [(nets[r], x, "sd") for r, x in zip(roles, strips)]
    gate_x = snap((gates[0][0] + gates[-1][1]) / 2)
    if fingers % 2 == 0:
        gate_x = snap((gates[fingers // 2 - 1][1] + gates[fingers // 2][0]) / 2)
    pins.append((nets["g"], gate_x, "gate"))
    height = active.height()
    bar = (gates[0][0] - 100, gates[-1][1] + 100)

    def draw(x, y, sd_up):
        drawing.place(cell, x, y)
        top, bottom = y + height, y
        if sd_up:
            pad = (top - 100, top + 400)
            poly = (bottom - 560, bottom - 160)
        else:
            pad = (bottom - 400, bottom + 100)
            poly = (top + 160, top + 560)
        for sx in strips:
            drawing.box("Metal1", x + sx - 150, pad[0], x + sx + 150, pad[1])
        drawing.box("GatPoly", x + bar[0], poly[0], x + bar[1], poly[1])
        middle = (poly[0] + poly[1]) / 2
        drawing.box("Metal1", x + bar[0], middle - 130, x + bar[1], middle + 130)
        for gl, gr in gates:
            cx = (gl + gr) // 2
            drawing.box("Cont", x + cx - 80, middle - 80, x + cx + 80, middle + 80)

    return Unit(kind, active.width(), height, pins, draw)


def tap_unit(drawing, kind, net, height):
    height = max(height, 1000)
    cell = drawing.pcell("ptap1" if kind == "nmos" else "ntap1", {"w": "1u", "l": um(height)})

    def draw(x, y, sd_up):
        drawing.place(cell, x, y)

    return Unit("tap", 1000, height, [(net, 500, "tap")], draw)


def cap_unit(drawing, device):
    cell = drawing.pcell("cmim", {"w": um(device["w"]), "l": um(device["l"])})
    width, height = device["w"], device["l"]
    pins = [(device["bottom"], 1000, "cap"), (device["top"], width - 1500, "cap")]
    depth = {1000: 1605, width - 1500: 3300}

    def draw(x, y, up):
        drawing.place(cell, x, y)

        # outward from the plate's lower or upper edge
        def box(layer, x1, d1, x2, d2):
            if up:
                drawing.box(layer, x1, y + height + d1, x2, y + height + d2)
            else:
                drawing.box(layer, x1, y - d1, x2, y - d2)

        # bottom plate tab with its Via4
        box("Metal5", x + 500, 600, x + 1500, 2000)
        box("Via4", x + 1000 - 95, 1510, x + 1000 + 95, 1700)
        box("Metal4", x + 850, 1355, x + 1150, 1855)
        # top plate brought out through TopVia1 and Via4
        tx = x + width - 1500
        box("TopMetal1", tx - 1000, -1000, tx + 1000, 4000)
        box("TopVia1", tx - 210, 3090, tx + 210, 3510)
        box("Metal5", tx - 500, 2800, tx + 500, 3800)
        box("Via4", tx - 95, 3205, tx + 95, 3395)
        box("Metal4", tx - 150, 3050, tx + 150, 3550)

    unit = Unit("cap", width, height, pins, draw)
    unit.pin_y = lambda px, up: height + depth[px] if up else -depth[px]
    return unit


def build_units(drawing, devices):
    unit_counts = {}
    for name, device in devices.items():
        if device["kind"] == "cmim":
            continue
        per_unit = UNIT_FINGERS.get(name, device["ng"])
        if device["ng"] % per_unit:
            per_unit = device["ng"]
        unit_counts[name] = device["ng"] // per_unit
    sequences = arrays(unit_counts)

    placed = {}
    rows = []
    for row_name, side, groups in ROWS:
        row = []
        for kind, well, tokens, *flip in groups:
            array = isinstance(tokens, str)
            if array:
                tokens = sequences[tokens]
            units = []
            for token in tokens:
                reverse = token.startswith("~")
                name = token.lstrip("~")
                if name == "dummy":
                    ref = devices["xinp"]
                    nets = {"d": well, "g": well, "s": well}
                    units.append(mos_unit(drawing, kind, ref["w"] // ref["ng"], ref["l"], 1, nets, False))
                    continue
                device = devices[name]
                placed[name] = (len(rows), None if array else reverse)
                if kind == "cmim":
                    units.append(cap_unit(drawing, device))
                    continue
                if device["kind"] != kind or device["b"] != well:
                    fail("%s is a %s on %s, not a %s on %s" % (name, device["kind"], device["b"], kind, well))
                per_unit = device["ng"] // unit_counts[name]
                mirrored = reverse or (array and len(units) >= len(tokens) // 2)
                units.append(mos_unit(drawing, kind, device["w"] // device["ng"], device["l"], per_unit,
                                      device, mirrored))
            row.append((kind, well, units, bool(flip)))
        rows.append((row_name, side, row))

    # Devices new to the schematic go to the end of the row that holds most of their neighbours,
    # on their neighbours' side, so that a booster's added capacitor sits beside its booster.
    quiet = {"VDD", "VSS", "VBP", "VBN"}
    for name, device in devices.items():
        if name in placed:
            continue
        nets = {device[k] for k in ("d", "g", "s", "top", "bottom") if k in device} - quiet
        votes = {}
        for other, (row_index, right) in placed.items():
            mine = {devices[other][k] for k in ("d", "g", "s", "top", "bottom") if k in devices[other]}
            if nets & mine:
                votes.setdefault(row_index, []).append(right)
        if not votes:
            fail("%s shares no net with a drawn device" % name)
        row_index = max(votes, key=lambda r: len(votes[r]))
        right = votes[row_index].count(True) > votes[row_index].count(False)
        if device["kind"] == "cmim":
            group = ("cmim", None, [cap_unit(drawing, device)], False)
        else:
            group = (device["kind"], device["b"], [mos_unit(drawing, device["kind"], device["w"] // device["ng"],
                                                            device["l"], device["ng"], device, right)], False)
        row_name, side, row = rows[row_index]
        if right:
            row.append(group)
        else:
            row.insert(0, group)
        placed[name] = (row_index, right)
        print("note: %s is not in the arrangement table, so it is drawn at the %s end of row %s"
              % (name, "right" if right else "left", row_name))
    return rows


# place units in rows, centred on the axis of symmetry
def lay_out_row(drawing, groups):
    items = []
    spans = []
    x = 0
    # neighbouring groups on one well or substrate share it, and keep their own pin sides
    merged = []
    for kind, well, units, flip in groups:
        for unit in units:
            unit.flip = flip
        if merged and kind != "cmim" and merged[-1][:2] == (kind, well):
            merged[-1][2].extend(units)
        else:
            merged.append((kind, well, list(units), flip))

    for kind, well, units, flip in merged:
        if kind == "cmim":
            for unit in units:
                unit.x = x
                items.append(unit)
                x += unit.width + 4000
            x += GROUP_GAP - 4000
            continue
        height = max(u.height for u in units)
        tap_net = "VSS" if kind == "nmos" else well
        group = [tap_unit(drawing, kind, tap_net, height)]
        group[0].x = x
        x += group[0].width + TAP_GAP
        run_start = group[0].x
        for unit in units:
            if x + unit.width - run_start > TAP_EVERY and group[-1].kind != "tap":
                tap = tap_unit(drawing, kind, tap_net, height)
                x += TAP_GAP - UNIT_GAP
                tap.x = x
                group.append(tap)
                x += tap.width + TAP_GAP
                run_start = tap.x
            unit.x = x
            group.append(unit)
            x += unit.width + UNIT_GAP
        x += TAP_GAP - UNIT_GAP
        tap = tap_unit(drawing, kind, tap_net, height)
        tap.x = x
        group.append(tap)
        x += tap.width
        for unit in group:
            if unit.kind == "tap":
                unit.flip = flip
        items.extend(group)
        spans.append((kind, group))
        x += GROUP_GAP
    width = x - GROUP_GAP
    shift = -snap(width / 2)
    for item in items:
        item.x += shift
    return items, spans, width


def main():
    ports, devices = read_devices()
    drawing = Drawing()
    rows = build_units(drawing, devices)

    # pins of each row, and each row's extent about its gate edge
    placed_rows = []
    for row_name, side, groups in rows:
        items, spans, width = lay_out_row(drawing, groups)
        placed_rows.append({"name": row_name, "side": side, "spans": spans, "items": items})
        print("row %-8s %3d units and taps, %.1f um wide" % (row_name, len(items), width / 1000.0))

    # vertical stacking: rows and the channels between them
    channels = [[] for _ in range(len(placed_rows) + 1)]
    for index, row in enumerate(placed_rows):
        for unit in row["items"]:
            unit.sd_up = (row["side"] == "up") != unit.flip
            for net, px, role in unit.pins:
                if role == "gate":
                    up = not unit.sd_up
                else:
                    up = unit.sd_up
                channel = index + 1 if up else index
                channels[channel].append({"net": net, "x": unit.x + px, "from": "below" if up else "above",
                                          "unit": unit, "role": role, "row": index, "px": px})

    # Metal4 in use, by channel range: pins from above come down on Metal4, trunks join channels
    metal4 = []
    for index, pins in enumerate(channels):
        for pin in pins:
            if pin["from"] == "above" or pin["role"] == "cap":
                metal4.append((pin["x"], index, index))

    def free(x, first, last):
        return all(abs(ox - x) >= LINE + 300 or last < o1 or first > o2 for ox, o1, o2 in metal4)

    # trunks: for each net, one Metal4 line between each pair of neighbouring channels it reaches
    xs = {}
    for index, pins in enumerate(channels):
        for pin in pins:
            xs.setdefault((index, pin["net"]), []).append(pin["x"])
    by_net = {}
    for index, net in xs:
        by_net.setdefault(net, []).append(index)
    trunks = []
    for net in sorted(by_net, key=lambda n: (-len(by_net[n]), n)):
        indices = sorted(by_net[net])
        for a, b in zip(indices, indices[1:]):
            span_a = (min(xs[(a, net)]), max(xs[(a, net)]))
            span_b = (min(xs[(b, net)]), max(xs[(b, net)]))

            def cost(x):
                return sum(max(0, lo - x, x - hi) for lo, hi in (span_a, span_b))

            centre = (max(span_a[0], span_b[0]) + min(span_a[1], span_b[1])) / 2
            candidates = sorted(range(snap(centre) - 80000, snap(centre) + 80000, 100),
                                key=lambda x: (cost(x), abs(x - centre)))
            for x in candidates:
                if free(x, a, b):
                    break
            else:
                fail("no trunk for %s between channels %d and %d" % (net, a, b))
            metal4.append((x, a, b))
            trunks.append((net, x, a, b))
            xs[(a, net)].append(x)
            xs[(b, net)].append(x)
    print("%d trunks on Metal4" % len(trunks))

    # track levels in each channel, packed by span
    levels = []
    for index, pins in enumerate(channels):
        nets = sorted({pin["net"] for pin in pins})
        spans = {}
        for net in nets:
            lo, hi = min(xs[(index, net)]), max(xs[(index, net)])
            if hi - lo < 700:
                lo, hi = (lo + hi) / 2 - 350, (lo + hi) / 2 + 350
            spans[net] = (lo - 150, hi + 150)
        level_of = {}
        occupied = []
        for net in sorted(nets, key=lambda n: (half(n), spans[n][0])):
            level = 0
            while True:
                if level >= len(occupied):
                    occupied.append([])
                if all(spans[net][1] + PITCH <= s[0] or s[1] + PITCH <= spans[net][0] for s in occupied[level]):
                    break
                level += 1
            occupied[level].append(spans[net])
            level_of[net] = level
        levels.append({"level": level_of, "count": len(occupied), "spans": spans})

    # y coordinates: row extents about the gate edge
    def active_bottom(row, unit):
        return row["edge"] if row["side"] == "up" else row["edge"] - unit.height

    def row_extent(row):
        low, high = 0, 0
        for unit in row["items"]:
            if unit.kind == "cap":
                low = min(low, -600 if unit.sd_up else -4300)
                high = max(high, unit.height + (4300 if unit.sd_up else 600))
                continue
            bottom = 0 if row["side"] == "up" else -unit.height
            margin = WELL_MARGIN + 300
            if unit.sd_up:
                low = min(low, bottom - 1000)
                high = max(high, bottom + unit.height + 400 + margin)
            else:
                low = min(low, bottom - 400 - margin)
                high = max(high, bottom + unit.height + 1000)
        return low, high

    y = 0
    track_y = []
    for index in range(len(placed_rows) + 1):
        count = levels[index]["count"]
        base = y + 600
        track_y.append([base + PITCH * k for k in range(count)])
        y = base + PITCH * max(count - 1, 0) + 600
        if index < len(placed_rows):
            low, high = row_extent(placed_rows[index])
            placed_rows[index]["edge"] = y - low
            y = y - low + high

    def level_y(index, net):
        return track_y[index][levels[index]["level"][net]]

    # draw the rows
    for row in placed_rows:
        edge = row["edge"]
        for unit in row["items"]:
            if unit.kind == "cap":
                unit.draw(unit.x, edge, unit.sd_up)
            else:
                unit.draw(unit.x, active_bottom(row, unit), unit.sd_up)

        # NWell over each PMOS group, taps included
        for kind, group in row["spans"]:
            if kind != "pmos":
                continue
            x1 = min(u.x for u in group) - 240 - WELL_MARGIN
            x2 = max(u.x + u.width for u in group) + 240 + WELL_MARGIN
            y1 = min(active_bottom(row, u) for u in group) - 240 - WELL_MARGIN
            y2 = max(active_bottom(row, u) + u.height for u in group) + 240 + WELL_MARGIN
            drawing.box("NWell", x1, y1, x2, y2)

    # pin stubs: Metal2 up from below, Metal4 down from above
    def cut(layer, x, y):
        drawing.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    for index, pins in enumerate(channels):
        for pin in pins:
            net = pin["net"]
            ty = level_y(index, net)
            row = placed_rows[pin["row"]]
            unit = pin["unit"]
            edge = row["edge"]
            x = pin["x"]
            if pin["role"] == "cap":
                py = edge + unit.pin_y(pin["px"], unit.sd_up)
                low, high = min(py, ty) - 150, max(py, ty) + 150
                if pin["from"] == "above":
                    drawing.box("Metal4", x - LINE / 2, low, x + LINE / 2, high)
                    cut("Via3", x, ty)
                else:
                    # from below on Metal2, clear of the Metal4 lines that come down from above
                    cut("Via3", x, py)
                    drawing.box("Metal3", x - LINE / 2, py - 250, x + LINE / 2, py + 250)
                    cut("Via2", x, py)
                    drawing.box("Metal2", x - LINE / 2, low, x + LINE / 2, high)
                    cut("Via2", x, ty)
                continue
            bottom = active_bottom(row, unit)
            if pin["role"] == "gate":
                py = bottom - 360 if unit.sd_up else bottom + unit.height + 360
            elif pin["role"] == "tap":
                py = bottom + unit.height - 300 if unit.sd_up else bottom + 300
            else:
                py = bottom + unit.height + 200 if unit.sd_up else bottom - 200
            cut("Via1", x, py)
            low, high = min(py, ty) - 150, max(py, ty) + 150
            if pin["from"] == "below":
                drawing.box("Metal2", x - LINE / 2, low, x + LINE / 2, high)
                cut("Via2", x, ty)
            else:
                drawing.box("Metal2", x - LINE / 2, py - 250, x + LINE / 2, py + 250)
                cut("Via2", x, py)
                drawing.box("Metal3", x - LINE / 2, py - 250, x + LINE / 2, py + 250)
                cut("Via3", x, py)
                drawing.box("Metal4", x - LINE / 2, low, x + LINE / 2, high)
                cut("Via3", x, ty)

    # trunks
    for net, x, a, b in trunks:
        y1, y2 = level_y(a, net), level_y(b, net)
        drawing.box("Metal4", x - LINE / 2, y1 - 150, x + LINE / 2, y2 + 150)
        cut("Via3", x, y1)
        cut("Via3", x, y2)

    # tracks on Metal3
    tracks = {}
    for index in range(len(channels)):
        for net, (x1, x2) in levels[index]["spans"].items():
            ty = level_y(index, net)
            drawing.box("Metal3", x1, ty - LINE / 2, x2, ty + LINE / 2)
            tracks[(index, net)] = (x1, x2, ty)

    # port labels on the longest track of each port
    for port in ports:
        candidates = [(t[1] - t[0], key) for key, t in tracks.items() if key[1] == port]
        if not candidates:
            fail("port %s has no wire" % port)
        length, key = max(candidates)
        x1, x2, ty = tracks[key]
        middle = (x1 + x2) / 2
        drawing.box("Metal3.pin", middle - 400, ty - LINE / 2, middle + 400, ty + LINE / 2)
        text = pya.Text(port, pya.Trans(pya.Point(snap(middle), snap(ty))))
        drawing.top.shapes(drawing.layers["Metal3.pin"]).insert(text)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    bbox = drawing.top.dbbox()
    print("wrote %s, %.1f x %.1f um" % (OUTPUT, bbox.width(), bbox.height()))


main()
