"""Controller benches: testbench and flow"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_CONFIG = ROOT / "flow" / "hq_ctrl" / "config.mk"
DESIGN = "hq_ctrl"
PLATFORM = "ihp-sg13g2"
CORES = 2


class BenchError(Exception):
    pass


def work_dir(mode):
    """Run folder: signoff's, or build/ctrl/hand/MODE by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl" / "hand" / mode).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, cwd, log=None, echo=True):
    """Run a command, echo its output, and fail on a non-zero exit."""
    print("run:", " ".join(str(part) for part in command), flush=True)
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    process = subprocess.Popen([str(part) for part in command], cwd=cwd, env=env, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        lines.append(line)
        if echo:
            print(line, end="", flush=True)
    process.wait()
    if log:
        Path(log).write_text("".join(lines))
    if process.returncode != 0:
        if not echo:
            print("".join(lines[-40:]), end="")
        raise BenchError(f"{command[0]} exited with {process.returncode}")
    return "".join(lines)


def one_figure(output, name):
    """The single 'name = integer' line that a testbench printed."""
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
    return int(found[0])


def simulate(sources, top, folder, name, plusargs=()):
    """Compile with Icarus and run; the output is printed as it comes."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-I", ROOT / "tests" / "ctrl", "-o", image, "-s", top, *sources], folder)
    return run(["vvp", "-n", image, *plusargs], folder, log=folder / f"{name}.log")


def testbench_sources(controller, model=ROOT / "model" / "hq_model.sv"):
    """The controller's sources, then the model and the self-checking testbench."""
    return [*controller, Path(model), ROOT / "tests" / "ctrl" / "hq_ctrl_tb.sv"]


def testbench(arguments):
    folder = work_dir("tb")
    sources = testbench_sources([ROOT / "rtl" / "hq_ctrl.sv"], arguments.model or ROOT / "model" / "hq_model.sv")
    output = simulate(sources, "hq_ctrl_tb", folder, "hq_ctrl_tb")
    one_figure(output, "failures")


# Flow
def make_flow(folder, targets=()):
    """Run the kit's stock ORFS flow on hq_ctrl in its own folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise BenchError("FLOW_HOME is not set")
    folder.mkdir(parents=True, exist_ok=True)
    run(["make", "-f", Path(flow_home) / "Makefile", f"DESIGN_CONFIG={FLOW_CONFIG}", f"NUM_CORES={CORES}",
         *targets], folder, log=folder / "flow.log", echo=False)
    print("flow finished", flush=True)
    return folder / "results" / PLATFORM / DESIGN / "base"


def reset_test(sources, folder, name):
    """Run the reset test on these sources and check that it printed its count."""
    test = ROOT / "tests" / "ctrl" / "hq_ctrl_reset_tb.sv"
    output = simulate([*sources, test], "hq_ctrl_reset_tb", folder, name)
    one_figure(output, "unknowns")


def read_json(path):
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    return json.loads(path.read_text())


def metric(metrics, key, path):
    if key not in metrics:
        raise BenchError(f"{path.name} has no {key}")
    return float(metrics[key])


def flow(arguments):
    folder = work_dir("flow")

    # Run the reset test on the RTL before the flow
    print("reset test on the RTL", flush=True)
    reset_test([ROOT / "rtl" / "hq_ctrl.sv"], folder, "reset_rtl")

    results = make_flow(folder / "flow")
    logs = folder / "flow" / "logs" / PLATFORM / DESIGN / "base"
    reports = folder / "flow" / "reports" / PLATFORM / DESIGN / "base"

    # Read the router's violations
    route_path = logs / "5_2_route.json"
    route = read_json(route_path)
    route_drc = int(metric(route, "detailedroute__route__drc_errors", route_path))
    antenna = int(metric(route, "detailedroute__antenna__violating__nets", route_path))
    route_report = reports / "5_route_drc.rpt"
    if not route_report.is_file():
        raise BenchError(f"missing report {route_report}")
    route_markers = route_report.read_text().count("violation type")
    print(f"router: {route_drc} DRC errors, {route_markers} markers in its report, {antenna} antenna nets")

    # Run the kit's DRC on the final GDS
    # Global density rules (Activ, GatPoly, metal fill) are the chip's, met by its fill, so they stay off here.
    drc_dir = folder / "drc"
    drc_dir.mkdir(exist_ok=True)
    deck = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    run([sys.executable if not os.environ.get("PYTHON_EXE") else os.environ["PYTHON_EXE"], deck,
         f"--path={results / '6_final.gds'}", f"--topcell={DESIGN}", f"--run_dir={drc_dir}", f"--mp={CORES}",
         "--no_density", "--antenna"], folder, log=folder / "drc.log", echo=False)
    databases = sorted(drc_dir.glob("*.lyrdb"))
    if not databases:
        raise BenchError("the kit's DRC wrote no report")
    drc = 0
    for database in databases:
        items = ElementTree.parse(database).getroot().find("items")
        if items is None:
            raise BenchError(f"{database.name} has no items section")
        for item in items.iter("item"):
            drc += 1
            print(f"DRC {database.name}: {item.findtext('category')}")
    print(f"kit DRC: {drc} violations in {len(databases)} reports")

    # Read the final timing, worst of the slow and fast corners
    report_path = logs / "6_report.json"
    final = read_json(report_path)
    setup = metric(final, "finish__timing__setup__ws", report_path)
    hold = metric(final, "finish__timing__hold__ws", report_path)
    cells = int(metric(final, "finish__design__instance__count__stdcell", report_path))
    print(f"final: {cells} cells, setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")

    # Report each corner alone from the final database and its extracted parasitics
    libraries = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib"
    os.environ.update(RESULTS=str(results), SLOW_LIB=str(libraries / "sg13g2_stdcell_slow_1p08V_125C.lib"),
                      FAST_LIB=str(libraries / "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    output = run(["openroad", "-no_init", "-exit", ROOT / "flow" / "hq_ctrl" / "corner_slack.tcl"], folder,
                 log=folder / "corner_slack.log", echo=False)
    corners = {}
    for corner, delay, value in re.findall(r"^corner (\w+) (max|min)\n(?:.*\n){2}CLK\s+(-?[\d.]+)$", output,
                                           re.MULTILINE):
        corners[(corner, delay)] = float(value)
        print(f"{corner} corner, {'setup' if delay == 'max' else 'hold'} slack {float(value):.4f} ns")
    if len(corners) != 4:
        raise BenchError(f"read {len(corners)} of the 4 corner slacks from corner_slack.log")

    print(f"violations = {route_drc + route_markers + antenna + drc}")
    print(f"slack_ns = {min(setup, hold, *corners.values()):.4f}")

    # Run the reset test again on the routed netlist with the kit's cell models
    # Icarus ignores the models' specify blocks, so the cells switch with zero delay.
    print("reset test on the routed netlist", flush=True)
    cell_models = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "verilog"
    netlist = [cell_models / "sg13g2_udp.v", cell_models / "sg13g2_stdcell.v", results / "6_final.v"]
    reset_test(netlist, folder, "reset_gates")

    # Run the self-checking testbench on the same netlist and cell models
    # Its count is printed as gate_failures, apart from the RTL bench's failures figure.
    print("testbench on the routed netlist", flush=True)
    start = time.monotonic()
    output = simulate(testbench_sources(netlist), "hq_ctrl_tb", folder, "tb_gates", ["+figure=gate_failures"])
    one_figure(output, "gate_failures")
    print(f"testbench on the routed netlist took {time.monotonic() - start:.1f} s", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["tb", "flow"])
    parser.add_argument("--model", help="model source in place of model/hq_model.sv")
    arguments = parser.parse_args()
    try:
        {"tb": testbench, "flow": flow}[arguments.mode](arguments)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
