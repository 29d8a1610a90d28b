"""Inputs that signoff gives a command bench."""

import os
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
