"""Charge ratios of a switched-capacitor network."""

import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from command import ROOT, BenchError, DeckError, data_row_counts, run_deck, signoff_inputs

CELLS = ROOT / "cells"

# clock phases, 10 MHz
# P1 and P1E rise at the start of each cycle. Each early phase falls 0.6 ns ahead of its phase, and 1.7 ns separate
# P1 from P2, inside the ranges that the clock generator's bench measures.
PERIOD = 100e-9
EDGE = 0.3e-9
P1E_FALL = 47.0e-9
P1_FALL = 47.6e-9
P2_RISE = 49.6e-9
P2E_FALL = 97.4e-9
P2_FALL = 98.0e-9

# output reads
# Each read averages the 4 ns that end 0.5 ns before an early phase falls. The next stage samples VO1 as P1E falls,
# and VO2 is sampled both there (the converter) and as P2E falls (CR4).
READ_LEAD = 0.5e-9
READ_SPAN = 4e-9
READS = {"phi1": P1E_FALL, "phi2": P2E_FALL}

# stimulus timing
# Each input changes 20 ns into a phase in which its branch's input plate is off the pin.
SLEW = 1e-9
RESET_RELEASE = 2 * PERIOD + 10e-9

# integration settings
# At reltol 2e-5 with a 1 ns largest step a reordered copy of hq_sc1 reads 0.0003% at tt and 0.0013% at ss_cold,
# inside the 0.005% that the row needs (0.0011% and 0.0048% at the project's 1e-4). With chgtol 1e-18 and reltol
# 1e-5 the drawn hq_sc2 stopped on a time step too small at ss_cold.
OPTIONS = "reltol=2e-5"
MAX_STEP = 1e-9

# OTA core and bias, from the schematic in both runs
LOAD_CELLS = ["hq_otacm", "hq_ota", "hq_cmfb", "hq_bias"]

# A read ratio this far from its design value comes from a broken run, not from the network
SANE = 0.2


@dataclass
class Network:
    name: str
    cells: list
    nominal: dict
    step: float
    output_load: float
    cycles: int


NETWORKS = {
    "hq_sc1": Network("hq_sc1", ["hq_sc1", "hq_tg", "hq_nsw"], {"a1": 0.22031, "a4": 0.22031}, 0.4, 10e-15, 12),
    "hq_sc2": Network("hq_sc2", ["hq_sc2", "hq_tg", "hq_nsw"], {"a2": 0.55935, "a3": 0.55935}, 0.5, 10e-15, 15),
}

# pulse cycles
# hq_sc1 takes its input pulse in phi2 of cycle 8 and a feedback pulse of the other sign in cycle 10, so the output
# comes back near its start. hq_sc2 samples its input pulse in phi1 of cycle 10 and then decays through CR3.
# Each pulse comes at least six cycles after the reset release, because on hq_sc2 with 1% more CR3 on one side a
# pulse four cycles after it read a3 0.015% high. hq_sc1's drift is taken from the two cycles before the input
# pulse only, because the cycle after each pulse still carries that pulse's settling.
SC1_QUIET = (6, 7)
SC1_INPUT = 8
SC1_FEEDBACK = 10
SC2_INPUT = 10
SC2_FIRST = 7

def subckt_ports(text, name):
    """Port names of subcircuit NAME in a netlist; exactly one definition is allowed."""
    found = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            found.append([port for port in ports if "=" not in port])
    if len(found) != 1:
        raise BenchError(f"found {len(found)} definitions of {name} in the netlist, not one")
    return found[0]


def defined(text):
    """Lower-case names of every subcircuit that a netlist defines."""
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def connection(ports, nets):
    """The instance's nets in the order of the subcircuit's ports, matched by name."""
    order = []
    for port in ports:
        if port.lower() not in nets:
            raise BenchError(f"port {port} of the network is not one that the bench drives")
        order.append(nets[port.lower()])
    missing = sorted(set(nets) - {port.lower() for port in ports})
    if missing:
        raise BenchError(f"the network has no port {', '.join(missing)}")
    return order


def cell_text(names, skip=()):
    """The project's cell files of the named subcircuits, leaving out those in SKIP."""
    texts = []
    for name in names:
        if name in skip:
            continue
        path = CELLS / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"no cell file {path.name}")
        texts.append(path.read_text())
    return "\n".join(texts)


def pulse(high_first, start, width):
    """PULSE source values of a phase that leaves its first level at START for WIDTH, once a cycle."""
    first, second = ("{vdd}", "0") if high_first else ("0", "{vdd}")
    return f"pulse({first} {second} {start:.4g} {EDGE:.4g} {EDGE:.4g} {width:.4g} {PERIOD:.4g})"


def phases():
    """Ideal clock phases: P1 and P1E high from each cycle's start, P2 and P2E in the second half."""
    low1 = PERIOD - P1_FALL - EDGE
    low1e = PERIOD - P1E_FALL - EDGE
    return "\n".join([
        f"vp1 p1 0 {pulse(True, P1_FALL, low1)}",
        f"vp1b p1b 0 {pulse(False, P1_FALL, low1)}",
        f"vp1e p1e 0 {pulse(True, P1E_FALL, low1e)}",
        f"vp2 p2 0 {pulse(False, P2_RISE, P2_FALL - P2_RISE - EDGE)}",
        f"vp2b p2b 0 {pulse(True, P2_RISE, P2_FALL - P2_RISE - EDGE)}",
        f"vp2e p2e 0 {pulse(False, P2_RISE, P2E_FALL - P2_RISE - EDGE)}",
    ])


def pulse_pwl(level, start, stop):
    """PWL values about VCM: LEVEL (V, one side) from START to STOP, VCM before and after."""
    points = [(0, 0), (start, 0), (start + SLEW, level), (stop, level), (stop + SLEW, 0)]
    return "pwl(" + " ".join(f"{time:.6g} {{vdd/2{value:+.6g}}}" for time, value in points) + ")"


def stimulus(network):
    """Differential input sources of the network's pulses."""
    half = network.step / 2
    if network.name == "hq_sc1":
        # The input side of CR1 and CR4 is off its pin in phi1, so each pulse changes there
        start = SC1_INPUT * PERIOD + 20e-9
        feedback = SC1_FEEDBACK * PERIOD + 20e-9
        lines = [f"vinp inp 0 {pulse_pwl(half, start, start + PERIOD)}",
                 f"vinn inn 0 {pulse_pwl(-half, start, start + PERIOD)}",
                 f"vfbp fbp 0 {pulse_pwl(-half, feedback, feedback + PERIOD)}",
                 f"vfbn fbn 0 {pulse_pwl(half, feedback, feedback + PERIOD)}"]
    else:
        # CR2 is off its pin in phi2, so the pulse spans one phi1
        start = (SC2_INPUT - 1) * PERIOD + 70e-9
        lines = [f"vinp inp 0 {pulse_pwl(half, start, start + PERIOD)}",
                 f"vinn inn 0 {pulse_pwl(-half, start, start + PERIOD)}"]
    return "\n".join(lines)


def stop_time(network):
    return network.cycles * PERIOD + P1E_FALL + 0.5e-9


def deck(network, header, cells):
    """The deck of one run: signoff's header, the network's cells, the OTA core and the bench."""
    nets = {port: port for port in ["vdd", "inp", "inn", "vgp", "vgn", "outp", "outn", "cmc", "vcm", "vcmi", "vbn",
                                    "p1", "p1b", "p1e", "p2", "p2b", "p2e", "rst", "rstb"]}
    nets["vss"] = "0"
    if network.name == "hq_sc1":
        nets |= {"fbp": "fbp", "fbn": "fbn"}
    order = connection(subckt_ports(cells, network.name), nets)
    support = cell_text(["hq_tg", "hq_nsw", *LOAD_CELLS], defined(cells))
    tstop = stop_time(network)
    return f"""Hutquad {network.name} charge ratios
{header}
{cells}
{support}

* supply, references and bias
vvdd vdd 0 {{vdd}}
vvcm vcm 0 {{vdd/2}}
vvcmi vcmi 0 {{vcmi}}
iref 0 iref {{iref}}
rref iref 0 10meg
vpd pd 0 0
xbias vdd 0 iref pd vbp vbpc vbnc vbn hq_bias

* clock phases
{phases()}

* reset, released in phi1
vrst rst 0 pwl(0 {{vdd}} {RESET_RELEASE:.6g} {{vdd}} {RESET_RELEASE + EDGE:.6g} 0)
vrstb rstb 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + EDGE:.6g} {{vdd}})

* OTA core and the network, wired as in the integrator
xota vdd 0 vgp vgn outp outn outp outn cmc vcm vbp vbpc vbnc vbn p1 p1b p2 p2b hq_otacm
xnet {' '.join(order)} {network.name}

* estimated wire loads of the integrator
cw_vgp vgp 0 5f
cw_vgn vgn 0 5f
cw_outp outp 0 {network.output_load:.4g}
cw_outn outn 0 {network.output_load:.4g}

* input pulses
{stimulus(network)}

.control
set num_threads=1
option {OPTIONS}
save v(outp) v(outn)
tran 0.1n {tstop:.6g} 0 {MAX_STEP:.4g}
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata ratio.txt v(outp) v(outn)
.endc

.end
"""


def read_output(path):
    """(time, differential output) from a wrdata file."""
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else []
    if len(lines) < 3:
        raise BenchError(f"{path}: no waveform")
    header = lines[0].split()
    if header[:1] != ["time"] or "v(outp)" not in header or "v(outn)" not in header:
        raise BenchError(f"{path}: unexpected header {lines[0]!r}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: unreadable line ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: not a table of {len(header)} finite columns")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return time, table[:, header.index("v(outp)")] - table[:, header.index("v(outn)")]


def window_mean(time, signal, start, stop):
    """Exact mean of the piecewise-linear waveform over [start, stop]."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"read window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def held(time, signal, cycles, read):
    """Output after each cycle's phi2, read at the end of phi2 or at the end of the next phi1."""
    edge = READS[read]
    values = []
    for cycle in range(cycles):
        end = (cycle + (1 if read == "phi1" else 0)) * PERIOD + edge - READ_LEAD
        values.append(window_mean(time, signal, end - READ_SPAN, end))
    return np.array(values)


def sc1_ratios(output, step):
    """a1 and a4 from the output after each cycle (V, differential).

    The input pulse (STEP, differential) comes in phi2 of cycle SC1_INPUT and the feedback pulse (-STEP) in cycle
    SC1_FEEDBACK. Both branches invert. The drift of the quiet cycles before the pulses is taken off each
    change."""
    change = np.diff(output, prepend=np.nan)
    drift = float(np.mean([change[cycle] for cycle in SC1_QUIET]))
    return {"a1": -(change[SC1_INPUT] - drift) / step, "a4": (change[SC1_FEEDBACK] - drift) / step}


def sc2_ratios(output, step):
    """a2 and a3 from the output after each cycle (V, differential).

    Each cycle's output is Vo(n) = Vo(n-1)/(1 + a3) + a2/(1 + a3) Vin(n) + c, with the input pulse (STEP) sampled in
    cycle SC2_INPUT. A least-squares fit over the cycles from SC2_FIRST takes in the end of the settling after the
    reset and any constant charge per cycle."""
    cycles = np.arange(SC2_FIRST + 1, len(output))
    drive = np.where(cycles == SC2_INPUT, step, 0.0)
    system = np.column_stack([output[cycles - 1], drive, np.ones(cycles.size)])
    (kept, gain, _), *_ = np.linalg.lstsq(system, output[cycles], rcond=None)
    if not 0 < kept < 1:
        raise BenchError(f"the output keeps {kept:.4g} of itself each cycle, not a fraction")
    return {"a2": gain / kept, "a3": 1 / kept - 1}


def ratios(network, output):
    return (sc1_ratios if network.name == "hq_sc1" else sc2_ratios)(output, network.step)


def moves(netlist, schematic):
    """{ratio: move in %} of the netlist's ratios against the schematic's."""
    return {name: (netlist[name] / schematic[name] - 1) * 100 for name in schematic}


def checked_ratios(network, found, run):
    for name, value in found.items():
        nominal = network.nominal[name]
        if not np.isfinite(value) or abs(value / nominal - 1) > SANE:
            raise BenchError(f"{run} run reads {name} = {value:.6g}, against {nominal} by design")
    return found


def data_rows(log):
    rows = data_row_counts(log)
    if len(rows) != 1:
        raise BenchError(f"the log gives {len(rows)} counts of data rows, not one")
    return rows[0]


def simulate(folder, network, run, text):
    """Runs one deck; returns its ratios at each read, its time points and its CPU time."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    stdout, log = run_deck(folder, f"ratio_{run}", text, "ratio")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if re.search(r"(?i)transient op", log):
        raise BenchError(f"the {run} run fell back to a transient operating point, see ratio_{run}.log")
    points = data_rows(log)
    time, output = read_output(folder / "ratio.txt")
    (folder / "ratio.txt").rename(folder / f"ratio_{run}.txt")
    if time[-1] < 0.999 * stop_time(network):
        raise BenchError(f"the {run} run stopped at {time[-1]:.4g} s")
    found = {}
    for read in READS:
        values = held(time, output, network.cycles, read)
        found[read] = checked_ratios(network, ratios(network, values), f"{run} {read}")
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return found, points, seconds


def report(network, results):
    """Printed figures: each ratio of each run at each read, its move, then the worst move."""
    lines = []
    worst = None
    for read in READS:
        netlist, schematic = results["netlist"][0][read], results["schematic"][0][read]
        for name, move in moves(netlist, schematic).items():
            lines.append(f"{name}_{read}_netlist = {netlist[name]:.8f}")
            lines.append(f"{name}_{read}_schematic = {schematic[name]:.8f}")
            lines.append(f"{name}_{read}_move_pct = {move:.5f}")
            if worst is None or abs(move) > worst[0]:
                worst = (abs(move), name, read)
    for run, (_, points, seconds) in results.items():
        lines.append(f"time_points_{run} = {points}")
        lines.append(f"cpu_s_{run} = {seconds:.1f}")
    lines.append(f"ratio_move_pct = {worst[0]:.5f} ({worst[1]}, read at the end of {worst[2]})")
    return lines


def main(argv):
    if len(argv) != 2 or argv[1] not in NETWORKS:
        print(f"usage: ratio.py {' | '.join(NETWORKS)}", file=sys.stderr)
        return 1
    network = NETWORKS[argv[1]]
    folder, header, netlist = signoff_inputs("ratio")
    try:
        # Build both decks: the given netlist, then the schematic network
        if network.name not in defined(netlist):
            raise BenchError(f"the netlist holds no {network.name}")
        decks = {"netlist": deck(network, header, netlist),
                 "schematic": deck(network, header, cell_text(network.cells))}

        # Run them one after the other
        results = {}
        for run, text in decks.items():
            print(f"ratio: {network.name}, {run} run", file=sys.stderr)
            results[run] = simulate(folder, network, run, text)
        lines = report(network, results)
    except (BenchError, DeckError, OSError) as error:
        print(f"ratio: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
