# hq_otacm arrangement

import os
import random
import re

# the two halves of the differential nets, P side first
HALVES = [
    ("INP", "INN"), ("OUTP", "OUTN"), ("SENP", "SENN"), ("FOLDP", "FOLDN"), ("SRCP", "SRCN"),
    ("GNP", "GNN"), ("GPP", "GPN"), ("BNPT", "BNNT"), ("BNPM", "BNNM"), ("BPPT", "BPNT"), ("BPPM", "BPNM"),
    ("TOPP", "TOPN"), ("BOTP", "BOTN"), ("BNPC", "BNNC"), ("BPPS", "BPNS"),
]

# matched arrays: P/N pairs with their preferred fingers per unit, and the shared devices on the axis
ARRAYS = {
    "INPUT_PAIR": {"pairs": [("xinp", "xinn", 4)], "centre": []},
    "SINKS": {"pairs": [("xsinkp", "xsinkn", 4), ("xcmp", "xcmn", 4)], "centre": ["xnrefc", "xnrefs"]},
    "SOURCES": {"pairs": [("xsrcp", "xsrcn", 3)], "centre": ["xprefs", "xprefc"]},
}

TERMINALS = ("d", "g", "s", "b", "top", "bottom")


class ArrangementError(Exception):
    """No balanced arrangement exists for the sizes given."""


def net_twins(halves=HALVES):
    twins = {}
    for first, second in halves:
        twins[first] = second
        twins[second] = first
    return twins


def same_size(first, second):
    keys = ("kind", "w", "l", "ng")
    return all(first.get(key) == second.get(key) for key in keys)


def find_twins(devices, halves=HALVES):
    """Pair each device with its twin on the other half, and extend the net halves by the nets they add.

    A twin's name differs from its device's in one p or n, it has the same size, and its terminals sit on
    the other halves of the same nets. Nets new to the halves are paired where a device and its twin differ
    on them. Returns the device twins (both ways, shared devices absent) and the extended net halves.
    """
    halves = list(halves)
    twins = {}
    for _ in range(2):
        for name in sorted(devices):
            if name in twins:
                continue
            for index, letter in enumerate(name):
                other = name[:index] + {"p": "n", "n": "p"}.get(letter, letter) + name[index + 1:]
                if other == name or other not in devices or other in twins:
                    continue
                new = match(devices[name], devices[other], halves)
                if new is None:
                    continue
                first = dict(halves)
                mine = [devices[name][t] for t in TERMINALS if t in devices[name]]
                theirs = [devices[other][t] for t in TERMINALS if t in devices[other]]
                if any(net in first for net in mine):
                    on_p = True
                elif any(net in first for net in theirs):
                    on_p = False
                else:
                    on_p = letter == "p"
                for net, twin in new:
                    halves.append((net, twin) if on_p else (twin, net))
                twins[name] = other
                twins[other] = name
                break
    return twins, halves


def match(device, other, halves):
    """The new net pairs under which other is device's twin, or None if it is not."""
    if not same_size(device, other):
        return None
    nets = net_twins(halves)
    new = []
    differ = False
    for terminal in TERMINALS:
        if terminal not in device:
            continue
        mine, theirs = device[terminal], other[terminal]
        if mine == theirs and mine not in nets:
            continue
        differ = True
        if nets.get(mine) == theirs:
            continue
        if mine != theirs and mine not in nets and theirs not in nets:
            if (mine, theirs) not in new:
                new.append((mine, theirs))
            continue
        return None
    return new if differ else None


def partition(values):
    """Split distinct positive integers into two sets of equal sum, interleaved where possible."""
    total = sum(values)
    if total % 2 or len(values) < 2:
        return None
    target = total // 2

    # outermost first, each into the lighter set, as A B B A does
    sums = [0, 0]
    greedy = [[], []]
    for value in sorted(values, reverse=True):
        lighter = 0 if sums[0] <= sums[1] else 1
        greedy[lighter].append(value)
        sums[lighter] += value
    if sums[0] == sums[1]:
        return set(greedy[0]), set(greedy[1])

    # otherwise a depth-first search in the same order, each value tried first in the lighter set
    order = sorted(values, reverse=True)
    rest = [sum(order[k:]) for k in range(len(order) + 1)]
    chosen = []
    budget = [20000]

    def search(k, first, second):
        if abs(first - second) > rest[k]:
            return False
        if k == len(order):
            return True
        budget[0] -= 1
        if budget[0] < 0:
            return False
        for side in ((0, 1) if first <= second else (1, 0)):
            chosen.append(side)
            if search(k + 1, first + order[k] * (side == 0), second + order[k] * (side == 1)):
                return True
            chosen.pop()
        return False

    if search(0, 0, 0):
        found = {value for value, side in zip(order, chosen) if side == 0}
        return found, set(values) - found

    # any subset of the right sum
    reachable = {0: ()}
    for value in order:
        for done, subset in list(reachable.items()):
            reach = done + value
            if reach <= target and reach not in reachable:
                reachable[reach] = subset + (value,)
    if target not in reachable:
        return None
    first = set(reachable[target])
    return first, set(values) - first


def half_slots(units, centre, tap_every, tap_slots, first):
    """Slot kinds of one half from the centre outwards, 'unit' or 'tap', each with its doubled distance from
    the axis in slot pitches. The first tap comes after first units, the others after every tap_every."""
    slots = []
    position = centre
    run = 0
    limit = first
    placed = 0
    while placed < units:
        if limit is not None and run >= limit:
            slots.append(("tap", position + tap_slots))
            position += 2 * tap_slots
            run = 0
            limit = tap_every
            continue
        slots.append(("unit", position + 1))
        position += 2
        run += 1
        placed += 1
    return slots


def array_sequence(pairs, centre=0, tap_every=None, tap_slots=1, reach=None, attempts=400):
    """Unit sequence of one common-centroid array, left to right.

    pairs: (P device, N device, units of each) of the matched pairs that share the array. centre: slots
    that shared devices need on the axis. tap_every: most unit slots between two taps, reach: most unit
    slots from the axis to the first tap (tap_every unless given). The right half is the mirror of the left
    with P and N exchanged, so each pair's centroids coincide when the P units of the left half sit, in sum,
    as far from the axis as its N units do. Returns the tokens, one a slot: a device name, 'dummy' at each
    end, 'centre' for the shared devices' slots, 'tap' for a tie.
    """
    count = sum(units for _, _, units in pairs)
    if any(units < 1 for _, _, units in pairs):
        raise ArrangementError("every pair needs a unit")
    if reach is None:
        reach = tap_every
    if tap_every is None or count + 1 <= reach:
        firsts = [None]
    else:
        firsts = list(range(min(reach, tap_every), 0, -1))
    for extra in range(6):
        slots_on_axis = centre + extra
        for first in firsts:
            if first is not None and first + (slots_on_axis + 1) // 2 > reach:
                continue
            slots = half_slots(count, slots_on_axis, tap_every, tap_slots, first)
            distances = [distance for kind, distance in slots if kind == "unit"]
            owners = spread(pairs)
            generator = random.Random(len(pairs) * 1000 + count)
            for attempt in range(attempts if len(pairs) > 1 else 1):
                if attempt:
                    generator.shuffle(owners)
                sides = {}
                for index, (first_device, second_device, units) in enumerate(pairs):
                    mine = [distances[k] for k, owner in enumerate(owners) if owner == index]
                    split = partition(mine)
                    if split is None:
                        break
                    sides[index] = split
                else:
                    return assemble(pairs, slots, owners, sides, slots_on_axis, tap_slots)
    raise ArrangementError("no common-centroid sequence for %s" % ", ".join(
        "%s/%s x%d" % pair for pair in pairs))


def spread(pairs):
    """Owner of each unit slot, from the centre out, with the pairs interleaved in proportion."""
    count = sum(units for _, _, units in pairs)
    owners = []
    used = [0] * len(pairs)
    for slot in range(count):
        index = min(range(len(pairs)), key=lambda k: ((used[k] + 0.5) / pairs[k][2], k))
        owners.append(index)
        used[index] += 1
    return owners


def assemble(pairs, slots, owners, sides, slots_on_axis, tap_slots):
    # left half from the centre outwards
    half = []
    unit = 0
    for kind, distance in slots:
        if kind == "tap":
            half.extend(["tap"] * tap_slots)
            continue
        index = owners[unit]
        first, second, _ = pairs[index]
        half.append(first if distance in sides[index][0] else second)
        unit += 1
    swap = {}
    for first, second, _ in pairs:
        swap[first] = second
        swap[second] = first
    left = ["dummy"] + list(reversed(half))
    right = [swap.get(token, token) for token in half] + ["dummy"]
    return left + ["centre"] * slots_on_axis + right


def centroid(sequence, name):
    places = [index for index, token in enumerate(sequence) if token == name]
    return sum(places) / len(places)


# schematic sizes
def read_subckt(path):
    lines = []
    for raw in open(path).read().splitlines():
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
    if match is None:
        raise ArrangementError("can't read the size %s" % text)
    return float(match.group(1)) * scale.get(match.group(2), 1e9)


def read_devices(folder, top="hq_otacm", children=("hq_ota", "hq_cmfb")):
    """The ports of the top cell and every device of its children, on the top cell's nets, sizes in nm."""
    subckts = {}
    for name in (top,) + tuple(children):
        subckts.update(read_subckt(os.path.join(folder, name + ".spice")))
    cell = subckts[top]
    devices = {}
    for words in cell["instances"]:
        child = subckts[words[-1]]
        mapping = dict(zip(child["ports"], words[1:-1]))
        for inst in child["instances"]:
            params = dict(w.split("=", 1) for w in inst if "=" in w)
            nodes = [w for w in inst[1:] if "=" not in w]
            model = nodes.pop()
            nets = [mapping.get(n, n) for n in nodes]
            if inst[0] in devices:
                raise ArrangementError("duplicate instance name %s" % inst[0])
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
                raise ArrangementError("no layout for model %s of %s" % (model, inst[0]))
    return cell["ports"], devices


def unit_choices(ng, preferred):
    """Fingers per unit to try for a device of ng fingers, the preferred size first, then smaller divisors."""
    return [size for size in range(min(preferred, ng), 0, -1) if ng % size == 0]
