# Parallel fingers of an extracted netlist merged

"""Magic extracts every finger of a MOS device as a device of its own. In a C-only extraction the fingers of one
device share their four nets exactly, so each such set is written back as one instance with the summed width,
junction areas and perimeters and the finger count as ng, which the kit's model evaluates once. Capacitors and
every other line pass through unchanged.

    python layout/fingers.py EXTRACTED MERGED
"""

import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(Exception):
    """A line of the extraction can't be read."""


def value(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def device(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a MOS line, or None for any other line."""
    tokens = line.split()
    if len(tokens) < 6 or not tokens[0].lower().startswith("x") or tokens[5].lower() not in MOS_MODELS:
        return None
    parameters = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"a parameter without a value: {line}")
        key, text = token.split("=", 1)
        parameters[key.lower()] = text
    if "ng" in parameters or "m" in parameters:
        raise NetlistError(f"a device that already has fingers or a multiplier: {line}")
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"a device without {key}: {line}")
    return tokens[0], tokens[1:5], tokens[5].lower(), parameters


def oriented(nets, parameters):
    """The same finger with drain and source in a fixed order, its areas and perimeters swapped with them."""
    drain, gate, source, bulk = nets
    if drain <= source:
        return (drain, gate, source, bulk), parameters
    swapped = dict(parameters)
    for one, other in (("as", "ad"), ("ps", "pd")):
        swapped[one], swapped[other] = parameters.get(other, "0"), parameters.get(one, "0")
    return (source, gate, drain, bulk), swapped


def merge(text):
    """The netlist with each set of parallel fingers as one instance; (text, fingers before, devices after)."""
    groups = {}
    lines = []
    for line in text.splitlines():
        found = device(line)
        if found is None:
            lines.append(line)
            continue
        name, nets, model, parameters = found
        nets, parameters = oriented(nets, parameters)
        rest = tuple(sorted((k, v) for k, v in parameters.items() if k not in SUMMED))
        key = (model, nets, round(value(parameters["w"]) * 1e9), rest)
        if key not in groups:
            groups[key] = (name, [])
            lines.append(key)
        groups[key][1].append(parameters)
    merged = []
    for line in lines:
        if not isinstance(line, tuple):
            merged.append(line)
            continue
        model, nets, _, rest = line
        name, fingers = groups[line]
        totals = {k: sum(value(f.get(k, "0")) for f in fingers) for k in SUMMED}
        fields = [name, *nets, model, "w=%.6gu" % (totals["w"] * 1e6), "ng=%d" % len(fingers)]
        fields += ["%s=%.6g" % (k, totals[k]) for k in ("as", "ad", "ps", "pd")]
        fields += ["%s=%s" % (k, v) for k, v in rest]
        merged.append(" ".join(fields))
    count = sum(len(fingers) for _, fingers in groups.values())
    return "\n".join(merged) + "\n", count, len(groups)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, before, after = merge(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"fingers: {source} holds no MOS device", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"fingers: {source}: {before} fingers merged into {after} devices, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
