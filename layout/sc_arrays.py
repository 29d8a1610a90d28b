# Switched-capacitor network arrangement

import itertools
import os
import random
import re

from arrays import ArrangementError, parse_value, read_subckt


def read_network(folder, cell, children=("hq_tg", "hq_nsw")):
    """Ports, capacitors, switches and the switches' own devices of one network cell, sizes in nm."""
    subckts = {}
    for name in (cell,) + tuple(children):
        subckts.update(read_subckt(os.path.join(folder, name + ".spice")))
    if cell not in subckts:
        raise ArrangementError("no subcircuit %s" % cell)
    caps = {}
    switches = {}
    for words in subckts[cell]["instances"]:
        name, model = words[0], [w for w in words if "=" not in w][-1]
        nodes = [w for w in words[1:] if "=" not in w][:-1]
        params = dict(w.split("=", 1) for w in words if "=" in w)
        if name in caps or name in switches:
            raise ArrangementError("duplicate instance name %s" % name)
        if model == "cap_cmim":
            caps[name] = {"top": nodes[0], "bottom": nodes[1],
                          "w": round(parse_value(params["w"])), "l": round(parse_value(params["l"]))}
        elif model in children:
            child = subckts[model]
            switches[name] = {"kind": model, "nets": dict(zip(child["ports"], nodes))}
        else:
            raise ArrangementError("no layout for model %s of %s" % (model, name))
    devices = {}
    for model in children:
        for words in subckts[model]["instances"]:
            params = dict(w.split("=", 1) for w in words if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            devices.setdefault(model, []).append({
                "name": words[0], "kind": nodes[4][-4:], "d": nodes[0], "g": nodes[1], "s": nodes[2],
                "b": nodes[3], "w": round(parse_value(params["w"])), "l": round(parse_value(params["l"])),
                "ng": int(params.get("ng", "1")),
            })
    return subckts[cell]["ports"], caps, switches, devices


def group_capacitors(caps):
    """Matched pairs of unit capacitors and the fractional pair, from the instance names.

    A unit is named x<device>_<k> and a fractional unit x<device>_f. A device ending in p has its twin
    ending in n. Returns (pairs, fractions, unit): pairs as (P device, N device, units of each), fractions
    as (P device, N device) or None, unit as (w, l).
    """
    units = {}
    fractions = {}
    sizes = set()
    for name, cap in caps.items():
        match = re.fullmatch(r"x(\w+?)_(\w+)", name)
        if match is None:
            raise ArrangementError("capacitor %s is not named x<device>_<unit>" % name)
        device, index = match.groups()
        if index == "f":
            fractions[device] = name
        else:
            units.setdefault(device, []).append(name)
            sizes.add((cap["w"], cap["l"]))
    if len(sizes) != 1:
        raise ArrangementError("the units differ in size: %s" % sorted(sizes))
    pairs = []
    for device in sorted(units):
        if not device.endswith("p"):
            continue
        twin = device[:-1] + "n"
        if twin not in units:
            raise ArrangementError("%s has no twin %s" % (device, twin))
        if len(units[device]) != len(units[twin]):
            raise ArrangementError("%s and %s differ in units" % (device, twin))
        pairs.append((device, twin, len(units[device])))
    paired = {name for p, n, _ in pairs for name in (p, n)}
    if set(units) - paired:
        raise ArrangementError("unpaired capacitors: %s" % ", ".join(sorted(set(units) - paired)))
    fraction = None
    if fractions:
        found = [(d, d[:-1] + "n") for d in fractions if d.endswith("p") and d[:-1] + "n" in fractions]
        if len(found) != 1 or len(fractions) != 2:
            raise ArrangementError("fractional units must be one P/N pair: %s" % ", ".join(sorted(fractions)))
        fraction = found[0]
    return pairs, fraction, sizes.pop()


def split_balanced(columns):
    """Split the column indices of a pair's left-half slots into P and N of equal sum, or None."""
    total = sum(columns)
    if total % 2:
        return None
    target = total // 2
    reach = {0: ()}
    for position, value in enumerate(columns):
        for done, chosen in list(reach.items()):
            if done + value <= target and done + value not in reach:
                reach[done + value] = chosen + (position,)
    if target not in reach:
        return None
    return set(reach[target])


def slot_groups(rows, half_columns):
    """Left-half slots grouped as rows mirrored about the middle, inner column first, middle rows first."""
    groups = []
    for column in range(1, half_columns + 1):
        if rows % 2:
            groups.append([(column, rows // 2)])
        for offset in range(rows // 2):
            low = (rows - 1) // 2 - offset if rows % 2 == 0 else rows // 2 - 1 - offset
            groups.append([(column, low), (column, rows - 1 - low)])
    return groups


def assign(pairs, rows, half_columns, order, groups):
    """Hand out whole groups to the pairs in the order given, then fillers. Returns slots or None."""
    capacity = rows * half_columns
    need = sum(n for _, _, n in pairs)
    if need > capacity:
        return None
    owner = {}
    queue = list(groups)
    for index in order:
        left = pairs[index][2]
        taken = []
        for group in list(queue):
            if len(group) <= left:
                taken.append(group)
                left -= len(group)
                if left == 0:
                    break
        if left:
            return None
        for group in taken:
            queue.remove(group)
            for slot in group:
                owner[slot] = index
    for group in queue:
        for slot in group:
            owner[slot] = None
    return owner if fillers_at_ends(owner, rows) else None


def fillers_at_ends(owner, rows):
    """Every filler must reach the ring through fillers of its own column, so it can be tied to it."""
    for (column, row), index in owner.items():
        if index is not None:
            continue
        below = all(owner.get((column, r)) is None for r in range(0, row))
        above = all(owner.get((column, r)) is None for r in range(row + 1, rows))
        if not (below or above):
            return False
    return True


def free_owner(pairs, rows, half_columns, generator):
    """Slots handed out in a shuffled column order, fillers at the column ends."""
    slots = [(column, row) for column in range(1, half_columns + 1) for row in range(rows)]
    need = sum(n for _, _, n in pairs)
    fillers = rows * half_columns - need
    owners = [index for index, (_, _, n) in enumerate(pairs) for _ in range(n)]
    generator.shuffle(owners)
    # fillers from the outermost column's ends inwards
    ends = sorted(slots, key=lambda s: (-s[0], min(s[1], rows - 1 - s[1]), s[1]))
    filler_slots = set(ends[:fillers])
    owner = {}
    rest = [slot for slot in slots if slot not in filler_slots]
    for slot, index in zip(rest, owners):
        owner[slot] = index
    for slot in filler_slots:
        owner[slot] = None
    return owner if fillers_at_ends(owner, rows) else None


def splits(pairs, owner):
    """P or N for every owned left-half slot, each pair balanced in x, or None."""
    side = {}
    for index, (_, _, n) in enumerate(pairs):
        mine = sorted(slot for slot, who in owner.items() if who == index)
        if len(mine) != n:
            return None
        # a mirrored group puts P and N one above the other, which balances on its own
        rest = []
        by_column = {}
        for slot in mine:
            by_column.setdefault(slot[0], []).append(slot)
        for column, slots in sorted(by_column.items()):
            slots.sort(key=lambda s: s[1])
            flip = False
            while len(slots) >= 2:
                low, high = slots.pop(0), slots.pop(-1)
                side[low], side[high] = ("N", "P") if flip else ("P", "N")
                flip = not flip
            rest.extend(slots)
        chosen = split_balanced([slot[0] for slot in rest])
        if chosen is None:
            # otherwise any balanced split of all its slots
            rest = sorted(mine, key=lambda s: (s[0], s[1]))
            chosen = split_balanced([slot[0] for slot in rest])
            if chosen is None:
                return None
        for position, slot in enumerate(rest):
            side[slot] = "P" if position in chosen else "N"
    return side


def arrange(pairs, fraction_height=0.0, pitch=(1.0, 1.0), attempts=300, most_rows=12, most_half_columns=8):
    """Array of one network's capacitors: each pair's P and N units mirrored about the vertical axis.

    pairs: (P device, N device, units of each). fraction_height: height that the fractional pair needs in
    its own columns at both ends, with its spacing, in row pitches (0 when there is none). pitch: column and
    row pitch, to weigh the area.
    Returns a dict with rows, half_columns and grid, where grid maps (column, row) to a token: ("unit",
    device), ("fraction", device), "dummy", "filler" or "empty". Columns run from -(half + 2) to half + 2:
    0 is the centre column of dummies, +-(half + 1) hold the fractional units, +-(half + 2) and rows -1 and
    rows are the ring of dummies.
    """
    if not pairs:
        raise ArrangementError("no capacitor pairs")
    for first, second, n in pairs:
        if n < 2:
            raise ArrangementError("%s/%s x%d: one unit a side can never share a centroid with a mirrored "
                                   "twin off the axis" % (first, second, n))
    need = sum(n for _, _, n in pairs)
    candidates = []
    for rows in range(2, most_rows + 1):
        for half in range(1, most_half_columns + 1):
            if rows * half < need or rows * half - need >= rows:
                continue
            width = (2 * half + 5) * pitch[0]
            height = (rows + 2) * pitch[1]
            candidates.append((max(width, height) ** 2 + width * height, rows, half))

    # every device centred in y where any size allows it, else P and N sharing their height only
    for centred in (True, False):
        for _, rows, half in sorted(candidates):
            owner_side = search(pairs, rows, half, attempts, centred)
            if owner_side is not None:
                return grid_of(pairs, rows, half, owner_side, fraction_height)
    raise ArrangementError("no balanced arrangement for %s" % ", ".join("%s/%s x%d" % pair for pair in pairs))


def search(pairs, rows, half, attempts, centred):
    groups = slot_groups(rows, half)

    # whole mirrored groups, so every device is centred in y as well
    if centred:
        for order in itertools.permutations(range(len(pairs))):
            owner = assign(pairs, rows, half, order, groups)
            if owner is None:
                continue
            side = splits(pairs, owner)
            if side is not None:
                return owner, side
        return None

    # any slots, balanced in x; P and N still share their height by the mirror
    generator = random.Random(1000 * rows + half)
    for _ in range(attempts):
        owner = free_owner(pairs, rows, half, generator)
        if owner is None:
            return None
        side = splits(pairs, owner)
        if side is not None:
            return owner, side
    return None


def grid_of(pairs, rows, half, owner_side, fraction_height):
    owner, side = owner_side
    grid = {}
    for (column, row), index in owner.items():
        if index is None:
            grid[(-column, row)] = grid[(column, row)] = "filler"
            continue
        first, second, _ = pairs[index]
        left = first if side[(column, row)] == "P" else second
        right = second if left == first else first
        grid[(-column, row)] = ("unit", left)
        grid[(column, row)] = ("unit", right)
    for row in range(rows):
        grid[(0, row)] = "dummy"

    # fractional column: the pair on the middle height, dummies in the rows that it leaves free
    middle = (rows - 1) / 2
    blocked = [row for row in range(rows) if fraction_height and abs(row - middle) < (fraction_height + 1) / 2]
    if fraction_height and (fraction_height > rows + 1):
        raise ArrangementError("the fractional unit is taller than the array")
    for row in range(rows):
        for column in (-(half + 1), half + 1):
            grid[(column, row)] = "empty" if row in blocked else "dummy"

    # ring
    for column in range(-(half + 2), half + 3):
        grid[(column, -1)] = grid[(column, rows)] = "dummy"
    for row in range(-1, rows + 1):
        grid[(-(half + 2), row)] = grid[(half + 2, row)] = "dummy"
    arrangement = {"rows": rows, "half_columns": half, "grid": grid, "fractions": {}}
    if fraction_height:
        # P's fractional unit on the left, N's mirrored on the right, both on the middle height
        arrangement["fractions"] = {"P": (-(half + 1), middle), "N": (half + 1, middle)}
    return arrangement


def centroid(arrangement, device):
    places = [slot for slot, token in arrangement["grid"].items() if token == ("unit", device)]
    if not places:
        raise ArrangementError("%s has no units" % device)
    return (sum(c for c, _ in places) / len(places), sum(r for _, r in places) / len(places))


def describe(arrangement, names=None):
    """Rows of the grid as text, top row first."""
    names = names or {}
    half = arrangement["half_columns"]
    lines = []
    for row in range(arrangement["rows"], -2, -1):
        cells = []
        for column in range(-(half + 2), half + 3):
            token = arrangement["grid"][(column, row)]
            if isinstance(token, tuple):
                cells.append(names.get(token[1], token[1]))
            else:
                cells.append({"dummy": "d", "filler": "f", "empty": "."}[token])
        lines.append(" ".join("%-5s" % cell for cell in cells))
    return lines
