"""Inputs that signoff gives a command bench, and its ngspice runs."""

import os
import re
import subprocess
import sys
from pathlib import Path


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
