"""Full-scale step at the slow corners against the 0.3 V step."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCH = Path("benches/step.sp")
DECK = Path("build/full_scale/step_full.sp")
OUT = Path("build/full_scale")
RECORD = Path("runs/full_scale.txt")
CORNERS = ["ss_cold", "ss_hot"]

# Cycles from the reset release to the step. The outputs leave reset at VCM and must first settle at the level of
# the -0.35 V start, which the step deck's own 16-cycle lead, sized for a small offset, does not allow: at ss_cold
# the level before the step read 363.4, 360.6 and 349.7 mV after 16, 18 and 36 cycles, and the step error 1.94%,
# 1.52% and 0.17%.
LEAD_CYCLES = 36.24

# name, bench, settings: the 0.7 V step about VCM, the same step from zero as the bench makes it, and the 0.3 V step
CASES = [
    ("full_scale", "step_full", ["vstart=-0.35", "vstep=0.7"]),
    ("from_zero", "step", ["vstep=0.7"]),
    ("step_0p3", "step", ["vstep=0.3"]),
]
FIGURES = ["err_pct", "f0_khz", "vo1_swing_mv", "vo2_swing_mv", "vo1p_hi", "vo1p_lo", "vo1n_hi", "vo1n_lo",
           "vo2p_hi", "vo2p_lo", "vo2n_hi", "vo2n_lo", "step_v", "offset_mv"]
FIGURE = re.compile(r"(\w+)=(-?[\d.eE+-]+)")
SOURCE = re.compile(r"(?m)^(vin[pn] \S+ 0 pwl\(0 \{vdd/2\+vicm)\} \{tstep\} \{vdd/2\+vicm\} \{tstep\+1n\} "
                    r"\{vdd/2\+vicm([+-])vstep/2\}\)$")


def write_deck():
    """Step the input from vstart to vstart + vstep, LEAD_CYCLES after the reset release (trst), with the includes
    taken from the bench's folder. The run still ends as long after the step as the bench's does."""
    text = BENCH.read_text()
    text, count = re.subn(r"(?m)^\.param\s+tstep\s*=.*$", f".param tstep={{trst+{LEAD_CYCLES}*tper}}", text)
    if count != 1 or not re.search(r"(?m)^\.param\s+trst\s*=", text):
        raise SystemExit(f"full_scale: no single .param tstep after a .param trst in {BENCH}")
    def shifted(match):
        start = f"{{vdd/2+vicm{match[2]}vstart/2}}"
        return f"{match[1]}{match[2]}vstart/2}} {{tstep}} {start} {{tstep+1n}} {start[:-1]}{match[2]}vstep/2}})"

    text, count = SOURCE.subn(shifted, text)
    if count != 2:
        raise SystemExit(f"full_scale: found {count} of the two input sources in {BENCH}")
    text = text.replace(".param vstep=", ".param vstart=0\n.param vstep=", 1)
    text = re.sub(r"(?m)^\.include (?!/)(\S+)", lambda match: f".include ../../{BENCH.parent}/{match[1]}", text)
    DECK.parent.mkdir(parents=True, exist_ok=True)
    DECK.write_text(text)


def words_of(case, corner):
    name, bench, settings = case
    config = "runs/full_scale.toml" if bench == "step_full" else "signoff/hutquad.toml"
    words = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
             "--out", str(OUT / f"{name}_{corner}"), "--at", "fclk=10e6", "--at", "vicm=0"]
    for setting in settings:
        words += ["--at", setting]
    return words


def run(case, corner):
    words = words_of(case, corner)
    print(f"full_scale: start {case[0]} at {corner}", flush=True)
    done = subprocess.run(words, capture_output=True, text=True)
    log = OUT / f"{case[0]}_{corner}.log"
    log.write_text(" ".join(words) + "\n" + done.stdout + done.stderr + f"full_scale: exit {done.returncode}\n")
    print(f"full_scale: end {case[0]} at {corner}, exit {done.returncode}", flush=True)


def read_log(case, corner):
    """Command, exit status and figures of one run, from its log."""
    log = OUT / f"{case[0]}_{corner}.log"
    if not log.is_file():
        return " ".join(words_of(case, corner)), "not run", {}
    lines = log.read_text().splitlines()
    trailer = re.match(r"full_scale: exit (-?\d+)$", lines[-1]) if lines else None
    figures = {}
    for line in lines[1:]:
        if line.startswith(f"{case[1]} {corner}"):
            figures = dict(FIGURE.findall(line.split(":", 1)[1]))
    return lines[0], int(trailer[1]) if trailer else "unfinished", figures


def main(argv):
    parser = argparse.ArgumentParser(prog="runs/full_scale.py")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    parser.add_argument("--record", action="store_true", help="write the record from the runs' logs, run nothing")
    options = parser.parse_args(argv[1:])
    jobs = [(case, corner) for case in CASES for corner in CORNERS]
    if not options.record:
        write_deck()
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            list(pool.map(lambda job: run(*job), jobs))
    lines = ["# full-scale step (0.7 V about VCM), the same step from zero, and the 0.3 V step; extracted core, the other blocks schematic"]
    failed = 0
    for case, corner in jobs:
        words, code, figures = read_log(case, corner)
        lines.append(f"# {words}")
        missing = [figure for figure in FIGURES if figure not in figures]
        if code != 0 or missing:
            failed += 1
            lines.append(f"{case[0]}.{corner} failed: exit {code}, missing {' '.join(missing) or 'nothing'}")
        for figure in FIGURES:
            if figure in figures:
                lines.append(f"{case[0]}.{corner}.{figure} = {figures[figure]}")
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"full_scale: wrote {RECORD}, {failed} failed runs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
