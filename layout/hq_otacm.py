# hq_otacm layout

import math
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

from arrays import ARRAYS, ArrangementError, array_sequence, find_twins, read_devices, unit_choices  # noqa: E402
from drawing import CUT, Drawing, fail, snap, um  # noqa: E402

OUTPUT = os.path.join(ROOT, "build", "gds", "hq_otacm.gds")
CELLS = os.path.join(ROOT, "cells")

# Device sizes come from the schematic files, read at every run, so a changed size is drawn as it
# stands there. The tables below only set how each device is cut into units and where the units go.

# shared devices drawn as mirrored units of this many fingers, because an odd finger count puts the
# source on one side and the drain on the other
SPLIT = {"xtail": 2}

# Rows from bottom to top: name, side of the source and drain pins, the P half's groups from the outside in,
# and the shared groups on the axis. The N half is drawn as the mirror of the P half. A group is one well
# (PMOS, with its net) or one substrate area (NMOS), tapped at its ends. A group marked "flip" turns its pins
# the other way, so that a booster's output shares the channel of the cascode gate it drives, and its input
# the channel of the folding node it senses, with no trunk.
ROWS = [
    ("tail", "up", [], [("pmos", "VDD", ["xtail"])]),
    ("input", "up", [], [("pmos", "TAIL", "INPUT_PAIR")]),
    ("sink", "down", [], [("nmos", "VSS", "SINKS")]),
    ("ncasc", "up", [
        ("pmos", "VDD", ["xbnpt"]),
        ("pmos", "VDD", ["xbnpl"], "flip"),
        ("nmos", "VSS", ["xbnpd", "xbnpm"], "flip"),
        ("pmos", "BNPT", ["xbnpr", "xbnpf"], "flip"),
        ("nmos", "VSS", ["xncp"]),
    ], [("pmos", "VDD", ["xnrefd"])]),
    ("pcasc", "down", [
        ("nmos", "VSS", ["xbppt", "xbppr", "xbppf"]),
        ("nmos", "VSS", ["xbppl"], "flip"),
        ("pmos", "VDD", ["xbppd", "xbppm"], "flip"),
        ("pmos", "VDD", ["xpcp"]),
    ], [("nmos", "VSS", ["xprefd"])]),
    ("source", "up", [], [("pmos", "VDD", "SOURCES")]),
    ("caps", "up", [("cmim", None, ["xcsp", "xccp"])], []),
    ("switch", "down", [
        ("nmos", "VSS", ["xrtpn", "xrbpn", "xttpn", "xtbpn"]),
        ("pmos", "VDD", ["xrtpp", "xttpp"]),
    ], [("nmos", "VSS", ["xtdn"])]),
]

# drawing rules, nm
LINE = 300          # Metal2 to Metal4 routing width
PITCH = 600         # routing pitch
SPACE = 300         # least space kept between wires of Metal2 to Metal4
UNIT_GAP = 700      # between units of one group, pSD.b between PMOS units
TAP_GAP = 800       # between a tap and a device
GROUP_GAP = 2600    # between groups: separate wells and the nBuLay of the taps
WELL_MARGIN = 400   # NWell around the PMOS active areas
TAP_EVERY = 24000   # longest run of devices between taps
REACH = 18000       # longest run of array units from the axis to its nearest tap
TWIST = 600         # half length of the crossover of a twisted pair


# units of a row
class Unit:
    def __init__(self, kind, width, height, pins, draw):
        self.kind = kind
        self.width = width
        self.height = height
        self.pins = pins          # (net, x, "sd" or "gate")
        self.draw = draw          # draw(x, y_active_bottom, sd_up)
        self.x = 0
        self.name = None
        self.fingers = 0


def mos_unit(drawing, kind, finger_w, length, fingers, nets, reverse):
    cell = drawing.pcell(kind, {"w": um(finger_w * fingers), "l": um(length), "ng": str(fingers)})
    active, gates, strips = drawing.mos_parts(cell, kind, fingers)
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

    unit = Unit(kind, active.width(), height, pins, draw)
    unit.name = nets.get("name", "dummy")
    unit.fingers = fingers
    return unit


def tap_unit(drawing, kind, net, height):
    height = max(height, 1000)
    cell = drawing.pcell("ptap1" if kind == "nmos" else "ntap1", {"w": "1u", "l": um(height)})

    def draw(x, y, sd_up):
        drawing.place(cell, x, y)

    return Unit("tap", 1000, height, [(net, 500, "tap")], draw)


def cap_unit(drawing, device, reverse=False):
    cell = drawing.pcell("cmim", {"w": um(device["w"]), "l": um(device["l"])})
    width, height = device["w"], device["l"]
    bottom_x, top_x = (width - 1000, 1500) if reverse else (1000, width - 1500)
    pins = [(device["bottom"], bottom_x, "cap"), (device["top"], top_x, "cap")]
    depth = {bottom_x: 1605, top_x: 3300}

    def draw(x, y, up):
        drawing.place(cell, x, y)

        # outward from the plate's lower or upper edge
        def box(layer, x1, d1, x2, d2):
            if up:
                drawing.box(layer, x1, y + height + d1, x2, y + height + d2)
            else:
                drawing.box(layer, x1, y - d1, x2, y - d2)

        # bottom plate tab with its Via4
        bx = x + bottom_x
        box("Metal5", bx - 500, 600, bx + 500, 2000)
        box("Via4", bx - 95, 1510, bx + 95, 1700)
        box("Metal4", bx - 150, 1355, bx + 150, 1855)
        # top plate brought out through TopVia1 and Via4
        tx = x + top_x
        box("TopMetal1", tx - 1000, -1000, tx + 1000, 4000)
        box("TopVia1", tx - 210, 3090, tx + 210, 3510)
        box("Metal5", tx - 500, 2800, tx + 500, 3800)
        box("Via4", tx - 95, 3205, tx + 95, 3395)
        box("Metal4", tx - 150, 3050, tx + 150, 3550)

    unit = Unit("cap", width, height, pins, draw)
    unit.pin_y = lambda px, up: height + depth[px] if up else -depth[px]
    return unit


def mirror_group(group, twins, net_twins):
    kind, well, tokens, *flip = group
    mirrored = []
    for token in reversed(tokens):
        name = token.lstrip("~")
        if name not in twins:
            fail("%s stands in a half of row but has no twin" % name)
        mirrored.append(("" if token.startswith("~") else "~") + twins[name])
    return (kind, net_twins.get(well, well), mirrored, *flip)


def add_new_devices(devices, twins, halves, rows):
    """Devices new to the schematic go to the row that holds most of their neighbours: a twin pair as the
    outermost group of the halves, so that a booster's added device sits beside its booster, and a shared
    device on the axis."""
    first = dict(halves)
    quiet = {"VDD", "VSS", "VBP", "VBN"}
    placed = {}
    for index, (_, _, left, centre) in enumerate(rows):
        for group in left + centre:
            tokens = group[2]
            if isinstance(tokens, str):
                spec = ARRAYS[tokens]
                names = [n for p, q, _ in spec["pairs"] for n in (p, q)] + spec["centre"]
            else:
                names = [t.lstrip("~") for t in tokens]
            for name in names:
                placed[name] = index
                if name in twins:
                    placed[twins[name]] = index

    def nets(name):
        device = devices[name]
        return {device[k] for k in ("d", "g", "s", "top", "bottom") if k in device} - quiet

    for name in sorted(devices):
        if name in placed:
            continue
        device = devices[name]
        votes = {}
        for other, index in placed.items():
            if other in devices and nets(name) & nets(other):
                votes[index] = votes.get(index, 0) + 1
        if not votes:
            fail("%s shares no net with a drawn device" % name)
        index = max(sorted(votes), key=lambda r: votes[r])
        row_name, side, left, centre = rows[index]
        if name in twins:
            twin = twins[name]
            p_name = name if any(device[t] in first for t in ("d", "g", "s", "top", "bottom") if t in device) \
                else twin
            kind = devices[p_name]["kind"]
            well = None if kind == "cmim" else devices[p_name]["b"]
            left.insert(0, (kind, well, [p_name]))
            placed[twin] = index
            print("note: %s and %s are not in the arrangement table, so they are drawn as a mirrored pair at "
                  "the ends of row %s" % (p_name, twins[p_name], row_name))
        else:
            kind = device["kind"]
            centre.append((kind, None if kind == "cmim" else device["b"], [name]))
            print("note: %s is not in the arrangement table, so it is drawn on the axis of row %s"
                  % (name, row_name))
        placed[name] = index


def array_units(drawing, devices, spec, kind, well):
    """The slots of one matched array, with the fingers per unit that let every pair balance."""
    choices = [unit_choices(devices[p]["ng"], preferred) for p, _, preferred in spec["pairs"]]
    for p, q, _ in spec["pairs"]:
        if devices[p]["ng"] != devices[q]["ng"]:
            fail("%s and %s differ in size, so they can't share a common-centroid array" % (p, q))
    depth = max(len(c) for c in choices)
    for level in range(depth):
        fingers = [c[min(level, len(c) - 1)] for c in choices]

        # one unit of each device, for its width
        def unit(name, per_unit, reverse, nets=None):
            device = devices[name]
            if device["kind"] != kind or device["b"] != well:
                fail("%s is a %s on %s, not a %s on %s" % (name, device["kind"], device["b"], kind, well))
            return mos_unit(drawing, kind, device["w"] // device["ng"], device["l"], per_unit,
                            nets or device, reverse)

        widths = [unit(p, f, False).width for (p, _, _), f in zip(spec["pairs"], fingers)]
        pitch = max(widths) + UNIT_GAP
        shared = [unit(name, devices[name]["ng"], False) for name in spec["centre"]]
        centre_width = sum(u.width for u in shared) + UNIT_GAP * max(len(shared) - 1, 0)
        centre_slots = math.ceil((centre_width + UNIT_GAP) / pitch) if shared else 0
        tap_slots = max(1, math.ceil((2 * TAP_GAP + 1000 + max(widths) - pitch) / pitch))
        pairs = [(p, q, devices[p]["ng"] // f) for (p, q, _), f in zip(spec["pairs"], fingers)]
        try:
            tokens = array_sequence(pairs, centre_slots, TAP_EVERY // pitch, tap_slots, REACH // pitch)
        except ArrangementError as error:
            print("note: %s, trying smaller units" % error)
            continue
        per_unit = {name: f for (p, q, _), f in zip(spec["pairs"], fingers) for name in (p, q)}
        middle = (len(tokens) - 1) / 2
        slots = []
        for position, token in enumerate(tokens):
            if token == "dummy":
                first = spec["pairs"][0][0]
                nets = {"d": well, "g": well, "s": well}
                slots.append(("unit", unit(first, fingers[0], False, nets)))
            elif token == "tap":
                if tokens[position - 1] != "tap":
                    slots.append(("tap", tap_slots))
            elif token == "centre":
                if not slots or slots[-1][0] != "centre":
                    slots.append(("centre", tokens.count("centre"), shared))
            else:
                mirrored = position > middle
                slots.append(("unit", unit(token, per_unit[token], mirrored)))
        print("array %s: %s" % (", ".join("%s/%s x%d" % pair for pair in pairs), " ".join(tokens)))
        return {"pitch": pitch, "slots": slots}
    fail("no fingers per unit balance the array of %s" % ", ".join(p for p, _, _ in spec["pairs"]))


def build_units(drawing, devices, twins, halves):
    net_twin = {}
    for first, second in halves:
        net_twin[first] = second
        net_twin[second] = first
    rows = [(name, side, list(left), list(centre)) for name, side, left, centre in ROWS]
    add_new_devices(devices, twins, halves, rows)

    built = []
    for row_name, side, left, centre in rows:
        groups = left + centre + [mirror_group(g, twins, net_twin) for g in reversed(left)]
        row = []
        for kind, well, tokens, *flip in groups:
            if isinstance(tokens, str):
                row.append(("array", kind, well, array_units(drawing, devices, ARRAYS[tokens], kind, well), False))
                continue
            units = []
            for token in tokens:
                reverse = token.startswith("~")
                name = token.lstrip("~")
                device = devices[name]
                if kind == "cmim":
                    units.append(cap_unit(drawing, device, reverse))
                    continue
                if device["kind"] != kind or device["b"] != well:
                    fail("%s is a %s on %s, not a %s on %s" % (name, device["kind"], device["b"], kind, well))
                count = device["ng"] // SPLIT.get(name, device["ng"]) if device["ng"] % SPLIT.get(name, 1) == 0 \
                    else 1
                for part in range(count):
                    mirrored = reverse != (count > 1 and part >= (count + 1) // 2)
                    units.append(mos_unit(drawing, kind, device["w"] // device["ng"], device["l"],
                                          device["ng"] // count, device, mirrored))
            row.append(("group", kind, well, units, bool(flip)))
        built.append((row_name, side, row))

    # every device drawn exactly once
    drawn = {}
    for _, _, row in built:
        for entry in row:
            units = entry[3]["slots"] if entry[0] == "array" else [("unit", u) for u in entry[3]]
            for slot in units:
                for unit in ([slot[1]] if slot[0] == "unit" else slot[2] if slot[0] == "centre" else []):
                    drawn.setdefault(unit.name, 0)
                    drawn[unit.name] += unit.fingers
    for name, device in devices.items():
        if device["kind"] != "cmim" and drawn.get(name, 0) != device["ng"]:
            fail("%s has %d fingers drawn, not %d" % (name, drawn.get(name, 0), device["ng"]))
    return built


# place units in rows, centred on the axis of symmetry
def lay_out_row(drawing, groups):
    items = []
    spans = []
    x = 0
    # neighbouring groups on one well or substrate share it
    merged = []
    for entry in groups:
        what, kind, well, units, flip = entry
        if what == "group":
            for unit in units:
                unit.flip = flip
        if what == "group" and kind != "cmim" and merged and merged[-1][0] == "group" \
                and merged[-1][1:3] == (kind, well):
            merged[-1][3].extend(units)
        else:
            merged.append((what, kind, well, list(units) if what == "group" else units, flip))

    for what, kind, well, units, flip in merged:
        if kind == "cmim":
            for unit in units:
                unit.x = x
                items.append(unit)
                x += unit.width + 4000
            x += GROUP_GAP - 4000
            continue
        if what == "array":
            height = max(s[1].height for s in units["slots"] if s[0] == "unit")
        else:
            height = max(u.height for u in units)
        tap_net = "VSS" if kind == "nmos" else well

        def tap(at, flip):
            made = tap_unit(drawing, kind, tap_net, height)
            made.x = at
            made.flip = flip
            return made

        first_flip = False if what == "array" else units[0].flip
        last_flip = False if what == "array" else units[-1].flip
        group = [tap(x, first_flip)]
        x += group[0].width + TAP_GAP
        if what == "array":
            pitch = units["pitch"]
            dummy = units["slots"][0][1]
            origin = x + dummy.width / 2 - pitch / 2
            slot = 0
            for entry in units["slots"]:
                if entry[0] == "unit":
                    entry[1].x = snap(origin + (slot + 0.5) * pitch - entry[1].width / 2)
                    entry[1].flip = False
                    group.append(entry[1])
                    slot += 1
                elif entry[0] == "tap":
                    middle = origin + (slot + entry[1] / 2) * pitch
                    group.append(tap(snap(middle - 500), False))
                    slot += entry[1]
                else:
                    middle = origin + (slot + entry[1] / 2) * pitch
                    shared = entry[2]
                    width = sum(u.width for u in shared) + UNIT_GAP * (len(shared) - 1)
                    at = middle - width / 2
                    for unit in shared:
                        unit.x = snap(at)
                        unit.flip = False
                        group.append(unit)
                        at += unit.width + UNIT_GAP
                    slot += entry[1]
            x = snap(origin + slot * pitch - pitch / 2 + dummy.width / 2) + TAP_GAP
        else:
            run_start = group[0].x
            for unit in units:
                if x + unit.width - run_start > TAP_EVERY and group[-1].kind != "tap":
                    x += TAP_GAP - UNIT_GAP
                    group.append(tap(x, group[-1].flip))
                    x += 1000 + TAP_GAP
                    run_start = group[-1].x
                unit.x = x
                group.append(unit)
                x += unit.width + UNIT_GAP
            x += TAP_GAP - UNIT_GAP
        group.append(tap(x, last_flip))
        x += 1000
        items.extend(group)
        spans.append((kind, group))
        x += GROUP_GAP
    width = x - GROUP_GAP
    shift = -snap(width / 2)
    for item in items:
        item.x += shift
    return items, spans, width


def main():
    try:
        ports, devices = read_devices(CELLS)
        twins, halves = find_twins(devices)
    except ArrangementError as error:
        fail(str(error))
    for name, device in devices.items():
        device["name"] = name
    side_of = {}
    net_twin = {}
    for first, second in halves:
        side_of[first], side_of[second] = 0, 2
        net_twin[first], net_twin[second] = second, first

    drawing = Drawing("hq_otacm")
    rows = build_units(drawing, devices, twins, halves)

    # pins of each row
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
                up = not unit.sd_up if role == "gate" else unit.sd_up
                channel = index + 1 if up else index
                channels[channel].append({"net": net, "x": unit.x + px, "from": "below" if up else "above",
                                          "unit": unit, "role": role, "row": index, "px": px})

    # Metal4 in use, by channel range: pins from above come down on Metal4, trunks join channels
    metal4 = []
    for index, pins in enumerate(channels):
        for pin in pins:
            if pin["from"] == "above" or pin["role"] == "cap":
                metal4.append((pin["x"], index, index))

    # keep trunks off the axis where a pair's halves overlap, for its crossover
    for index, pins in enumerate(channels):
        for first, second in halves:
            left = [pin["x"] for pin in pins if pin["net"] == first]
            right = [pin["x"] for pin in pins if pin["net"] == second]
            if left and right and min(left) < max(right) and min(right) < max(left):
                metal4.extend((x, index, index) for x in range(-1500, 1501, 600))
                break

    def free(x, first, last):
        return all(abs(ox - x) >= LINE + SPACE or last < o1 or first > o2 for ox, o1, o2 in metal4)

    # Trunks: for each net, Metal4 lines between each pair of neighbouring channels it reaches. The two
    # halves of a net take mirrored places, and a shared net takes the axis or a mirrored pair of places.
    xs = {}
    for index, pins in enumerate(channels):
        for pin in pins:
            xs.setdefault((index, pin["net"]), []).append(pin["x"])
    by_net = {}
    for index, net in xs:
        by_net.setdefault(net, []).append(index)
    trunks = []
    for net in sorted(by_net, key=lambda n: (side_of.get(n, 1) == 2, -len(by_net[n]), n)):
        if side_of.get(net) == 2:
            continue
        twin = net_twin.get(net)
        indices = sorted(by_net[net])
        if twin is not None and sorted(by_net.get(twin, [])) != indices:
            fail("%s and %s reach different channels" % (net, twin))
        for a, b in zip(indices, indices[1:]):
            span_a = (min(xs[(a, net)]), max(xs[(a, net)]))
            span_b = (min(xs[(b, net)]), max(xs[(b, net)]))

            def cost(x):
                return sum(max(0, lo - x, x - hi) for lo, hi in (span_a, span_b))

            centre = (max(span_a[0], span_b[0]) + min(span_a[1], span_b[1])) / 2
            candidates = sorted(range(snap(centre) - 80000, snap(centre) + 80000, 100),
                                key=lambda x: (cost(x), abs(x - centre), x))
            for x in candidates:
                if not free(x, a, b):
                    continue
                if x == 0 and twin is None:
                    break
                if abs(x) < (LINE + SPACE) / 2 or not free(-x, a, b):
                    continue
                break
            else:
                fail("no trunk for %s between channels %d and %d" % (net, a, b))
            placed = [(net, x)]
            if x:
                placed.append((twin or net, -x))
            for name, at in placed:
                metal4.append((at, a, b))
                trunks.append((name, at, a, b))
                xs[(a, name)].append(at)
                xs[(b, name)].append(at)
    print("%d trunks on Metal4" % len(trunks))

    # Track levels in each channel. Spans are made symmetric about the axis, a pair whose halves overlap is
    # twisted over two levels, and the levels are filled from the nets fed from below to those fed from
    # above, so that no other net's pin crosses a twisted pair near the axis.
    levels = []
    for index, pins in enumerate(channels):
        nets = sorted({pin["net"] for pin in pins})
        spans = {}
        for net in nets:
            lo, hi = min(xs[(index, net)]), max(xs[(index, net)])
            if hi - lo < 700:
                lo, hi = (lo + hi) / 2 - 350, (lo + hi) / 2 + 350
            spans[net] = (snap(lo - 150), snap(hi + 150))
        above = {}
        for pin in pins:
            above.setdefault(pin["net"], []).append(pin["from"] == "above")
        items = []
        for net in nets:
            lo, hi = spans[net]
            kind = side_of.get(net, 1)
            if kind == 2:
                if net_twin[net] not in spans:
                    fail("%s has pins in channel %d and %s has none" % (net, index, net_twin[net]))
                continue
            if kind == 1:
                reach = max(-lo, hi)
                spans[net] = (-reach, reach)
                items.append({"nets": [net], "twisted": False, "spans": [spans[net]], "from": above[net]})
                continue
            twin = net_twin[net]
            if twin not in spans:
                fail("%s has pins in channel %d and %s has none" % (net, index, twin))
            tlo, thi = spans[twin]
            lo, hi = min(lo, -thi), max(hi, -tlo)
            spans[net], spans[twin] = (lo, hi), (-hi, -lo)
            twisted = not (hi + PITCH <= -hi or -lo + PITCH <= lo)
            item = {"nets": [net, twin], "twisted": twisted, "from": above[net] + above[twin]}
            if twisted:
                reach = max(-lo, hi)
                item["spans"] = [(-reach, reach)]
            else:
                item["spans"] = [(lo, hi), (-hi, -lo)]
            items.append(item)
        for item in items:
            share = sum(item["from"]) / len(item["from"])
            item["key"] = (share, (1 if share <= 0.5 else -1) if item["twisted"] else 0, item["nets"][0])
        occupied = []
        floor = 0
        level_of = {}
        twists = []

        def fits(level, ranges):
            if level >= len(occupied):
                return True
            return all(r[1] + PITCH <= s[0] or s[1] + PITCH <= r[0] for r in ranges for s in occupied[level])

        for item in sorted(items, key=lambda i: i["key"]):
            need = 2 if item["twisted"] else 1
            level = floor
            if item["twisted"]:
                level = max(floor, len(occupied))
            while not all(fits(level + k, item["spans"]) for k in range(need)):
                level += 1
            while len(occupied) < level + need:
                occupied.append([])
            for k in range(need):
                occupied[level + k].extend(item["spans"])
            if item["twisted"]:
                p_net, n_net = item["nets"]
                twists.append({"p": p_net, "n": n_net, "low": level, "high": level + 1,
                               "span": item["spans"][0], "x": 0})
                floor = level + 2
            for net in item["nets"]:
                level_of[net] = level
        levels.append({"level": level_of, "count": len(occupied), "spans": spans, "twists": twists})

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

    def twist_of(index, net):
        for twist in levels[index]["twists"]:
            if net in (twist["p"], twist["n"]):
                return twist
        return None

    def level_y(index, net, x):
        twist = twist_of(index, net)
        if twist is None:
            return track_y[index][levels[index]["level"][net]]
        left = x < twist["x"]
        low = left == (net == twist["p"])
        return track_y[index][twist["low"] if low else twist["high"]]

    def pin_y(pin):
        row = placed_rows[pin["row"]]
        unit = pin["unit"]
        if pin["role"] == "cap":
            return row["edge"] + unit.pin_y(pin["px"], unit.sd_up)
        bottom = active_bottom(row, unit)
        if pin["role"] == "gate":
            return bottom - 360 if unit.sd_up else bottom + unit.height + 360
        if pin["role"] == "tap":
            return bottom + unit.height - 300 if unit.sd_up else bottom + 300
        return bottom + unit.height + 200 if unit.sd_up else bottom - 200

    # Crossovers: the P half rises on Metal2 at the twist, the N half crosses over it on Metal4. The twist
    # goes as near the axis as the other wires allow.
    for index, pins in enumerate(channels):
        for twist in levels[index]["twists"]:
            y_low, y_high = track_y[index][twist["low"]], track_y[index][twist["high"]]
            wires = []
            for pin in pins:
                layer = "Metal4" if pin["from"] == "above" else "Metal2"
                py = pin_y(pin)
                ty = level_y(index, pin["net"], pin["x"])
                if pin["net"] in (twist["p"], twist["n"]):
                    ty = y_low if py < y_low else y_high
                wires.append((layer, pin["net"], pin["x"], min(py, ty) - LINE / 2, max(py, ty) + LINE / 2))
            for net, at, a, b in trunks:
                if a <= index <= b:
                    wires.append(("Metal4", net, at, track_y[index][0] - PITCH, track_y[index][-1] + PITCH))

            def clear(x0):
                for layer, net, wx, bottom, top in wires:
                    if top <= y_low - LINE / 2 - SPACE or bottom >= y_high + LINE / 2 + SPACE:
                        continue
                    distance = abs(wx - x0)
                    if layer == "Metal4" and distance < TWIST + LINE + SPACE:
                        return False
                    if layer == "Metal2" and net == twist["n"] and distance < TWIST + 100:
                        return False
                    if layer == "Metal2" and net != twist["n"] and 0 < distance < LINE + SPACE:
                        return False
                    if layer == "Metal2" and net != twist["p"] and distance == 0:
                        return False
                return True

            for x0 in sorted(range(-8000, 8001, 10), key=lambda v: (abs(v), v)):
                if clear(x0):
                    twist["x"] = x0
                    break
            else:
                near = sorted((w[0], w[1], round(w[2]), round(w[3]), round(w[4])) for w in wires if abs(w[2]) < 4000)
                fail("no crossover for %s and %s in channel %d (levels at %d and %d, wires %s)"
                     % (twist["p"], twist["n"], index, y_low, y_high, near))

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
            x = pin["x"]
            ty = level_y(index, net, x)
            py = pin_y(pin)
            low, high = min(py, ty) - 150, max(py, ty) + 150
            if pin["role"] == "cap":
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
            cut("Via1", x, py)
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
        y1, y2 = level_y(a, net, x), level_y(b, net, x)
        drawing.box("Metal4", x - LINE / 2, y1 - 150, x + LINE / 2, y2 + 150)
        cut("Via3", x, y1)
        cut("Via3", x, y2)

    # tracks on Metal3, twisted pairs in two pieces each with their crossover
    tracks = []
    for index in range(len(channels)):
        for net, (x1, x2) in levels[index]["spans"].items():
            twist = twist_of(index, net)
            if twist is None:
                pieces = [(x1, x2, level_y(index, net, x1))]
            else:
                x0 = twist["x"]
                lo, hi = twist["span"]
                low, high = track_y[index][twist["low"]], track_y[index][twist["high"]]
                if net == twist["p"]:
                    pieces = [(lo, x0 + 150, low), (x0 - 150, hi, high)]
                else:
                    pieces = [(lo, x0 - TWIST + 150, high), (x0 + TWIST - 150, hi, low)]
            for px1, px2, ty in pieces:
                drawing.box("Metal3", px1, ty - LINE / 2, px2, ty + LINE / 2)
                tracks.append((px2 - px1, net, px1, px2, ty))
        for twist in levels[index]["twists"]:
            x0 = twist["x"]
            low, high = track_y[index][twist["low"]], track_y[index][twist["high"]]
            cut("Via2", x0, low)
            cut("Via2", x0, high)
            drawing.box("Metal2", x0 - LINE / 2, low - 150, x0 + LINE / 2, high + 150)
            cut("Via3", x0 - TWIST, high)
            drawing.box("Metal4", x0 - TWIST - LINE / 2, low - 150, x0 - TWIST + LINE / 2, high + 150)
            drawing.box("Metal4", x0 - TWIST - LINE / 2, low - 150, x0 + TWIST + LINE / 2, low + 150)
            cut("Via3", x0 + TWIST, low)
            if x0:
                print("note: %s and %s cross %.2f um off the axis in channel %d"
                      % (twist["p"], twist["n"], x0 / 1000.0, index))
    print("%d twisted pairs" % sum(len(level["twists"]) for level in levels))

    # port labels on the longest track of each port
    for port in ports:
        candidates = [track for track in tracks if track[1] == port]
        if not candidates:
            fail("port %s has no wire" % port)
        _, _, x1, x2, ty = max(candidates)
        middle = (x1 + x2) / 2
        drawing.box("Metal3.pin", middle - 400, ty - LINE / 2, middle + 400, ty + LINE / 2)
        text = pya.Text(port, pya.Trans(pya.Point(snap(middle), snap(ty))))
        drawing.top.shapes(drawing.layers["Metal3.pin"]).insert(text)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    bbox = drawing.top.dbbox()
    print("wrote %s, %.1f x %.1f um" % (OUTPUT, bbox.width(), bbox.height()))


main()
