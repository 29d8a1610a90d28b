"""Own layout rule measurements."""

import math
import re
import sys
from pathlib import Path

import klayout.db as db

# GDS layers of the kit's layer map (layer, datatype)
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Layers that every drawn transistor block has shapes on. A file without them was written with another layer
# map, so it is refused. Any other layer may be absent (a block wired below TopMetal2, say), and an absent
# layer is measured as empty, with nothing to violate.
REQUIRED = {"Activ": ACTIV, "pSD": PSD, "Metal1": METALS["Metal1"]}

# LU.b reach (SG13G2 Layout Rules, section 7.2.2)
LU_B_REACH_UM = 20.0

# The tie reach is a disc drawn as a polygon inscribed in the circle, with vertices on the axes. A point beside
# a tie corner can read up to 8 nm too far, so the error is always on the side of a violation.
DISC_SIDES = 128

# Wide-metal spacing (SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25): rule, metal, width above which a line
# is wide, least space, run above which it applies
SPACING_RULES = [
    ("m1_e", "Metal1", 0.30, 0.22, 1.0),
    ("m1_f", "Metal1", 10.0, 0.60, 10.0),
    *[rule for n in range(2, 6) for rule in (
        (f"m{n}_e", f"Metal{n}", 0.39, 0.24, 1.0),
        (f"m{n}_f", f"Metal{n}", 10.0, 0.60, 10.0),
    )],
    ("tm2_br", "TopMetal2", 5.0, 5.0, 50.0),
]


class RuleError(Exception):
    """The layout can't be measured."""


def progress(text):
    print(f"rules: {text}", file=sys.stderr)


def load(path):
    """Read a GDS file and return its layout and its only top cell."""
    if not Path(path).is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: needs exactly one top cell, found {names}")
    return layout, tops[0]


def shapes(layout, top, layer):
    """Every shape on a layer below the top cell, flattened and merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def check_layers(layout, top):
    for name, layer in REQUIRED.items():
        if shapes(layout, top, layer).is_empty():
            raise RuleError(f"no shapes on {name} ({layer[0]}/{layer[1]}), which every transistor layout has")


def disc(radius):
    # Truncate toward the centre so that no vertex lies outside the circle
    points = []
    for k in range(DISC_SIDES):
        angle = 2 * math.pi * k / DISC_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def lu_b(layout, top):
    """N+ areas outside the n-wells with a part beyond LU.b's reach of every substrate tie.

    The derived layers are those of the SG13G2 Layout Rules, section 4.2: PWell is NOT (NWell OR PWell:block)
    OR PWell:drawing, nSD is NOT (pSD OR nSD:block) OR nSD:drawing, N+Activ is Activ AND nSD and a substrate
    tie is Activ AND pSD in PWell. Returns (N+ area, part out of reach) box pairs.
    """
    universe = db.Region(top.bbox().enlarged(1000, 1000))
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    pwell = universe - (shapes(layout, top, NWELL) + shapes(layout, top, PWELL_BLOCK))
    pwell = (pwell + shapes(layout, top, PWELL)).merged()
    nsd = universe - (psd + shapes(layout, top, NSD_BLOCK))
    nsd = (nsd + shapes(layout, top, NSD)).merged()

    # Find N+ areas and ties
    n_plus = activ & nsd & pwell
    ties = activ & psd & pwell
    progress(f"LU.b on {n_plus.count()} N+ areas outside the n-wells and {ties.count()} substrate ties")

    # Grow the ties by the reach
    reach = ties.minkowski_sum(disc(LU_B_REACH_UM / layout.dbu)).merged()
    beyond = n_plus - reach

    # Judge each N+ area once
    found = []
    for area in n_plus.each():
        part = beyond & db.Region(area)
        if not part.is_empty():
            found.append((area.bbox(), part.bbox()))
    return found


def parallel_run(edges):
    """Length covered by the edges along x or along y, whichever is longer."""
    spans = {True: [], False: []}
    for edge in edges.each():
        horizontal = abs(edge.dx()) >= abs(edge.dy())
        if horizontal:
            spans[True].append(sorted((edge.p1.x, edge.p2.x)))
        else:
            spans[False].append(sorted((edge.p1.y, edge.p2.y)))
    longest = 0
    for intervals in spans.values():
        covered, end = 0, None
        for low, high in sorted(intervals):
            if end is None or low > end:
                covered += high - low
                end = high
            elif high > end:
                covered += high - end
                end = high
        longest = max(longest, covered)
    return longest


def wide_space(metal, width, space, run, exempt=None):
    """Gaps under space beside a line wider than width, over a run longer than run (all in dbu).

    A line is wide where an opening by half the width keeps it. The run is measured along the wide line over
    the whole stretch where other metal is closer than space, so a neighbour drawn in several pieces counts as
    one run. Notches within one shape count as spaces, and gaps wholly inside exempt are skipped. Returns
    (gap box, run) pairs.
    """
    half = width // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    gaps = metal.space_check(space, False, db.Metrics.Projection).polygons().merged()
    if exempt is not None:
        gaps = gaps.not_inside(exempt)
    found = []
    for gap in gaps.each():
        length = parallel_run(db.Edges(gap) & wide_edges)
        if length > run:
            found.append((gap.bbox(), length))
    return found


def to_dbu(value_um, dbu):
    return int(round(value_um / dbu))


def describe(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def measure(path):
    """Count the violations of every rule, in the order printed, and report each place on stderr."""
    layout, top = load(path)
    dbu = layout.dbu
    progress(f"{path}, top cell {top.name}")
    check_layers(layout, top)
    counts = {}

    # Latch-up tie reach
    found = lu_b(layout, top)
    for area, part in found:
        progress(f"lu_b violation: N+ area {describe(area, dbu)} lies beyond {LU_B_REACH_UM:g} um of every "
                 f"substrate tie within {describe(part, dbu)}")
    counts["lu_b"] = len(found)

    # Wide-metal spacing, TopMetal2 outside inductors (TM2.bR, note 1)
    inductors = shapes(layout, top, IND)
    for rule, name, width, space, run in SPACING_RULES:
        metal = shapes(layout, top, METALS[name])
        exempt = inductors if name == "TopMetal2" else None
        found = wide_space(metal, to_dbu(width, dbu), to_dbu(space, dbu), to_dbu(run, dbu), exempt)
        for gap, length in found:
            progress(f"{rule} violation: {name} space under {space:g} um beside a line wider than {width:g} um "
                     f"over a {length * dbu:.3f} um run within {describe(gap, dbu)}")
        counts[rule] = len(found)
    return counts


def subckt_ports(netlist, cell):
    """Ports of a .subckt in a SPICE netlist, continuation lines joined."""
    if not Path(netlist).is_file():
        raise RuleError(f"{netlist}: no such netlist")
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise RuleError(f"{netlist}: no .subckt {cell}, so the layout is not the circuit that is judged")


def check_ports(path, netlist):
    """The top cell must be a subcircuit of the netlist, with a label for each of its ports."""
    layout, top = load(path)
    ports = subckt_ports(netlist, top.name)
    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text_string.upper())
    missing = [port for port in ports if port.upper() not in labels]
    if missing:
        raise RuleError(f"{path}: top cell {top.name} has no label for port {', '.join(missing)}")
    progress(f"top cell {top.name} labels all {len(ports)} ports of its subcircuit in {netlist}")


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py LAYOUT.gds [NETLIST]", file=sys.stderr)
        return 2
    try:
        if len(argv) == 3:
            check_ports(argv[1], argv[2])
        counts = measure(argv[1])
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print(f"violations = {sum(counts.values())}")
    for rule, count in counts.items():
        print(f"{rule}_violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
