"""Crossings of the specification's ranges: each block's shortest bench, once, outside CI."""

import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "runs/crossings.toml"
OUT = Path("build/crossings")
TABLE = Path("doc/crossings.rst")

# name, what it is, the configuration's corner, settings on top of it
CROSSINGS = [
    ("slow_cold", "ss, 1.08 V, -40 C, wcs passives (the sign-off corner)", "ss_cold", []),
    ("fast_hot_low", "ff, 1.08 V, 125 C, bcs passives", "ff_cold", ["vdd=1.08", "temp=125"]),
    ("ss_bcs_cold", "ss, 1.08 V, -40 C, bcs passives", "ss_bcs_cold", []),
    ("ss_bcs_hot", "ss, 1.08 V, 125 C, bcs passives", "ss_bcs_hot", []),
    ("ff_wcs_cold", "ff, 1.32 V, -40 C, wcs passives", "ff_wcs_cold", []),
    ("ff_wcs_hot", "ff, 1.32 V, 125 C, wcs passives", "ff_wcs_hot", []),
]

# longest first, so that the pool ends together
BENCHES = ["step", "startup", "loop", "ota", "clk", "sw", "bias"]
BLOCKS = {"sw": "switches", "clk": "clock generator", "bias": "bias generator", "ota": "OTA core",
          "loop": "OTA core", "startup": "whole filter", "step": "whole filter"}

# The step runs once, the 0.3 V step at 10 MHz with the input common mode at VCM. Its 20 MHz, common-mode and
# full-scale rows are left out.
BENCH_AT = {"step": ["fclk=10e6", "vicm=0", "vstart=0", "vstep=0.3"]}

ROW = re.compile(r"^row (?P<row>\S+), (?P<status>[^:]+): (?P<value>\S+)(?: (?P<unit>[^(\s]+))? "
                 r"\((?P<limit>[^)]*)\) at (?P<where>.*)$")


def command(crossing, bench):
    name, _, corner, settings = crossing
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
             "--out", str(OUT / name / bench)]
    for setting in settings + BENCH_AT.get(bench, []):
        words += ["--at", setting]
    return words


def run(crossing, bench):
    words = command(crossing, bench)
    log = OUT / crossing[0] / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    print(f"crossings: start {crossing[0]} {bench}", flush=True)
    start = time.monotonic()
    done = subprocess.run(words, capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60
    log.write_text(" ".join(words) + "\n" + done.stdout + done.stderr + f"crossings: exit {done.returncode} "
                   f"minutes {minutes:.2f}\n")
    print(f"crossings: end {crossing[0]} {bench}, exit {done.returncode}, {minutes:.1f} min", flush=True)
    return {"crossing": crossing[0], "bench": bench, "words": words, "code": done.returncode,
            "minutes": minutes, "lines": (done.stdout + done.stderr).splitlines()}


def from_log(crossing, bench):
    """The result of an earlier run, read back from its log."""
    log = OUT / crossing[0] / f"{bench}.log"
    if not log.is_file():
        return {"crossing": crossing[0], "bench": bench, "words": command(crossing, bench), "code": "not run",
                "minutes": 0.0, "lines": []}
    lines = log.read_text().splitlines()
    trailer = re.match(r"crossings: exit (-?\d+) minutes ([\d.]+)$", lines[-1]) if lines else None
    return {"crossing": crossing[0], "bench": bench, "words": lines[0].split(),
            "code": int(trailer[1]) if trailer else "unfinished", "minutes": float(trailer[2]) if trailer else 0.0,
            "lines": lines[1:-1] if trailer else lines[1:]}


def rows_of(path):
    return {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}


def parse(result):
    """{row: figures} of one run, and what went wrong with it."""
    rows, troubles = {}, []
    if isinstance(result["code"], str):
        return rows, [result["code"]]
    for line in result["lines"]:
        if line.startswith("row "):
            match = ROW.match(line)
            if match:
                rows[match["row"]] = match.groupdict()
            else:
                troubles.append(line)
    missed = any(not figures["status"].startswith("met") for figures in rows.values())
    if result["code"] != 0 and not missed:
        troubles.append(f"signoff sim exited with {result['code']}: " + " | ".join(result["lines"][-3:]))
    if not rows:
        troubles.append("no row was judged")
    return rows, troubles


def cell(figures):
    if figures is None:
        return "not run"
    text = f"{figures['value']}"
    if not figures["status"].startswith("met"):
        text += f" ({figures['status']})"
    return text


def write_table(results, commit):
    spec_rows = rows_of("signoff/hutquad.limits.toml")
    project_rows = rows_of("signoff/hutquad.toml")
    parsed = {(result["crossing"], result["bench"]): parse(result) for result in results}
    names = [crossing[0] for crossing in CROSSINGS]

    lines = ["Crossings of the ranges", "=======================", ""]
    lines += [
        "The sign-off corners pair slow transistors with low supply and worst-case passives, and fast transistors "
        "with high supply and best-case passives. The specification's ranges also allow the crossings below, and "
        "each block's shortest bench is run once at each of them, outside CI. Every figure in this page comes "
        f"from ``signoff sim`` of the configuration ``{CONFIG}``, which includes the sign-off configuration and adds "
        "the crossing corners. The table of netlists below says which blocks each bench simulated from their "
        "schematics, with junction areas and estimated wire loads, and the rest come from their extracted layout. "
        "The runs below were made by ``runs/crossings.py``, which ``make crossings`` calls, on "
        f"{commit}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - crossing",
        "     - process, supply, temperature, passives",
        "     - corner and settings",
    ]
    for name, label, corner, settings in CROSSINGS:
        extra = " ".join(f"``--at {setting}``" for setting in settings)
        lines += [f"   * - {name}", f"     - {label}", f"     - ``{corner}`` {extra}".rstrip()]
    lines += [""]

    lines += [".. list-table::", "   :header-rows: 1", "", "   * - bench", "     - block", "     - netlists"]
    for bench in BENCHES:
        netlists = "not run"
        for name in names:
            for line in next((r["lines"] for r in results if r["crossing"] == name and r["bench"] == bench), []):
                match = re.search(r"Not a sign-off\. (.*?); runs in", line)
                if match:
                    netlists = match[1]
            if netlists != "not run":
                break
        lines += [f"   * - {bench}", f"     - {BLOCKS[bench]}", f"     - {netlists}"]
    lines += [""]

    lines += ["Results", "-------", ""]
    lines += [
        "Each figure is the worst of its run. A row that the configuration restricts to named corners is judged "
        "here as well and is marked in the source column. The step runs once for each crossing, the 0.3 V step at 10 "
        "MHz with the input common mode at VCM, so its 20 MHz, input common-mode and full-scale rows are not run. "
        "Mismatch rows are "
        "left out (``--samples 0``). The run that made a figure is the one of its bench and crossing in the list "
        "of runs below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - bench",
        "     - row",
        "     - source",
        "     - limit",
    ]
    lines += [f"     - {name}" for name in names]
    misses = []
    for bench in BENCHES:
        seen = []
        for name in names:
            for row in parsed.get((name, bench), ({}, []))[0]:
                if row not in seen:
                    seen.append(row)
        overridden = {setting.split("=")[0] for setting in BENCH_AT.get(bench, [])}
        seen = [row for row in seen if not overridden & set((spec_rows | project_rows).get(row, {}).get("at", {}))]
        if not seen:
            seen = [None]
        for row in seen:
            if row in spec_rows:
                source = "specification"
                definition = spec_rows[row]
            elif row in project_rows:
                source = "project"
                definition = project_rows[row]
            else:
                source, definition = "", {}
            if definition.get("corners"):
                source += f", holds at {', '.join(definition['corners'])} only"
            if definition.get("stretch"):
                source += ", stretch"
            figures = [parsed.get((name, bench), ({}, []))[0].get(row) if row else None for name in names]
            limit = next((f"{f['limit']} {f['unit'] or ''}".strip() for f in figures if f), "")
            lines += [f"   * - {bench}", f"     - {row or 'no row judged'}", f"     - {source}", f"     - {limit}"]
            lines += [f"     - {cell(f)}" for f in figures]
            for name, figure in zip(names, figures):
                if figure and not figure["status"].startswith("met"):
                    misses.append((name, bench, row, figure, definition))
    lines += [""]

    lines += ["Misses and failed runs", "----------------------", ""]
    troubles = [(key, parse_result[1]) for key, parse_result in parsed.items() if parse_result[1]]
    if not misses and not troubles:
        lines += ["Every row was met at every crossing.", ""]
    for name, bench, row, figure, definition in misses:
        binding = "" if not definition.get("corners") else \
            f" The row holds at {', '.join(definition['corners'])} only, so it does not bind here."
        unit = f" {figure['unit']}" if figure["unit"] else ""
        lines += [f"- {name}, row {row} ({bench} bench): {figure['value']}{unit} against {figure['limit']}{unit}, "
                  f"{figure['status']}, at {figure['where']}.{binding}"]
    for (name, bench), problems in troubles:
        for problem in problems:
            lines += [f"- {name}, {bench}: {problem}"]
    lines += [""]

    lines += ["Runs", "----", "", "Each run wrote its deck, log and figures under ``build/crossings/CROSSING/BENCH/``.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - crossing", "     - bench", "     - command",
              "     - exit", "     - minutes"]
    for result in results:
        shown = " ".join(result["words"][2:])
        lines += [f"   * - {result['crossing']}", f"     - {result['bench']}", f"     - ``signoff sim {shown}``",
                  f"     - {result['code']}", f"     - {result['minutes']:.1f}"]
    lines += [""]
    TABLE.write_text("\n".join(lines))
    print(f"crossings: wrote {TABLE}, {len(misses)} missed rows, {len(troubles)} runs with trouble")
    return 1 if troubles else 0


def commit_name():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if done.returncode != 0:
        return "a tree outside git"
    changed = " with local changes" if state.stdout.strip() else ""
    return f"commit {done.stdout.strip()}{changed}"


def main(argv):
    parser = argparse.ArgumentParser(prog="runs/crossings.py")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    parser.add_argument("--only", nargs="*", default=None, help="benches to run, default every one")
    parser.add_argument("--table", action="store_true", help="write the table from the runs' logs, run nothing")
    parser.add_argument("--source", help="what the runs simulated, default the git commit")
    parser.add_argument("--keep", action="store_true", help="run only what has no finished run yet")
    options = parser.parse_args(argv[1:])
    benches = [bench for bench in BENCHES if options.only is None or bench in options.only]
    jobs = [(crossing, bench) for bench in benches for crossing in CROSSINGS]
    if options.keep:
        jobs = [(crossing, bench) for crossing, bench in jobs if from_log(crossing, bench)["code"] != 0]
    if not options.table:
        print(f"crossings: {len(jobs)} runs, {options.jobs} at once", flush=True)
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            list(pool.map(lambda job: run(*job), jobs))
    results = [from_log(crossing, bench) for bench in BENCHES for crossing in CROSSINGS]
    return write_table(results, options.source or commit_name())


if __name__ == "__main__":
    sys.exit(main(sys.argv))
