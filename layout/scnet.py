# Switched-capacitor network drawing

import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

from drawing import CUT, Drawing, fail, snap, um  # noqa: E402
from sc_arrays import ArrangementError, arrange, describe, group_capacitors, read_network  # noqa: E402

CELLS = os.path.join(ROOT, "cells")

# drawing rules, nm
LINE = 300          # Metal2 to Metal4 routing width
PITCH = 600         # routing pitch
MARGIN = 600        # Metal5 bottom plate beyond the MIM (Mim_c)
ROW_GAP = 3600      # MIM to MIM between rows, room for a VSS strip with M5.f to both plates
GAP_LEAST = 6000    # MIM to MIM between columns, so a top plate tab keeps TM1.b and MIM.e
TRACK_CLEAR = 2100  # MIM edge to the nearest track of a gap
TAB_DY = 2500       # tabs into a gap sit this far above (facing right) or below (facing left) a unit's middle
TWIST = 1200        # half width of a twisted pair's crossover on the axis
AXIS_CLEAR = 2500   # switch pins keep this far off the axis, clear of the crossovers
UNIT_GAP = 700      # between devices of one row
TAP_GAP = 800       # between a tap and a device
GROUP_GAP = 2600    # between an NMOS group and an NWell
TAP_EVERY = 15000   # longest reach from a device to its group's nearest tap, inside LU.b
WELL_MARGIN = 400   # NWell around the PMOS active areas


def natural(name):
    stem, _, index = name.rpartition("_")
    return (stem, int(index) if index.isdigit() else 10 ** 6, index)


def stretch(net, xs, sharing):
    """Span of a trunk, lengthened to fit a port label where the level holds this net alone."""
    x1, x2 = min(xs), max(xs)
    if len(sharing) == 1 and x2 - x1 < 8000:
        middle = (x1 + x2) / 2
        x1, x2 = snap(middle - 4000), snap(middle + 4000)
    return x1, x2


# nets and their twins
def net_sides(pairs, caps, ports):
    """P or N side of every net that has a twin, and the twin of each."""
    side, twin = {}, {}
    for first, second, _ in pairs:
        p_cap = next(c for n, c in sorted(caps.items()) if n.startswith("x%s_" % first))
        n_cap = next(c for n, c in sorted(caps.items()) if n.startswith("x%s_" % second))
        for terminal in ("top", "bottom"):
            side[p_cap[terminal]], side[n_cap[terminal]] = "P", "N"
            twin[p_cap[terminal]], twin[n_cap[terminal]] = n_cap[terminal], p_cap[terminal]
    for port in ports:
        other = port[:-1] + {"P": "N", "N": "P"}.get(port[-1], "")
        if port in side or other == port[:-1] or other not in ports or other in side:
            continue
        side[port] = port[-1]
        twin[port] = other
    return side, twin


# cap units with their connections
def cap_unit(drawing, w, l, x, y, top_dir, nets, tab_y=None):
    """One capacitor centred on (x, y). Returns its tabs: (net, kind, direction, y, pad x). tab_y gives the
    height of the tab facing each direction, a unit's own by default."""
    cell = drawing.pcell("cmim", {"w": um(w), "l": um(l)})
    drawing.place(cell, x - w / 2, y - l / 2)
    if nets is None:
        return []
    tabs = []
    for kind, direction in (("top", top_dir), ("bottom", -top_dir)):
        edge = x + direction * w / 2
        ty = tab_y[direction] if tab_y else y + (TAB_DY if direction > 0 else -TAB_DY)

        def box(layer, d1, d2, half):
            drawing.box(layer, edge + direction * d1, ty - half, edge + direction * d2, ty + half)

        if kind == "top":
            # top plate out through TopVia1 and Via4, clear of the bottom plate
            box("TopMetal1", -1000, 4000, 1000)
            box("TopVia1", 3090, 3510, 210)
            box("Metal5", 2800, 3800, 500)
            box("Via4", 3205, 3395, 95)
            box("Metal4", 3050, 3550, 150)
            pad = edge + direction * 3300
        else:
            # bottom plate tab with its Via4
            box("Metal5", 0, 2000, 500)
            box("Via4", 1510, 1700, 95)
            box("Metal4", 1355, 1855, 150)
            pad = edge + direction * 1605
        drawing.cut("Via3", pad, ty)
        tabs.append((nets[kind], kind, direction, ty, pad))
    return tabs


# switch devices
class Unit:
    def __init__(self, kind, width, height, draw):
        self.kind = kind
        self.width = width
        self.height = height
        self.draw = draw
        self.pins = []        # (net, x offset, role): role "sd", "gate" or "tap"
        self.x = 0


def mos_unit(drawing, device, nets, reverse):
    kind, fingers = device["kind"], device["ng"]
    cell = drawing.pcell(kind, {"w": um(device["w"]), "l": um(device["l"]), "ng": str(fingers)})
    active, gates, strips = drawing.mos_parts(cell, kind, fingers)
    roles = (["s", "d"] * (fingers + 1))[:fingers + 1]
    if reverse:
        roles = list(reversed(roles))
    gate_x = snap((gates[0][0] + gates[-1][1]) / 2)
    if fingers % 2 == 0:
        gate_x = snap((gates[fingers // 2 - 1][1] + gates[fingers // 2][0]) / 2)
    height = active.height()
    bar = (gates[0][0] - 100, gates[-1][1] + 100)
    offset = -active.left

    def draw(x, y, pins_down):
        drawing.place(cell, x + offset, y - active.bottom)
        top, bottom = y + height, y
        if pins_down:
            pad = (bottom - 400, bottom + 100)
            poly = (top + 160, top + 560)
        else:
            pad = (top - 100, top + 400)
            poly = (bottom - 560, bottom - 160)
        for sx in strips:
            drawing.box("Metal1", x + offset + sx - 150, pad[0], x + offset + sx + 150, pad[1])
        drawing.box("GatPoly", x + offset + bar[0], poly[0], x + offset + bar[1], poly[1])
        middle = (poly[0] + poly[1]) / 2
        drawing.box("Metal1", x + offset + bar[0], middle - 130, x + offset + bar[1], middle + 130)
        for gl, gr in gates:
            drawing.cut("Cont", x + offset + (gl + gr) / 2, middle, 160)

    unit = Unit(kind, active.width(), height, draw)
    unit.pins = [(nets[device[r]], offset + sx, "sd") for r, sx in zip(roles, strips)]
    unit.pins.append((nets[device["g"]], offset + gate_x, "gate"))
    return unit


def tap_unit(drawing, kind, net, height):
    height = max(height, 1000)
    cell = drawing.pcell("ptap1" if kind == "nmos" else "ntap1", {"w": "1u", "l": um(height)})
    metal = drawing.boxes(cell, "Metal1")
    if not metal:
        fail("the %s tap has no Metal1" % kind)
    reach = (min(b.bottom for b in metal), max(b.top for b in metal))

    def draw(x, y, pins_down):
        drawing.place(cell, x, y)

    unit = Unit("tap", 1000, height, draw)
    unit.pins = [(net, 500, "tap")]
    unit.well = kind
    unit.metal = reach
    return unit


def switch_units(drawing, switch, children, reverse):
    """The NMOS and PMOS units of one switch, on the cell's nets."""
    nets = dict(switch["nets"])
    units = []
    for device in children[switch["kind"]]:
        units.append(mos_unit(drawing, device, nets, reverse))
    return units


class Network:
    def __init__(self, name):
        self.name = name
        self.output = os.path.join(ROOT, "build", "gds", name + ".gds")
        try:
            self.ports, self.caps, self.switches, self.children = read_network(CELLS, name)
            self.pairs, self.fraction, (self.unit_w, self.unit_l) = group_capacitors(self.caps)
        except ArrangementError as error:
            fail(str(error))
        self.side, self.twin = net_sides(self.pairs, self.caps, self.ports)
        self.drawing = Drawing(name)
        self.wires = []         # (net, x1, x2, y) of the horizontal lines, for the port labels

    # array geometry
    def arrange(self):
        uw, ul = self.unit_w, self.unit_l
        self.row_pitch = ul + ROW_GAP
        fraction_height = 0.0
        if self.fraction:
            frac = self.caps["x%s_f" % self.fraction[0]]
            self.frac_w, self.frac_l = frac["w"], frac["l"]
            if self.frac_w > uw:
                fail("the fractional unit is wider than a unit")
            # rows of its column that it blocks, keeping 1.2 um of Metal5 to the dummies there
            fraction_height = (self.frac_l + ul + 4 * MARGIN + 1200) / self.row_pitch - 1
        try:
            self.plan = arrange(self.pairs, fraction_height, (uw + GAP_LEAST + 1000, self.row_pitch))
        except ArrangementError as error:
            fail(str(error))
        print("array %d rows x %d columns a half:" % (self.plan["rows"], self.plan["half_columns"]))
        for line in describe(self.plan):
            print("  " + line)

        # column orientation: odd columns turn the top plate to the axis
        half = self.plan["half_columns"]
        self.top_dir = {}
        for column in range(-(half + 1), half + 2):
            if column == 0:
                continue
            inward = 1 if column < 0 else -1
            self.top_dir[column] = inward if abs(column) % 2 else -inward

        # nets of each gap, from the units beside it
        self.devices = {}
        for name, cap in self.caps.items():
            self.devices.setdefault(name.rsplit("_", 1)[0][1:], cap)
        gap_nets = {}
        for (column, row), token in self.plan["grid"].items():
            if not isinstance(token, tuple):
                continue
            device = self.devices[token[1]]
            self.gap_record(gap_nets, column, device)
        if self.fraction:
            for column, device in ((-(half + 1), self.fraction[0]), (half + 1, self.fraction[1])):
                self.gap_record(gap_nets, column, self.devices[device])
        self.gap_nets = gap_nets
        widest = max(len(info["nets"]) for info in gap_nets.values())
        self.gap = max(GAP_LEAST, 2 * TRACK_CLEAR + widest * PITCH)
        self.gap = snap(self.gap / 100) * 100
        self.pitch = uw + self.gap
        print("column pitch %.3f um, row pitch %.3f um, at most %d tracks a gap"
              % (self.pitch / 1000, self.row_pitch / 1000, widest))

    def gap_record(self, gap_nets, column, device):
        for kind in ("top", "bottom"):
            direction = self.top_dir[column] if kind == "top" else -self.top_dir[column]
            gap = column if direction > 0 else column - 1
            gap_nets.setdefault(gap, {"kind": kind, "nets": set()})
            if gap_nets[gap]["kind"] != kind:
                fail("gap right of column %d holds both top and bottom plates" % gap)
            gap_nets[gap]["nets"].add(device[kind])

    def x_of(self, column):
        return column * self.pitch

    def y_of(self, row):
        return (row - (self.plan["rows"] - 1) / 2) * self.row_pitch

    # capacitors, tabs, gap tracks, shields and dummies
    def draw_array(self):
        d = self.drawing
        uw, ul = self.unit_w, self.unit_l
        half, rows = self.plan["half_columns"], self.plan["rows"]
        names = {}
        for name in sorted(self.caps, key=natural):
            names.setdefault(name.rsplit("_", 1)[0][1:], []).append(name)
        placed = []
        tabs = {}
        for (column, row), token in sorted(self.plan["grid"].items()):
            x, y = self.x_of(column), self.y_of(row)
            if token in ("dummy", "filler"):
                cap_unit(d, uw, ul, x, y, 1, None)
                continue
            if token == "empty":
                continue
            device = token[1]
            units = [n for n in names[device] if not n.endswith("_f")]
            if not units:
                fail("%s has more slots than units" % device)
            name = units[0]
            names[device].remove(name)
            placed.append(name)
            cap = self.caps[name]
            for tab in cap_unit(d, uw, ul, x, y, self.top_dir[column], cap):
                tabs.setdefault(self.gap_of(column, tab[2]), []).append(tab)
        if self.fraction:
            middle = self.plan["fractions"]["P"][1]
            # The fractional unit spans rows, so its tabs take the heights that a unit's would in the row
            # nearest its middle, to keep TM1.b to the tabs of the column beside it.
            centre = self.y_of(middle)
            tab_y = {}
            for direction in (1, -1):
                heights = [self.y_of(r) + direction * TAB_DY for r in range(rows)]
                heights = [h for h in heights if abs(h - centre) + 1000 <= self.frac_l / 2 - 500]
                if not heights:
                    fail("the fractional unit is too short for the tabs of its rows")
                tab_y[direction] = min(heights, key=lambda h: (abs(h - centre), h))
            for column, device in ((-(half + 1), self.fraction[0]), (half + 1, self.fraction[1])):
                name = "x%s_f" % device
                names[device].remove(name)
                placed.append(name)
                cap = self.caps[name]
                for tab in cap_unit(d, cap["w"], cap["l"], self.x_of(column), centre,
                                    self.top_dir[column], cap, tab_y):
                    tabs.setdefault(self.gap_of(column, tab[2]), []).append(tab)
        left = [n for names_left in names.values() for n in names_left]
        if left or len(placed) != len(self.caps):
            fail("capacitors not drawn: %s" % ", ".join(left))
        print("%d capacitors drawn, each once" % len(placed))

        # tracks of each gap, mirrored about the axis with the twin nets
        self.tracks = {}
        for gap, info in sorted(self.gap_nets.items()):
            if gap >= 0:
                continue
            order = sorted(info["nets"], key=lambda n: (self.side.get(n, "Z"), n))
            self.tracks[gap] = order
            self.tracks[-gap - 1] = [self.twin.get(n, n) for n in reversed(order)]
            if set(self.tracks[-gap - 1]) != self.gap_nets[-gap - 1]["nets"]:
                fail("gap %d is not the mirror of gap %d" % (-gap - 1, gap))
        self.band_links = {"top": [], "bottom": []}
        top_edge = self.y_of(rows) + ul / 2 + MARGIN
        bottom_edge = self.y_of(-1) - ul / 2 - MARGIN
        self.array_edges = (bottom_edge, top_edge)
        for gap, order in sorted(self.tracks.items()):
            kind = self.gap_nets[gap]["kind"]
            centre = (gap + 0.5) * self.pitch
            xs = {net: snap(centre + (k - (len(order) - 1) / 2) * PITCH) for k, net in enumerate(order)}
            span = {}
            for net, _, direction, ty, pad in tabs.get(gap, []):
                x = xs[net]
                d.box("Metal3", min(x, pad) - 250, ty - LINE / 2, max(x, pad) + 250, ty + LINE / 2)
                d.cut("Via2", x, ty)
                span.setdefault(net, []).append(ty)
            for net, x in xs.items():
                if net not in span:
                    fail("net %s has a track but no tab in gap %d" % (net, gap))
                if kind == "top":
                    y1, y2 = min(span[net]) - LINE / 2, top_edge + 800 + LINE / 2
                    entry = top_edge + 800
                else:
                    y1, y2 = bottom_edge - 800 - LINE / 2, max(span[net]) + LINE / 2
                    entry = bottom_edge - 800
                d.box("Metal2", x - LINE / 2, y1, x + LINE / 2, y2)
                d.cut("Via2", x, entry)
                self.band_links[kind].append({"net": net, "x": x, "y": entry, "from": "array"})

            # VSS shields under both edges of a gap of top plates
            if kind == "top":
                for column, sign in ((gap, 1), (gap + 1, -1)):
                    edge = self.x_of(column) + sign * uw / 2
                    d.box("Metal4", edge - sign * 200, self.y_of(-1) - 500, edge + sign * 800, self.y_of(rows) + 500)
                    for row in (-1, rows):
                        d.cut("Via4", edge + sign * 200, self.y_of(row))
        print("%d gaps, %d tracks" % (len(self.tracks), sum(len(o) for o in self.tracks.values())))

        # VSS strips between the rows, cut round the fractional units, end to end on the ring columns
        for row in range(-1, rows):
            low, high = self.y_of(row) + ul / 2 + MARGIN + 600, self.y_of(row + 1) - ul / 2 - MARGIN - 600
            cuts = []
            if self.fraction:
                centre = self.y_of(self.plan["fractions"]["P"][1])
                if abs((low + high) / 2 - centre) < self.frac_l / 2 + MARGIN + 600 + (high - low) / 2:
                    for column in (-(half + 1), half + 1):
                        middle = self.x_of(column)
                        cuts.append((middle - self.frac_w / 2 - MARGIN - 600, middle + self.frac_w / 2 + MARGIN + 600))
            x = self.x_of(-(half + 2))
            for cut1, cut2 in sorted(cuts) + [(self.x_of(half + 2), None)]:
                d.box("Metal5", x, low, cut1, high)
                x = cut2

        # dummies: plates joined down each column and along the ring rows, top plates tied in the ring gaps
        grid = self.plan["grid"]
        tied = {"dummy", "filler"}
        for (column, row), token in grid.items():
            if token not in tied:
                continue
            x, y = self.x_of(column), self.y_of(row)
            if grid.get((column, row + 1)) in tied:
                y2 = self.y_of(row + 1)
                d.box("Metal5", x - uw / 2 - MARGIN, y + ul / 2, x + uw / 2 + MARGIN, y2 - ul / 2)
                d.box("TopMetal1", x - 1000, y, x + 1000, y2)
            if row in (-1, rows) and grid.get((column + 1, row)) in tied:
                x2 = self.x_of(column + 1)
                d.box("Metal5", x + uw / 2, y - ul / 2 - MARGIN, x2 - uw / 2, y + ul / 2 + MARGIN)
                d.box("TopMetal1", x, y - 1000, x2, y + 1000)
                d.cut("TopVia1", (x + x2) / 2, y, 420)

    def gap_of(self, column, direction):
        return column if direction > 0 else column - 1

    # switch rows, bands of trunks and the clock lines
    def draw_side(self, which):
        """which: "top" for the NMOS switches beside the virtual grounds, "bottom" for the transmission gates."""
        d = self.drawing
        sign = 1 if which == "top" else -1
        kind = "hq_nsw" if which == "top" else "hq_tg"
        switches = {n: s for n, s in self.switches.items() if s["kind"] == kind}
        if any(s["kind"] not in ("hq_nsw", "hq_tg") for s in self.switches.values()):
            fail("only hq_nsw and hq_tg switches can be drawn")

        # sides of the switches, and the twin of each left one
        left, centre, twins = [], [], {}
        for name in sorted(switches):
            nets = {v for k, v in switches[name]["nets"].items() if k in ("A", "B")}
            sides = {self.side.get(n) for n in nets} - {None}
            if sides == {"P"}:
                left.append(name)
            elif sides != {"N"}:
                centre.append(name)
        for name in left:
            mapped = {k: (self.twin.get(v, v) if k in ("A", "B") else v) for k, v in switches[name]["nets"].items()}
            found = [n for n in switches if n not in left and switches[n]["nets"] == mapped]
            if len(found) != 1:
                fail("%s has no mirrored twin" % name)
            twins[name] = found[0]
        right = set(twins.values())
        stray = set(switches) - set(left) - set(centre) - right
        if stray:
            fail("switches on the N side without a P twin: %s" % ", ".join(sorted(stray)))

        # forbidden places for the signal pins: the gap tracks and the axis
        tracks = [link["x"] for link in self.band_links[which]]

        def clear(xs):
            return all(abs(x) >= AXIS_CLEAR and all(abs(x - t) >= PITCH for t in tracks) for x in xs)

        def sd_xs(unit, x):
            return [x + px for _, px, role in unit.pins if role == "sd"]

        # groups from the axis outwards: NMOS with their taps, then PMOS in a well with theirs
        def groups_of(names, reverse):
            nmos, pmos = [], []
            for name in names:
                for unit in switch_units(d, switches[name], self.children, reverse):
                    (nmos if unit.kind == "nmos" else pmos).append(unit)
            return [(tap, units) for units, tap in ((nmos, "nmos"), (pmos, "pmos")) if units]

        def lay(groups, start, direction):
            """Place groups outwards from start (direction -1 to the left), a tap at both ends of a group and
            no device further than TAP_EVERY from one. Returns placed units and the end."""
            state = {"x": start, "previous": None, "tap": None}
            placed = []

            def put(unit):
                x = state["x"]
                if state["previous"] is not None:
                    x += direction * (TAP_GAP if "tap" in (unit.kind, state["previous"].kind) else UNIT_GAP)
                while True:
                    left_x = x if direction > 0 else x - unit.width
                    if unit.kind == "tap" or clear(sd_xs(unit, left_x)):
                        break
                    x += direction * 100
                unit.x = left_x
                placed.append(unit)
                if unit.kind == "tap":
                    state["tap"] = left_x + unit.width / 2
                state["x"] = left_x + unit.width if direction > 0 else left_x
                state["previous"] = unit

            for tap_kind, units in groups:
                height = max(u.height for u in units)
                net = "VSS" if tap_kind == "nmos" else "VDD"
                put(tap_unit(d, tap_kind, net, height))
                for unit in units:
                    if abs(state["x"] + direction * (UNIT_GAP + unit.width) - state["tap"]) > TAP_EVERY:
                        put(tap_unit(d, tap_kind, net, height))
                    put(unit)
                put(tap_unit(d, tap_kind, net, height))
                state["x"] += direction * GROUP_GAP
                state["previous"] = None
            return placed, state["x"]

        centre_units, centre_end = lay(groups_of(centre, False), AXIS_CLEAR, 1)
        start = max(AXIS_CLEAR, centre_end)
        left_units, left_end = lay(groups_of(left, False), -start, -1)

        # the N side is the mirror of the P side, device by device
        mirrored = [u for _, units in groups_of([twins[n] for n in left], True) for u in units]
        left_devices = [u for u in left_units if u.kind != "tap"]
        if len(mirrored) != len(left_devices):
            fail("the N side switches differ from the P side")
        right_units = []
        for unit in left_units:
            if unit.kind == "tap":
                twin = tap_unit(d, unit.well, unit.pins[0][0], unit.height)
            else:
                twin = mirrored[left_devices.index(unit)]
            twin.x = -unit.x - unit.width
            right_units.append(twin)
        units = left_units + centre_units + right_units
        if any(not clear(sd_xs(u, u.x)) for u in right_units if u.kind != "tap"):
            fail("a mirrored switch pin lands on a track")
        ring = (self.plan["half_columns"] + 2) * self.pitch
        extent = max(abs(left_end), centre_end)
        if extent > ring - self.unit_w / 2:
            fail("the %s switch row (%.1f um) reaches the ring's tie" % (which, extent / 1000))

        # band levels, then the row beyond them
        edge = self.array_edges[1] if which == "top" else self.array_edges[0]
        links = list(self.band_links[which])
        row_links = []
        for unit in units:
            for net, px, role in unit.pins:
                if role == "sd":
                    row_links.append({"net": net, "x": unit.x + px, "from": "row"})
        levels, order = self.levels(links + row_links)
        band_top = edge + sign * (1800 + PITCH * (order - 1))
        pin_y = band_top + sign * 1500
        for link in row_links:
            link["y"] = pin_y
        links += row_links
        active_edge = pin_y + sign * 200
        tallest = max(u.height for u in units)

        # draw the devices, the wells and the pins
        gate_links = []
        for unit in units:
            bottom = active_edge if which == "top" else active_edge - unit.height
            unit.draw(unit.x, bottom, which == "top")
            far = bottom + unit.height if which == "top" else bottom
            for net, px, role in unit.pins:
                x = unit.x + px
                if role == "sd":
                    d.cut("Via1", x, pin_y)
                    d.box("Metal2", x - LINE / 2, pin_y - 250, x + LINE / 2, pin_y + 250)
                    d.cut("Via2", x, pin_y)
                elif role == "gate":
                    y = far + sign * 360
                    d.cut("Via1", x, y)
                    d.box("Metal2", x - LINE / 2, y - 250, x + LINE / 2, y + 250)
                    d.cut("Via2", x, y)
                    gate_links.append({"net": net, "x": x, "y": y})
                else:
                    y = bottom + (unit.metal[1] - 200 if which == "top" else unit.metal[0] + 200)
                    d.cut("Via1", x, y)
                    d.box("Metal2", x - LINE / 2, y - 250, x + LINE / 2, y + 250)
                    d.cut("Via2", x, y)
                    gate_links.append({"net": net, "x": x, "y": y})
        for group in self.well_groups(units):
            x1 = min(u.x for u in group) - 240 - WELL_MARGIN
            x2 = max(u.x + u.width for u in group) + 240 + WELL_MARGIN
            y1 = active_edge if which == "top" else active_edge - max(u.height for u in group)
            y2 = y1 + max(u.height for u in group)
            d.box("NWell", x1, y1 - 240 - WELL_MARGIN, x2, y2 + 240 + WELL_MARGIN)
        print("%s row: %d switches, %d units and taps, %.1f um wide"
              % (which, len(switches), len(units), 2 * extent / 1000))

        # signal band
        self.draw_band(which, links, levels)

        # clock band beyond the gates, with the ring's tie to VSS
        clock_base = active_edge + sign * (tallest + 560 + 1500)
        for x in (-ring, ring):
            gate_links.append({"net": "VSS", "x": x, "y": None, "ring": True})
        clock_levels, _ = self.levels(gate_links, twisted=False)
        ys = {}
        for net, level in clock_levels.items():
            ys[net] = clock_base + sign * PITCH * level[0]
        for link in gate_links:
            ly = ys[link["net"]]
            x = link["x"]
            if link.get("ring"):
                ring_y = self.y_of(self.plan["rows"] if which == "top" else -1)
                d.cut("Via4", x, ring_y)
                d.box("Metal4", x - 250, min(ring_y, ly) - 250, x + 250, max(ring_y, ly) + 250)
                d.cut("Via3", x, ly)
                d.box("Metal3", x - 250, ly - 250, x + 250, ly + 250)
                d.cut("Via2", x, ly)
                continue
            d.box("Metal3", x - LINE / 2, min(link["y"], ly) - 150, x + LINE / 2, max(link["y"], ly) + 150)
            d.cut("Via2", x, ly)
        spans = {}
        for link in gate_links:
            spans.setdefault(link["net"], []).append(link["x"])
        self.clock[which] = {"ys": ys, "spans": spans}

    def well_groups(self, units):
        groups, current = [], []
        for unit in sorted(units, key=lambda u: u.x):
            is_p = unit.kind == "pmos" or (unit.kind == "tap" and unit.well == "pmos")
            if is_p:
                current.append(unit)
            elif current:
                groups.append(current)
                current = []
        if current:
            groups.append(current)
        return groups

    def levels(self, links, twisted=True):
        """Level of every net in a band: twisted pairs first, then pairs sharing a level, then the rest."""
        spans = {}
        for link in links:
            spans.setdefault(link["net"], []).append(link["x"])
        done, items = set(), []
        from_array = {link["net"] for link in links if link.get("from") == "array"}
        for net in sorted(spans, key=lambda n: (n not in from_array, n)):
            if net in done:
                continue
            other = self.twin.get(net)
            if twisted and other in spans and self.side.get(net) == "P":
                a = (min(spans[net]), max(spans[net]))
                b = (min(spans[other]), max(spans[other]))
                if a[1] + PITCH < b[0] or b[1] + PITCH < a[0]:
                    items.append(("shared", net, other))
                else:
                    items.append(("twisted", net, other))
                done |= {net, other}
            elif twisted and other in spans and self.side.get(net) == "N":
                continue
            else:
                items.append(("single", net))
                done.add(net)
        levels = {}
        count = 0
        for item in items:
            if item[0] == "twisted":
                levels[item[1]] = (count, count + 1, "P")
                levels[item[2]] = (count, count + 1, "N")
                count += 2
            elif item[0] == "shared":
                levels[item[1]] = levels[item[2]] = (count,)
                count += 1
            else:
                levels[item[1]] = (count,)
                count += 1
        return levels, count

    def draw_band(self, which, links, levels):
        d = self.drawing
        sign = 1 if which == "top" else -1
        edge = self.array_edges[1] if which == "top" else self.array_edges[0]
        base = edge + sign * 1800

        def level_y(net, x):
            level = levels[net]
            if len(level) == 1:
                return base + sign * PITCH * level[0]
            low, high, half = level
            on_low = (x < 0) == (half == "P")
            return base + sign * PITCH * (low if on_low else high)

        spans = {}
        for link in links:
            x, ly = link["x"], level_y(link["net"], link["x"])
            if "y" not in link:
                fail("pin of %s at %.3f um has no place" % (link["net"], x / 1000))
            d.box("Metal3", x - LINE / 2, min(link["y"], ly) - 150, x + LINE / 2, max(link["y"], ly) + 150)
            d.cut("Via2", x, ly)
            spans.setdefault(link["net"], []).append(x)

        # trunks, twisted pairs crossing on the axis
        for net, xs in spans.items():
            level = levels[net]
            if len(level) == 1:
                y = level_y(net, xs[0])
                x1, x2 = stretch(net, xs, [n for n, v in levels.items() if v == level])
                d.box("Metal2", x1 - 150, y - LINE / 2, x2 + 150, y + LINE / 2)
                self.wires.append((net, x1, x2, y))
                continue
            low = base + sign * PITCH * level[0]
            high = base + sign * PITCH * level[1]
            left, right = level_y(net, -1), level_y(net, 1)
            if min(xs) > 0 or max(xs) < 0:
                fail("%s is twisted but stays on one side" % net)
            if level[2] == "P":
                d.box("Metal2", min(xs) - 150, left - LINE / 2, 150, left + LINE / 2)
                d.box("Metal2", -150, right - LINE / 2, max(xs) + 150, right + LINE / 2)
                d.box("Metal3", -LINE / 2, min(low, high) - 150, LINE / 2, max(low, high) + 150)
                d.cut("Via2", 0, left)
                d.cut("Via2", 0, right)
            else:
                d.box("Metal2", min(xs) - 150, left - LINE / 2, -TWIST + 150, left + LINE / 2)
                d.box("Metal2", TWIST - 150, right - LINE / 2, max(xs) + 150, right + LINE / 2)
                for x, y in ((-TWIST, left), (TWIST, right)):
                    d.cut("Via2", x, y)
                    d.box("Metal3", x - 200, y - 200, x + 200, y + 200)
                    d.cut("Via3", x, y)
                d.box("Metal4", -TWIST - 150, left - 150, TWIST + 150, left + 150)
                d.box("Metal4", TWIST - 150, min(left, right) - 150, TWIST + 150, max(left, right) + 150)
            self.wires.append((net, min(xs), -TWIST, left))
            self.wires.append((net, TWIST, max(xs), right))
        print("%s band: %d levels for %d nets" % (which, len({v[0] for v in levels.values()} |
                                                             {v[1] for v in levels.values() if len(v) > 1}),
                                                  len(spans)))

    def join_clocks(self):
        """Clock lines that both sides use meet in a line beyond the left end of the cell."""
        d = self.drawing
        shared = (set(self.clock["top"]["ys"]) & set(self.clock["bottom"]["ys"])) - {"VSS"}
        lowest = min(min(x for xs in c["spans"].values() for x in xs) for c in self.clock.values())
        for index, net in enumerate(sorted(shared)):
            x = lowest - 3000 - index * PITCH
            y_top, y_bottom = self.clock["top"]["ys"][net], self.clock["bottom"]["ys"][net]
            d.box("Metal3", x - LINE / 2, y_bottom - 150, x + LINE / 2, y_top + 150)
            for y in (y_top, y_bottom):
                d.cut("Via2", x, y)
            for which in ("top", "bottom"):
                self.clock[which]["spans"][net].append(x)
        for which, clock in self.clock.items():
            for net, xs in clock["spans"].items():
                y = clock["ys"][net]
                x1, x2 = stretch(net, xs, [net])
                d.box("Metal2", x1 - 150, y - LINE / 2, x2 + 150, y + LINE / 2)
                self.wires.append((net, x1, x2, y))

    def label_ports(self):
        d = self.drawing
        verticals = []
        for shape in d.top.shapes(d.layers["Metal3"]).each():
            verticals.append(shape.bbox())
        for port in self.ports:
            candidates = [w for w in self.wires if w[0] == port]
            if not candidates:
                fail("port %s has no wire" % port)
            spot = None
            for net, x1, x2, y in sorted(candidates, key=lambda w: -(w[2] - w[1])):
                for x in range(snap(x1 + 500), snap(x2 - 500) + 1, 100):
                    if abs(x) < 3000:
                        continue
                    area = pya.Box(x - 1000, snap(y - 800), x + 1000, snap(y + 800))
                    if all(not v.overlaps(area) for v in verticals):
                        spot = (x, y)
                        break
                if spot:
                    break
            if spot is None:
                fail("no free place for the label of %s" % port)
            x, y = spot
            d.cut("Via2", x, y)
            d.box("Metal3", x - 400, y - LINE / 2, x + 400, y + LINE / 2)
            d.box("Metal3.pin", x - 400, y - LINE / 2, x + 400, y + LINE / 2)
            d.top.shapes(d.layers["Metal3.pin"]).insert(pya.Text(port, pya.Trans(pya.Point(snap(x), snap(y)))))
            verticals.append(pya.Box(x - 400, snap(y - 150), x + 400, snap(y + 150)))

    def build(self):
        self.arrange()
        self.draw_array()
        self.clock = {}
        self.draw_side("top")
        self.draw_side("bottom")
        self.join_clocks()
        self.label_ports()
        os.makedirs(os.path.dirname(self.output), exist_ok=True)
        self.drawing.layout.write(self.output)
        box = self.drawing.top.dbbox()
        print("wrote %s, %.1f x %.1f um" % (self.output, box.width(), box.height()))


def main(name):
    Network(name).build()
