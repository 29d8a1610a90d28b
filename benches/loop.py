"""Loop stability bench: the OTA loops of loop.sp, every gain-boost loop, each broken at its booster's input, and
the bias generator's VBN follower loop, broken at the follower's gate.

signoff runs this once for each corner and sample. The booster inputs are gates inside hq_otacm, where a deck
can't insert a break, so the bench copies the cell from $SIGNOFF_NETLIST (schematic or extraction) as
hq_otacm_brk, with each booster input gate on a net of its own and both sides of the break brought out as ports.
hq_bias is copied as hq_bias_brk the same way. With the break sources at zero each copy is the same circuit as
its cell.
"""

import re
import sys
from pathlib import Path

from command import DeckError, run_deck, signoff_inputs

HERE = Path(__file__).resolve().parent

# Booster inputs: the NMOS cascode boosters sense the folding nodes, the PMOS ones the load sources
BREAKS = ["FOLDP", "FOLDN", "SRCP", "SRCN"]

TOP = "hq_otacm"

# The VBN follower's gate sits on the diode node of the bias generator
BIAS = "hq_bias"
FOLLOWER_GATE = "vbn_diode"
MOS = re.compile(r"(?i)^sg13_(lv|hv)_(n|p)mos$")


class BenchError(Exception):
    """The bench can't be built or run."""


def canonical(net):
    """The break net that a net name stands for, in a schematic (FOLDP) or an extraction (xota_FOLDP)."""
    name = re.split(r"[._/]", net)[-1].upper()
    return name if name in BREAKS else None


def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def instance(line):
    """(name, nets, model, parameters) of an x line."""
    words = line.split()
    params = [word for word in words[1:] if "=" in word]
    plain = [word for word in words[1:] if "=" not in word]
    return words[0], plain[:-1], plain[-1], params


def split_breaks(cells):
    """Copies of the cells from hq_otacm down, suffixed _brk, with each booster input gate split from its net.

    Each copy gains two ports per break, in BREAKS order: the driving net, then the gate net."""
    copies = {}

    def visit(name):
        if name in copies:
            return copies[name] is not None
        ports, body = cells[name]
        found, lines = {}, []
        for line in body:
            if not line.lower().startswith("x"):
                lines.append(line)
                continue
            label, nets, model, params = instance(line)
            if MOS.match(model) and len(nets) == 4 and canonical(nets[1]):
                key = canonical(nets[1])
                drive = nets[1]
                if key in found and found[key][0] != drive:
                    raise BenchError(f"{name}: booster input {key} found on two nets, {found[key][0]} and {drive}")
                found[key] = (drive, f"brk_{key.lower()}_gate")
                nets = [nets[0], found[key][1], *nets[2:]]
                lines.append(" ".join([label, *nets, model, *params]))
            elif model.lower() in cells and visit(model.lower()):
                for key in BREAKS:
                    if key in found:
                        raise BenchError(f"{name}: booster input {key} found in two places")
                    found[key] = (f"brk_{key.lower()}_drive", f"brk_{key.lower()}_gate")
                extra = [net for key in BREAKS for net in found[key]]
                lines.append(" ".join([label, *nets, *extra, model + "_brk", *params]))
            else:
                lines.append(line)
        if not found:
            copies[name] = None
            return False
        missing = [key for key in BREAKS if key not in found]
        if missing:
            raise BenchError(f"{name}: no booster input on {', '.join(missing)}")
        clash = [found[key][0] for key in BREAKS if found[key][0] in ports]
        if clash:
            raise BenchError(f"{name}: a booster input net is already a port: {', '.join(clash)}")
        extra = [net for key in BREAKS for net in found[key]]
        copies[name] = "\n".join([f".subckt {name}_brk {' '.join(ports + extra)}", *lines, f".ends {name}_brk"])
        return True

    if TOP not in cells:
        raise BenchError(f"no subcircuit {TOP} in the netlist")
    if not visit(TOP):
        raise BenchError(f"{TOP}: no booster input gate on {', '.join(BREAKS)}")
    return "\n\n".join(text for text in copies.values() if text)


def split_bias(cells):
    """A copy of hq_bias, hq_bias_brk, with the VBN follower's gate split from the diode node.

    The copy gains two ports: the diode node, then the follower's gate."""
    if BIAS not in cells:
        raise BenchError(f"no subcircuit {BIAS} in the netlist")
    ports, body = cells[BIAS]
    if FOLLOWER_GATE in (port.lower() for port in ports):
        raise BenchError(f"{BIAS}: the follower's gate net {FOLLOWER_GATE} is already a port")
    lines, split = [], 0
    for line in body:
        if line.lower().startswith("x"):
            label, nets, model, params = instance(line)
            if MOS.match(model) and len(nets) == 4 and nets[1].lower() == FOLLOWER_GATE:
                line = " ".join([label, nets[0], "brk_vbn_gate", *nets[2:], model, *params])
                split += 1
        lines.append(line)
    if split != 1:
        raise BenchError(f"{BIAS}: {split} gates on {FOLLOWER_GATE}, not the follower's alone")
    return "\n".join([f".subckt {BIAS}_brk {' '.join(ports + [FOLLOWER_GATE, 'brk_vbn_gate'])}", *lines,
                      f".ends {BIAS}_brk"])


def static_bench():
    """filter_phase.inc with both OTAs as hq_otacm_brk and a break probe at each booster input."""
    text = (HERE / "filter_phase.inc").read_text()
    probes = []
    for ota in (1, 2):
        pattern = re.compile(rf"(?m)^(xota{ota} .*) hq_otacm\s*$")
        if not pattern.search(text):
            raise BenchError(f"filter_phase.inc: no instance xota{ota} of hq_otacm")
        nets = " ".join(f"b{ota}{key.lower()}_drive b{ota}{key.lower()}_gate" for key in BREAKS)
        text = pattern.sub(rf"\1 {nets} hq_otacm_brk", text)
        for key in BREAKS:
            node = f"b{ota}{key.lower()}"
            probes += [f"vb{node} {node}_gate {node}_drive dc 0 ac 0", f"ib{node} 0 {node}_drive dc 0 ac 0"]
    if "\n.ends filter_phase" not in text:
        raise BenchError("filter_phase.inc: no .ends filter_phase")
    block = "* booster loop-break probes, open at zero\n" + "\n".join(probes) + "\n"
    text = text.replace("\n.ends filter_phase", "\n" + block + ".ends filter_phase", 1)

    # bias generator with its follower loop broken, probe open at zero
    pattern = re.compile(rf"(?m)^(xbias .*) {BIAS}\s*$")
    if len(pattern.findall(text)) != 1:
        raise BenchError(f"filter_phase.inc: not one instance xbias of {BIAS}")
    probe = "vbvbn bvbn_gate bvbn_drive dc 0 ac 0\nibvbn 0 bvbn_drive dc 0 ac 0"
    return pattern.sub(lambda match: f"{match[1]} bvbn_drive bvbn_gate {BIAS}_brk\n{probe}", text)


def deck(header, netlist):
    """The whole loop deck: signoff's header and cells, the break copies, then loop.sp with its includes filled."""
    body = []
    for line in (HERE / "loop.sp").read_text().splitlines():
        if re.match(r"(?i)^\.include\s+cells/", line):
            continue
        if re.match(r"(?i)^\.include\s+filter_phase\.inc\s*$", line):
            body.append(static_bench())
            continue
        body.append(line)
    title, rest = body[0], body[1:]
    cells = subcircuits(netlist)
    return "\n".join([title, header, netlist, split_breaks(cells), split_bias(cells), *rest, ""])


def main():
    folder, header, netlist = signoff_inputs("loop")
    try:
        text = deck(header, netlist)
    except (BenchError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    try:
        run_deck(folder, "loop", text, "loop", echo=True)
    except DeckError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
