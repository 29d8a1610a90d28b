"""OTA gain and headroom bench."""

import re
import sys
from pathlib import Path

from command import ROOT, BenchError, DeckError, compose, run_deck, signoff_inputs
from loop import instance, subcircuits

HERE = Path(__file__).resolve().parent

TOP = "hq_otacm"

# Signal-path devices of hq_ota, by schematic instance name
DEVICES = ["xtail", "xinp", "xinn", "xsinkp", "xsinkn", "xcmp", "xcmn", "xncp", "xncn", "xsrcp", "xsrcn",
           "xpcp", "xpcn", "xnrefc", "xnrefs", "xprefs", "xprefc"]

# Operating points that ota.sp takes, in order: outputs at VCM, then OUTP held 0.2 V above and below VCM
CASES = ["vcm", "swing_p", "swing_n"]
SWING_CASES = ["swing_p", "swing_n"]

# ota.sp marks where each operating point is read, once for VCM and once inside the loop over both swings
MARKER = "* signal-path device operating points"

MOS = re.compile(r"(?i)^sg13_(lv|hv)_(n|p)mos$")
READ = re.compile(r"^opread (\S+) ([12]) (\S+) (\S+) (\S+)\s*$")


class Device:
    """One MOS device of a flattened cell: its path below the cell, model and terminal nets."""

    def __init__(self, path, model, drain, gate, source, bulk):
        self.path, self.model = path, model.lower()
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk

    def terminals(self):
        """The nets that identify the device. Drain and source are unordered, because an extraction may swap them."""
        return (self.model, key(self.gate), frozenset((key(self.drain), key(self.source))), key(self.bulk))

    def describe(self):
        return f"{self.model} D {self.drain} G {self.gate} S {self.source} B {self.bulk}"


def uncommented(text):
    """SPICE text without its comment lines and inline $ comments."""
    lines = [re.sub(r"\s\$.*$", "", line) for line in text.splitlines()]
    return "\n".join(line for line in lines if not line.lstrip().startswith("*"))


def key(net):
    """A net's name as a schematic path (xota.FOLDN) and an extraction (xota_foldn) both give it."""
    return re.sub(r"[./]", "_", net).lower()


def flatten(cells, name, prefix="", ports=None):
    """Every MOS device below subcircuit NAME, with its nets named from the top of NAME."""
    if name not in cells:
        raise BenchError(f"no subcircuit {name} in the netlist")
    body = cells[name][1]
    ports = ports or {}
    devices = []

    def net(local):
        return ports.get(local.lower(), prefix + local)

    for line in body:
        if line[:1].lower() != "x":
            continue
        label, nets, model, _ = instance(line)
        if MOS.match(model):
            if len(nets) != 4:
                raise BenchError(f"{name}: {label} has {len(nets)} terminals, not 4")
            devices.append(Device(prefix + label, model, *map(net, nets)))
        elif model.lower() in cells:
            inner = cells[model.lower()][0]
            if len(inner) != len(nets):
                raise BenchError(f"{name}: {label} gives {len(nets)} nets to {model}, which has {len(inner)} ports")
            mapping = {port.lower(): net(outer) for port, outer in zip(inner, nets)}
            devices += flatten(cells, model.lower(), f"{prefix}{label}.", mapping)
    return devices


def schematic_cells(folder=ROOT / "cells"):
    """{name: (ports, body)} of every subcircuit in the project's cell files."""
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        for name, cell in subcircuits(uncommented(path.read_text())).items():
            if name in cells:
                raise BenchError(f"{path}: subcircuit {name} is defined twice among the cells")
            cells[name] = cell
    return cells


def match(schematic, netlist, names=DEVICES):
    """{name: [netlist devices]}: the unit devices of the netlist that have each named schematic device's terminals."""
    found = {}
    for name in names:
        drawn = [device for device in schematic if device.path.split(".")[-1].lower() == name]
        if len(drawn) != 1:
            raise BenchError(f"{len(drawn)} devices named {name} in the schematic of {TOP}")
        terminals = drawn[0].terminals()
        twins = [device.path for device in schematic if device is not drawn[0] and device.terminals() == terminals]
        if twins:
            raise BenchError(f"{name} shares its terminals with {', '.join(twins)}, so its units can't be told apart")
        units = [device for device in netlist if device.terminals() == terminals]
        if not units:
            raise BenchError(f"{name} ({drawn[0].describe()}) is not in the netlist of {TOP}")
        found[name] = units
    return found


def reads(found):
    """ngspice lines that print the drain-source and saturation voltages of every unit of both OTAs."""
    lines = []
    for ota in (1, 2):
        for units in found.values():
            for unit in units:
                where = f"@n.xfilter.xota{ota}.{unit.path.lower()}.n{unit.model}"
                lines += [f"let opvds = {where}[vds]", f"let opvdss = {where}[vdss]",
                          f'echo "opread $case {ota} {unit.path.lower()} $&opvds $&opvdss"', "unlet opvds opvdss"]
    return lines


def with_reads(found):
    """An edit of ota.sp that reads the operating points at each of its marks."""
    def edit(text):
        lines = text.splitlines()
        marks = [index for index, line in enumerate(lines) if line.strip() == MARKER]
        if len(marks) != 2:
            raise BenchError(f"ota.sp: found {len(marks)} of the two marks '{MARKER}'")
        block = reads(found)
        for index in reversed(marks):
            lines[index + 1:index + 1] = block
        return "\n".join(lines)
    return edit


def checked(log):
    """Refuses a deck's log in which an operating point fell back to a transient one."""
    if re.search(r"(?i)transient op", log):
        raise BenchError("ota.sp fell back to a transient operating point, see ota.log")


def margins(stdout, found):
    """{(case, ota, name): (margin V, vds, vdsat, unit)} of the worst unit of each device.

    The kit's PSP reports VDS and VDSAT in the device's own direction of conduction, positive for NMOS and PMOS
    alike, and a swapped drain and source give the same figures. Magnitudes are taken in case a model reports a PMOS
    negative."""
    readings = {}
    for line in stdout.splitlines():
        if not line.startswith("opread"):
            continue
        parsed = READ.match(line)
        if not parsed:
            raise BenchError(f"unparsed operating point read: {line!r}")
        case, ota, unit, vds, vdss = parsed.groups()
        try:
            readings[(case, int(ota), unit)] = (abs(float(vds)), abs(float(vdss)))
        except ValueError:
            raise BenchError(f"operating point read without a number: {line!r}") from None

    worst = {}
    for case in CASES:
        for ota in (1, 2):
            for name, units in found.items():
                for unit in units:
                    if (case, ota, unit.path.lower()) not in readings:
                        raise BenchError(f"no operating point of {unit.path} ({name}) in OTA{ota} at {case}")
                    vds, vdss = readings.pop((case, ota, unit.path.lower()))
                    entry = (vds - vdss, vds, vdss, unit.path)
                    if (case, ota, name) not in worst or entry[0] < worst[(case, ota, name)][0]:
                        worst[(case, ota, name)] = entry
    if readings:
        raise BenchError(f"operating points read that the bench did not ask for: {sorted(readings)[:3]}")
    return worst


def report(worst, found):
    """Printed figures: each device's margin at each operating point, and the worst at VCM and at the swing."""
    lines = []
    for (case, ota, name), (margin, vds, vdss, unit) in worst.items():
        count = len(found[name])
        units = f"worst of {count} units {unit}" if count > 1 else f"one unit {unit}"
        lines.append(f"headroom_{case}_ota{ota}_{name}_mv = {1e3 * margin:.4g} (|VDS| {vds:.4f} V, |VDSAT| "
                     f"{vdss:.4f} V, {units})")
    for figure, cases in (("headroom_vcm_mv", ["vcm"]), ("headroom_swing_mv", SWING_CASES)):
        entries = [(value[0], case, ota, name) for (case, ota, name), value in worst.items() if case in cases]
        margin, case, ota, name = min(entries)
        lines.append(f"{figure} = {1e3 * margin:.4g} (OTA{ota} {name}, {case})")
    return lines


def main():
    folder, header, netlist = signoff_inputs("ota")
    try:
        # Find each schematic device's units in the netlist
        schematic = flatten(schematic_cells(), TOP)
        units = flatten(subcircuits(uncommented(netlist)), TOP)
        found = match(schematic, units)
        print("ota: units " + ", ".join(f"{name} {len(found[name])}" for name in DEVICES), file=sys.stderr)

        # Run ota.sp with the reads filled in
        text = compose(HERE / "ota.sp", header, netlist, with_reads(found))
        stdout, log = run_deck(folder, "ota", text, "ota")
        checked(log)

        # Take each device's worst unit
        figures = report(margins(stdout, found), found)
    except (BenchError, DeckError, OSError) as error:
        print(f"ota: {error}", file=sys.stderr)
        return 1

    # Print the deck's own figures, then the margins
    print("\n".join(line for line in stdout.splitlines() if not line.startswith("opread")))
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
