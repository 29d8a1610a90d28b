"""Inputs that signoff gives a command bench, and its ngspice runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def signoff_inputs(bench):
    """(run folder, header text, netlist text) of this run; exits with status 1 where signoff gave none."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    except (KeyError, OSError) as error:
        print(f"{bench}: no signoff run folder, header or netlist ({error})", file=sys.stderr)
        raise SystemExit(1)


class DeckError(Exception):
    """ngspice failed on a deck."""


def run_deck(folder, name, text, bench, echo=False):
    """Writes NAME.sp into the run folder, runs it in ngspice and keeps NAME.log; returns (stdout, log).

    With echo the output is printed before the check, so signoff reads whatever the deck printed."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"{bench}: running {deck}", file=sys.stderr)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if echo:
        print(run.stdout)
    if run.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise DeckError(f"ngspice failed on {name}.sp, see {name}.log")
    return run.stdout, log


def data_row_counts(log):
    """Every count of time points that ngspice's log gives, in order."""
    return [int(rows) for rows in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log)]


class BenchError(Exception):
    """The bench can't be built or run."""


def inline(path, leaves, seen=()):
    """A deck's text with its includes filled in, leaving out the leaf cells that the netlist supplies.

    Leaf cells are included as cells/NAME.spice from the project's root, which no deck's own folder holds, or by a
    file named after a subcircuit of the netlist."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path}: included from itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)^\s*\.include\s+(\S+)\s*$", line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1).strip("'\"")).resolve()
        if target.stem.lower() in leaves:
            continue
        if target.is_file():
            lines.append(inline(target, leaves, (*seen, path)))
        elif re.match(r"^cells/hq_\w+\.spice$", match.group(1)):
            continue
        else:
            raise BenchError(f"{path}: no file {match.group(1)} to include")
    return "\n".join(lines)


def compose(deck_path, header, netlist, edit=None):
    """Title, signoff's header and cells, then the deck's body with its includes filled in."""
    leaves = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist)}
    text = inline(deck_path, leaves).replace("$ROOT", str(ROOT))
    if edit:
        text = edit(text)
    title, _, body = text.partition("\n")
    return "\n".join([title, header, netlist, body, ""])
