"""Copies of the clock generator for the third-harmonic study: early lead and phase edge rate."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCE = ROOT / "cells" / "hq_clkgen.spice"

# output stages, their drivers and footers, which set the phase edges
PHASES = ("p1e", "p1", "p1b", "p2e", "p2", "p2b")
SIZE = re.compile(r"\b(w|as|ad|ps|pd)=([0-9.]+)(u|p)\b")


def scaled(line, factor):
    """The instance line with its width and junction sizes scaled."""
    return SIZE.sub(lambda m: f"{m.group(1)}={float(m.group(2)) * factor:.4g}{m.group(3)}", line)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("--source", type=Path, default=SOURCE, help="clock generator to copy")
    parser.add_argument("--lead-um", type=float, default=14.0, help="rppd length of each ladder's second resistor")
    parser.add_argument("--drive", type=float, default=1.0, help="width factor of the phase drivers' last two stages")
    parser.add_argument("--phases", nargs="+", default=list(PHASES), choices=PHASES, help="drivers to scale")
    arguments = parser.parse_args()

    # Rewrite the ladders' second resistors and the phase drivers, and leave every other line as it is
    edge_stage = re.compile(rf"^x({'|'.join(arguments.phases)})_(drive|out)_")
    lines = []
    changed = 0
    for line in arguments.source.read_text().splitlines():
        if re.match(r"^xladder[12]_res2 ", line):
            line = re.sub(r"l=[0-9.]+u", f"l={arguments.lead_um:g}u", line)
            changed += 1
        elif edge_stage.match(line) and arguments.drive != 1.0:
            line = scaled(line, arguments.drive)
            changed += 1
        lines.append(line)
    lines[0] = (f"{lines[0]}, early lead {arguments.lead_um:g} um, drivers x{arguments.drive:g}"
                f" ({' '.join(arguments.phases)})")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join(lines) + "\n")
    print(f"clkgen_variant: {changed} lines changed, written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
